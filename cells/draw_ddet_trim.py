import sys

from drawing import Sheet, main

PORTS = [("VDD", "iopin", -200, -100), ("VSS", "iopin", -200, -60), ("ENB", "ipin", -100, 100)]
PORTS += [(f"TRIM{index}", "ipin", 80 + 220 * index, 0) for index in range(6, -1, -1)]
PORTS += [("VTRIM", "opin", 2100, 700), ("VMID", "opin", 2100, 1000)]

sheet = Sheet("draw_ddet_trim.py", PORTS, labelled={"VDDT"})

sheet.mos("p", "MH", 0, 100, "VDD", "ENB", "VDDT", 16, "16 fins, rail within 0.4% over the codes")

# bit drivers, ladder a takes the complement
for index in range(7):
    x = 200 + 220 * index
    sheet.inverter(f"XT{index}", x, 100, f"TRIM{index}", f"tb{index}", rail="VDDT", nfin=32,
                   note="32 fins, even steps across the carry" if index == 0 else None)
    sheet.inverter(f"XU{index}", x, 400, f"tb{index}", f"tc{index}", rail="VDDT", nfin=32)

# r-2r ladders, one on each gate of the trim pair
for ladder, rail, term, out in (("A", 700, "VDDT", "VTRIM"), ("B", 1000, "VSS", "VMID")):
    source = "tb" if ladder == "A" else "tc"
    sheet.res(f"R{ladder}T", 120, rail + 60, term, f"{ladder.lower()}0", "250k",
              "termination, code 64 balances the ladders" if ladder == "A" else "termination",
              turned=True)
    for position in range(11):
        x = 200 + 160 * position
        node = out if position == 10 else f"{ladder.lower()}{position}"
        drive = f"{source}{position}" if position < 7 else ("VDDT" if position < 10 else "VSS")
        sheet.res(f"R{ladder}L{position}", x, rail, drive, node, "250k",
                  ("2r legs, bits 0-6 at 1/2048 to 1/32, fixed 7/16 above" if position == 0 else None)
                  if ladder == "A" else None)
        if position < 10:
            following = out if position == 9 else f"{ladder.lower()}{position + 1}"
            sheet.res(f"R{ladder}S{position}", x + 80, rail + 60, node, following, "125k", turned=True)
    sheet.cap(f"C{ladder}", 2000, rail + 60, out, "VSS", "50f",
              "holds the trim gate against kickback, 6 ns with the ladder" if ladder == "A" else None)

if __name__ == "__main__":
    sys.exit(main(sheet, "ddet_trim.sch"))
