import sys

from drawing import Sheet, main

INPUTS = ["FI", "FIB", "FQ", "FQB"]
PORTS = [("VDD", "iopin", -300, -100), ("VSS", "iopin", -300, -60)]
PORTS += [(net, "ipin", 0, 40 + 240 * index) for index, net in enumerate(INPUTS)]
PORTS += [("FR", "ipin", 0, 1000), ("SEL1", "ipin", -100, 1700), ("SEL0", "ipin", -100, 1860),
          ("ZERO", "ipin", -100, 1040), ("SIG", "opin", 560, 500), ("REFS", "opin", 560, 1300)]

sheet = Sheet("draw_ddet_select.py", PORTS, labelled={"SEL1", "SEL0", "ZERO"})

# switches
for index, net in enumerate(INPUTS):
    sheet.mos("n", f"MS{index}", 120, 70 + 240 * index, net, f"s{index}", "SIG", 4,
              "4 fins, passes a gate, no dc" if index == 0 else None)
sheet.mos("n", "MSZ", 120, 1030, "FR", "ZERO", "SIG", 4, "both inputs on the reference")
sheet.mos("n", "MSR", 120, 1180, "FR", "VDD", "REFS", 4, "matches the select on refs")
for index in range(4):
    sheet.mos("n", f"MSD{index}", 120 + 100 * index, 1330, "FR", "VSS", "REFS", 4,
              "off dummies, equal load on sig and refs" if index == 0 else None)

# decode, zero wins
sheet.inverter("XS1", 100, 1700, "SEL1", "sel1b")
sheet.inverter("XS0", 240, 1700, "SEL0", "sel0b")
choices = [("SEL1", "SEL0"), ("SEL1", "sel0b"), ("sel1b", "SEL0"), ("sel1b", "sel0b")]
for index, (high, low) in enumerate(choices):
    sheet.nor(f"XD{index}", 460 + 360 * index, 1700, [high, low, "ZERO"], f"s{index}",
              note="minimum 2 fins, static select" if index == 0 else None)

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_select.sch"))
