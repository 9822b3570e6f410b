import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402


def main(folder, output, run="loop bench"):
    data = ngspice.read_table(Path(folder) / "settle.txt")
    record = json.loads((Path(folder) / "loop_figures.json").read_text())
    enable = record["enable_s"]
    times = np.array(record["cycles"]["ref_edges_s"])
    offsets = np.array(record["cycles"]["offsets_s"])
    lock = np.array(record["lock_cycles"]["offsets_s"])
    model = np.array(record["model_offsets_s"])
    settled = record["settled_offset_s"]
    shift = np.mean(lock[-3:]) - np.mean(model[-3:])
    t = data["time"]

    figure = plt.figure(figsize=(6, 7), dpi=90)
    grid = figure.add_gridspec(4, 1, height_ratios=(3, 1.2, 3, 3), hspace=0.15)
    top = figure.add_subplot(grid[0])
    middle = figure.add_subplot(grid[1], sharex=top)
    settling = figure.add_subplot(grid[2], sharex=top)
    bottom = figure.add_subplot(grid[3])

    top.plot(t * 1e9, data["v(vctrl)"] * 1e3, lw=0.8)
    top.set_ylabel("VCTRL (mV)")
    top.set_title(f"tt, N = 7, {run}\nsettling run from the preset: behavioural ring and dividers, "
                  "the rest schematic transistors", fontsize=8)
    middle.plot(t * 1e9, data["v(pre_en)"], lw=0.8, label="PRE_EN")
    middle.plot(t * 1e9, data["v(cpen)"], lw=0.8, ls="--", label="CP_EN")
    middle.set_ylabel("logic (V)")
    middle.legend(fontsize=7, loc="center right")
    settling.plot(times * 1e9, offsets * 1e12, ".-", ms=3, lw=0.8)
    settling.axhline(0, color="grey", lw=0.5)
    settling.set_ylabel("DIV - REF (ps)")
    settling.set_xlabel("time (ns)")
    for axis in (top, middle, settling):
        axis.axvline(enable * 1e9, color="grey", lw=0.5, ls=":")
    for axis in (top, middle):
        axis.tick_params(labelbottom=False)

    cycles = np.arange(lock.size)
    bottom.plot(cycles, lock * 1e12, ".-", ms=4, lw=0.8, label="lock run, schematic transistors")
    bottom.plot(cycles, (model + shift) * 1e12, "x", ms=4, label=f"model, the same step, moved by {shift * 1e12:.1f} ps")
    bottom.axhline(settled * 1e12, color="grey", lw=0.5, ls=":", label="settling run in lock")
    bottom.set_ylabel("DIV - REF (ps)")
    bottom.set_xlabel("REF cycle after the enable, lock run")
    bottom.legend(fontsize=7)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.93, bottom=0.07)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [RUN]")
    main(*sys.argv[1:])
