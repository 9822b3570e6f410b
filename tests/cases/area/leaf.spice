.subckt leaf VDD VSS A
N1 A A VSS VSS nmos_lvt l=20n nfin=4 asej={ 4 *7.29e-16 } adej={ 4 *7.29e-16 }
+ delvtrand={mm*agauss(0,0.01,1)/sqrt( 4 )}
Cw_A A VSS {cwire*cscale}
.ends
