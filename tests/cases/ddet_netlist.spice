* the flat ddet as make cells netlisted cells/ddet.sch at 5d2fb3b, before the split into leaves
.subckt ddet VDD VSS CKI CKIB CKQ CKQB REF SEL1 SEL0 CHOP ZERO TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN CMP
*.PININFO VDD:B VSS:B CKI:I CKIB:I CKQ:I CKQB:I REF:I SEL1:I SEL0:I CHOP:I ZERO:I TRIM6:I TRIM5:I TRIM4:I TRIM3:I TRIM2:I TRIM1:I
*+ TRIM0:I EN:I CMP:O
R1A CKI fi1 {73k*rscale} m=1
C1A fi1 VSS {1p*cscale} m=1
R1B fi1 fi2 {100k*rscale} m=1
C1B fi2 VSS {100f*cscale} m=1
R2A CKIB fib1 {73k*rscale} m=1
C2A fib1 VSS {1p*cscale} m=1
R2B fib1 fib2 {100k*rscale} m=1
C2B fib2 VSS {100f*cscale} m=1
R3A CKQ fq1 {73k*rscale} m=1
C3A fq1 VSS {1p*cscale} m=1
R3B fq1 fq2 {100k*rscale} m=1
C3B fq2 VSS {100f*cscale} m=1
R4A CKQB fqb1 {73k*rscale} m=1
C4A fqb1 VSS {1p*cscale} m=1
R4B fqb1 fqb2 {100k*rscale} m=1
C4B fqb2 VSS {100f*cscale} m=1
NMDP VDD ENB net44 VDD pmos_lvt l=20n nfin=16 asej={ 16 *7.29e-16 } adej={ 16 *7.29e-16 } psej={ 16 *54e-9 } pdej={ 16 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 16 )}
RD1 net44 tap {400k*rscale} m=1
RD2 tap net45 {400k*rscale} m=1
NMDN net45 EN VSS VSS nmos_lvt l=20n nfin=16 asej={ 16 *7.29e-16 } adej={ 16 *7.29e-16 } psej={ 16 *54e-9 } pdej={ 16 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 16 )}
C5A tap VSS {1p*cscale} m=1
R5B tap fr2 {100k*rscale} m=1
C5B fr2 VSS {100f*cscale} m=1
NMS0 fi2 net3 sig VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMS1 fib2 net4 sig VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMS2 fq2 net5 sig VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMS3 fqb2 net6 sig VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSZ fr2 ZERO sig VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSR fr2 VDD refs VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSD0 fr2 VSS refs VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSD1 fr2 VSS refs VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSD2 fr2 VSS refs VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMSD3 fr2 VSS refs VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NXS1P VDD SEL1 net1 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXS1N net1 SEL1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXS0P VDD SEL0 net2 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXS0N net2 SEL0 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0P0 VDD SEL1 net46 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0P1 net46 SEL0 net47 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0P2 net47 ZERO net3 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0N0 net3 SEL1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0N1 net3 SEL0 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD0N2 net3 ZERO VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1P0 VDD SEL1 net48 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1P1 net48 net2 net49 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1P2 net49 ZERO net4 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1N0 net4 SEL1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1N1 net4 net2 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD1N2 net4 ZERO VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2P0 VDD net1 net50 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2P1 net50 SEL0 net51 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2P2 net51 ZERO net5 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2N0 net5 net1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2N1 net5 SEL0 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD2N2 net5 ZERO VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3P0 VDD net1 net52 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3P1 net52 net2 net53 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3P2 net53 ZERO net6 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3N0 net6 net1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3N1 net6 net2 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXD3N2 net6 ZERO VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMC1 sig CHOPB inp VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMC2 refs CHOPB inn VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMC3 sig CHOP inn VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMC4 refs CHOP inp VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NXCP VDD CHOP CHOPB VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXCN CHOPB CHOP VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMR1 VDD CLK dp VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMR2 VDD CLK xn VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NML1 VDD xp xn VDD pmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NML2 VDD xn xp VDD pmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMR3 VDD CLK xp VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMR4 VDD CLK dn VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NML3 xn xp dp VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NML4 xp xn dn VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NMIP dp inp tail VSS nmos_lvt l=20n nfin=16 asej={ 16 *7.29e-16 } adej={ 16 *7.29e-16 } psej={ 16 *54e-9 } pdej={ 16 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 16 )}
NMIN dn inn tail VSS nmos_lvt l=20n nfin=16 asej={ 16 *7.29e-16 } adej={ 16 *7.29e-16 } psej={ 16 *54e-9 } pdej={ 16 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 16 )}
NMAP dp vtrim tail VSS nmos_lvt l=20n nfin=8 asej={ 8 *7.29e-16 } adej={ 8 *7.29e-16 } psej={ 8 *54e-9 } pdej={ 8 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 8 )}
NMAN dn vmid tail VSS nmos_lvt l=20n nfin=8 asej={ 8 *7.29e-16 } adej={ 8 *7.29e-16 } psej={ 8 *54e-9 } pdej={ 8 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 8 )}
NMT tail CLK VSS VSS nmos_lvt l=20n nfin=24 asej={ 24 *7.29e-16 } adej={ 24 *7.29e-16 } psej={ 24 *54e-9 } pdej={ 24 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 24 )}
NXBNP VDD xn net15 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXBNN net15 xn VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXBPP VDD xp net16 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXBPN net16 xp VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLAP0 VDD net16 net54 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLAP1 net54 qb q VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLAN0 q net16 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLAN1 q qb VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLBP0 VDD net15 net55 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLBP1 net55 q qb VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLBN0 qb net15 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXLBN1 qb q VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMX1 qb CHOPB xo VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMX2 qb CHOP xo VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMX3 q CHOP xo VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMX4 q CHOPB xo VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXOP0 VDD xo net56 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXOP1 net56 ENB CMP VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXON0 CMP xo VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXON1 CMP ENB VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXKPA VDD REF net7 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXKPB VDD EN net7 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXKNA net7 REF net57 VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXKNB net57 EN VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXKIP VDD net7 CLK VDD pmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NXKIN CLK net7 VSS VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NXEP VDD EN ENB VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXEN ENB EN VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NMH VDD ENB VDDT VDD pmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 } psej={ 4 *54e-9 } pdej={ 4 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
NXT0P VDDT TRIM0 net8 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT0N net8 TRIM0 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU0P VDDT net8 net17 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU0N net17 net8 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT1P VDDT TRIM1 net9 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT1N net9 TRIM1 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU1P VDDT net9 net18 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU1N net18 net9 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT2P VDDT TRIM2 net10 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT2N net10 TRIM2 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU2P VDDT net10 net19 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU2N net19 net10 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT3P VDDT TRIM3 net11 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT3N net11 TRIM3 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU3P VDDT net11 net20 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU3N net20 net11 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT4P VDDT TRIM4 net12 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT4N net12 TRIM4 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU4P VDDT net12 net21 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU4N net21 net12 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT5P VDDT TRIM5 net13 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT5N net13 TRIM5 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU5P VDDT net13 net22 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU5N net22 net13 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT6P VDDT TRIM6 net14 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXT6N net14 TRIM6 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU6P VDDT net14 net23 VDD pmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
NXU6N net23 net14 VSS VSS nmos_lvt l=20n nfin=2 asej={ 2 *7.29e-16 } adej={ 2 *7.29e-16 } psej={ 2 *54e-9 } pdej={ 2 *54e-9 } delvtrand={mm*agauss(0,0.01,1)/sqrt( 2 )}
RAT VDDT net24 {125k*rscale} m=1
RAL0 net8 net24 {125k*rscale} m=1
RAS0 net24 net25 {62.5k*rscale} m=1
RAL1 net9 net25 {125k*rscale} m=1
RAS1 net25 net26 {62.5k*rscale} m=1
RAL2 net10 net26 {125k*rscale} m=1
RAS2 net26 net27 {62.5k*rscale} m=1
RAL3 net11 net27 {125k*rscale} m=1
RAS3 net27 net28 {62.5k*rscale} m=1
RAL4 net12 net28 {125k*rscale} m=1
RAS4 net28 net29 {62.5k*rscale} m=1
RAL5 net13 net29 {125k*rscale} m=1
RAS5 net29 net30 {62.5k*rscale} m=1
RAL6 net14 net30 {125k*rscale} m=1
RAS6 net30 net31 {62.5k*rscale} m=1
RAL7 VDDT net31 {125k*rscale} m=1
RAS7 net31 net32 {62.5k*rscale} m=1
RAL8 VDDT net32 {125k*rscale} m=1
RAS8 net32 net33 {62.5k*rscale} m=1
RAL9 VDDT net33 {125k*rscale} m=1
RAS9 net33 vtrim {62.5k*rscale} m=1
RAL10 VSS vtrim {125k*rscale} m=1
CA vtrim VSS {100f*cscale} m=1
RBT VSS net34 {125k*rscale} m=1
RBL0 net17 net34 {125k*rscale} m=1
RBS0 net34 net35 {62.5k*rscale} m=1
RBL1 net18 net35 {125k*rscale} m=1
RBS1 net35 net36 {62.5k*rscale} m=1
RBL2 net19 net36 {125k*rscale} m=1
RBS2 net36 net37 {62.5k*rscale} m=1
RBL3 net20 net37 {125k*rscale} m=1
RBS3 net37 net38 {62.5k*rscale} m=1
RBL4 net21 net38 {125k*rscale} m=1
RBS4 net38 net39 {62.5k*rscale} m=1
RBL5 net22 net39 {125k*rscale} m=1
RBS5 net39 net40 {62.5k*rscale} m=1
RBL6 net23 net40 {125k*rscale} m=1
RBS6 net40 net41 {62.5k*rscale} m=1
RBL7 VDDT net41 {125k*rscale} m=1
RBS7 net41 net42 {62.5k*rscale} m=1
RBL8 VDDT net42 {125k*rscale} m=1
RBS8 net42 net43 {62.5k*rscale} m=1
RBL9 VDDT net43 {125k*rscale} m=1
RBS9 net43 vmid {62.5k*rscale} m=1
RBL10 VSS vmid {125k*rscale} m=1
CB vmid VSS {100f*cscale} m=1
Cw_CHOPB CHOPB VSS {cwire*cscale}
Cw_CLK CLK VSS {cwire*cscale}
Cw_ENB ENB VSS {cwire*cscale}
Cw_VDDT VDDT VSS {cwire*cscale}
Cw_dn dn VSS {cwire*cscale}
Cw_dp dp VSS {cwire*cscale}
Cw_fi1 fi1 VSS {cwire*cscale}
Cw_fi2 fi2 VSS {cwire*cscale}
Cw_fib1 fib1 VSS {cwire*cscale}
Cw_fib2 fib2 VSS {cwire*cscale}
Cw_fq1 fq1 VSS {cwire*cscale}
Cw_fq2 fq2 VSS {cwire*cscale}
Cw_fqb1 fqb1 VSS {cwire*cscale}
Cw_fqb2 fqb2 VSS {cwire*cscale}
Cw_fr2 fr2 VSS {cwire*cscale}
Cw_inn inn VSS {cwire*cscale}
Cw_inp inp VSS {cwire*cscale}
Cw_net1 net1 VSS {cwire*cscale}
Cw_net10 net10 VSS {cwire*cscale}
Cw_net11 net11 VSS {cwire*cscale}
Cw_net12 net12 VSS {cwire*cscale}
Cw_net13 net13 VSS {cwire*cscale}
Cw_net14 net14 VSS {cwire*cscale}
Cw_net15 net15 VSS {cwire*cscale}
Cw_net16 net16 VSS {cwire*cscale}
Cw_net17 net17 VSS {cwire*cscale}
Cw_net18 net18 VSS {cwire*cscale}
Cw_net19 net19 VSS {cwire*cscale}
Cw_net2 net2 VSS {cwire*cscale}
Cw_net20 net20 VSS {cwire*cscale}
Cw_net21 net21 VSS {cwire*cscale}
Cw_net22 net22 VSS {cwire*cscale}
Cw_net23 net23 VSS {cwire*cscale}
Cw_net24 net24 VSS {cwire*cscale}
Cw_net25 net25 VSS {cwire*cscale}
Cw_net26 net26 VSS {cwire*cscale}
Cw_net27 net27 VSS {cwire*cscale}
Cw_net28 net28 VSS {cwire*cscale}
Cw_net29 net29 VSS {cwire*cscale}
Cw_net3 net3 VSS {cwire*cscale}
Cw_net30 net30 VSS {cwire*cscale}
Cw_net31 net31 VSS {cwire*cscale}
Cw_net32 net32 VSS {cwire*cscale}
Cw_net33 net33 VSS {cwire*cscale}
Cw_net34 net34 VSS {cwire*cscale}
Cw_net35 net35 VSS {cwire*cscale}
Cw_net36 net36 VSS {cwire*cscale}
Cw_net37 net37 VSS {cwire*cscale}
Cw_net38 net38 VSS {cwire*cscale}
Cw_net39 net39 VSS {cwire*cscale}
Cw_net4 net4 VSS {cwire*cscale}
Cw_net40 net40 VSS {cwire*cscale}
Cw_net41 net41 VSS {cwire*cscale}
Cw_net42 net42 VSS {cwire*cscale}
Cw_net43 net43 VSS {cwire*cscale}
Cw_net44 net44 VSS {cwire*cscale}
Cw_net45 net45 VSS {cwire*cscale}
Cw_net46 net46 VSS {cwire*cscale}
Cw_net47 net47 VSS {cwire*cscale}
Cw_net48 net48 VSS {cwire*cscale}
Cw_net49 net49 VSS {cwire*cscale}
Cw_net5 net5 VSS {cwire*cscale}
Cw_net50 net50 VSS {cwire*cscale}
Cw_net51 net51 VSS {cwire*cscale}
Cw_net52 net52 VSS {cwire*cscale}
Cw_net53 net53 VSS {cwire*cscale}
Cw_net54 net54 VSS {cwire*cscale}
Cw_net55 net55 VSS {cwire*cscale}
Cw_net56 net56 VSS {cwire*cscale}
Cw_net57 net57 VSS {cwire*cscale}
Cw_net6 net6 VSS {cwire*cscale}
Cw_net7 net7 VSS {cwire*cscale}
Cw_net8 net8 VSS {cwire*cscale}
Cw_net9 net9 VSS {cwire*cscale}
Cw_q q VSS {cwire*cscale}
Cw_qb qb VSS {cwire*cscale}
Cw_refs refs VSS {cwire*cscale}
Cw_sig sig VSS {cwire*cscale}
Cw_tail tail VSS {cwire*cscale}
Cw_tap tap VSS {cwire*cscale}
Cw_vmid vmid VSS {cwire*cscale}
Cw_vtrim vtrim VSS {cwire*cscale}
Cw_xn xn VSS {cwire*cscale}
Cw_xo xo VSS {cwire*cscale}
Cw_xp xp VSS {cwire*cscale}
.ends
