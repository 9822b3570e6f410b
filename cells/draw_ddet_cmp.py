import sys

from drawing import Sheet, main

PORTS = [("VDD", "iopin", -200, -100), ("VSS", "iopin", -200, -60), ("SIG", "ipin", -100, 170),
         ("REFS", "ipin", -100, 470), ("REF", "ipin", 300, 760), ("CHOP", "ipin", -100, 860),
         ("EN", "ipin", 300, 1060), ("VTRIM", "ipin", 440, 400), ("VMID", "ipin", 1140, 460),
         ("ENB", "opin", 1300, 840), ("CMP", "opin", 2400, 160)]
LABELLED = {"EN", "ENB", "CHOP", "CHOPB", "CLK"}
NAMED = {"inp", "inn", "dp", "dn", "xp", "xn", "q", "qb", "xo", "tail"}

sheet = Sheet("draw_ddet_cmp.py", PORTS, LABELLED, NAMED)

# chopper
sheet.mos("n", "MC1", 100, 200, "SIG", "CHOPB", "inp", 4, "4 fins, as the select switches")
sheet.mos("n", "MC2", 100, 500, "REFS", "CHOPB", "inn", 4)
sheet.mos("n", "MC3", 220, 360, "SIG", "CHOP", "inn", 4)
sheet.mos("n", "MC4", 220, 640, "REFS", "CHOP", "inp", 4)
sheet.inverter("XC", 100, 860, "CHOP", "CHOPB", note="minimum 2 fins")
sheet.cap("CINP", 420, 260, "inp", "VSS", "20f", "takes the kickback, not the switches")
sheet.cap("CINN", 420, 560, "inn", "VSS", "20f")

# strongarm latch, nmos inputs
sheet.mos("p", "MR1", 500, 60, "VDD", "CLK", "dp", 2, "reset, 2 fins")
sheet.mos("p", "MR2", 600, 60, "VDD", "CLK", "xn", 2)
sheet.mos("p", "ML1", 720, 60, "VDD", "xp", "xn", 4, "4 fins, regenerates")
sheet.mos("p", "ML2", 880, 60, "VDD", "xn", "xp", 4)
sheet.mos("p", "MR3", 1000, 60, "VDD", "CLK", "xp", 2)
sheet.mos("p", "MR4", 1100, 60, "VDD", "CLK", "dn", 2)
sheet.mos("n", "ML3", 720, 160, "xn", "xp", "dp", 4, "cross-coupled")
sheet.mos("n", "ML4", 880, 160, "xp", "xn", "dn", 4)
sheet.mos("n", "MIP", 720, 400, "dp", "inp", "tail", 16, "16 fins, 3.5 mV sigma")
sheet.mos("n", "MIN", 880, 400, "dn", "inn", "tail", 16, "ncms 0.33-0.39 V, nmos at ss")
sheet.mos("n", "MAP", 580, 400, "dp", "VTRIM", "tail", 12, "12 fins, step 0.34 mV at ss_cold")
sheet.mos("n", "MAN", 1020, 400, "dn", "VMID", "tail", 12)
sheet.mos("n", "MT", 800, 560, "tail", "CLK", "VSS", 24, "tail, off with clk low")

# decision latch
sheet.inverter("XBN", 1300, 60, "xn", "xnb", note="equal loads whatever the held state")
sheet.inverter("XBP", 1420, 60, "xp", "xpb")
sheet.nor("XLA", 1560, 60, ["xpb", "qb"], "q")
sheet.nor("XLB", 1820, 60, ["xnb", "q"], "qb", note="holds the decision through reset")

# output select, then en
sheet.mos("n", "MX1", 1300, 520, "qb", "CHOPB", "xo", 2, "qb with chop low")
sheet.mos("p", "MX2", 1400, 520, "qb", "CHOP", "xo", 2)
sheet.mos("n", "MX3", 1520, 520, "q", "CHOP", "xo", 2)
sheet.mos("p", "MX4", 1620, 520, "q", "CHOPB", "xo", 2)
sheet.nor("XO", 2100, 60, ["xo", "ENB"], "CMP", note="cmp low with en low")

# clock gate and enable
sheet.nand2("XK", 500, 760, "REF", "EN", "clkb", note="clk only with en")
sheet.inverter("XKI", 800, 760, "clkb", "CLK", nfin=4, note="4 fins, drives the 24-fin tail")
sheet.inverter("XE", 1000, 760, "EN", "ENB")

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_cmp.sch"))
