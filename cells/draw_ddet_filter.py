import sys

from drawing import Sheet, main

PORTS = [("VSS", "iopin", -100, -100), ("IN", "ipin", 0, 0), ("MID", "opin", 200, -80),
         ("OUT", "opin", 480, 0)]

sheet = Sheet("draw_ddet_filter.py", PORTS)
sheet.res("Rfirst", 100, 0, "IN", "MID", "73k", "tau 91 ns with the second pole", turned=True)
sheet.cap("Cfirst", 200, 60, "MID", "VSS", "1p", "1 pF MOS plate to VSS keeps R small")
sheet.res("Rsecond", 300, 0, "MID", "OUT", "100k", "second pole 10 ns", turned=True)
sheet.cap("Csecond", 400, 60, "OUT", "VSS", "100f", "ripple at the sample under 0.01%")

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_filter.sch"))
