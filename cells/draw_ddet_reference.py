import sys

from drawing import Sheet, main

PORTS = [("VDD", "iopin", -200, -60), ("VSS", "iopin", -200, -20), ("EN", "ipin", -100, 440),
         ("ENB", "ipin", -100, 100), ("TAP", "opin", 620, 200), ("OUT", "opin", 620, 250)]

sheet = Sheet("draw_ddet_reference.py", PORTS)
sheet.mos("p", "MDP", 0, 100, "VDD", "ENB", "dtop", 16, "16 fins, 2 k against 400 k")
sheet.res("RD1", 20, 220, "dtop", "TAP", "400k", "0.9 uA, thevenin 200 k")
sheet.res("RD2", 20, 340, "TAP", "dbot", "400k")
sheet.mos("n", "MDN", 0, 440, "dbot", "EN", "VSS", 16, "matches MDP on resistance")
sheet.cap("Ctap", 160, 340, "TAP", "VSS", "1p", "first pole with the thevenin 200 k")
sheet.res("Rfilter", 340, 280, "TAP", "OUT", "100k", "as every clock filter")
sheet.cap("Cfilter", 460, 340, "OUT", "VSS", "100f")

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_reference.sch"))
