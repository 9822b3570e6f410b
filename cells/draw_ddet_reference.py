import sys

from drawing import Sheet, main

PORTS = [("VDD", "iopin", -200, -60), ("VSS", "iopin", -200, -20), ("EN", "ipin", -200, 20),
         ("ENB", "ipin", -200, 60), ("CHOP", "ipin", -200, 680), ("TAP", "opin", 880, 300),
         ("OUT", "opin", 880, 460)]

sheet = Sheet("draw_ddet_reference.py", PORTS, labelled={"EN", "ENB", "CHOP", "CHOPB"})

# divider, its halves swapped by chop
sheet.mos("p", "MDP", 200, 100, "VDD", "ENB", "dtop", 16, "16 fins, 440 ohm against 400 k")
sheet.mos("p", "MUP1", 0, 220, "dtop", "CHOP", "end1", 16, "16 fins, 440 ohm and 3 ohm sigma against 400 k")
sheet.mos("n", "MDOWN1", 0, 420, "end1", "CHOP", "dbot", 12, "12 fins, 440 ohm as MUP1")
sheet.res("RD1", 140, 300, "end1", "TAP", "400k*(1+divider_mismatch/2)", "0.9 uA, thevenin 200 k")
sheet.res("RD2", 300, 300, "end2", "TAP", "400k*(1-divider_mismatch/2)")
sheet.mos("p", "MUP2", 400, 220, "dtop", "CHOPB", "end2", 16)
sheet.mos("n", "MDOWN2", 400, 420, "end2", "CHOPB", "dbot", 12)
sheet.mos("n", "MDN", 200, 540, "dbot", "EN", "VSS", 16, "16 fins, 330 ohm, no path with en low")
sheet.inverter("XC", 0, 680, "CHOP", "CHOPB", note="minimum 2 fins, static between searches")

# filter
sheet.cap("Ctap", 540, 420, "TAP", "VSS", "1p", "first pole with the thevenin 200 k")
sheet.res("Rfilter", 640, 360, "TAP", "OUT", "100k", "as every clock filter")
sheet.cap("Cfilter", 760, 420, "OUT", "VSS", "100f")

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_reference.sch"))
