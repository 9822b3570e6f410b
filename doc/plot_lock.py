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
    data = ngspice.read_table(Path(folder) / "loop.txt")
    record = json.loads((Path(folder) / "loop_figures.json").read_text())
    enable = record["enable_s"]
    times = np.array(record["cycles"]["ref_edges_s"])
    offsets = np.array(record["cycles"]["offsets_s"])
    t = data["time"]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5), dpi=90,
                                                 gridspec_kw={"height_ratios": (3, 1.2, 3)})
    top.plot(t * 1e9, data["v(vctrl)"] * 1e3, lw=0.8)
    top.set_ylabel("VCTRL (mV)")
    middle.plot(t * 1e9, data["v(pre_en)"], lw=0.8, label="PRE_EN")
    middle.plot(t * 1e9, data["v(cpen)"], lw=0.8, ls="--", label="CP_EN")
    middle.set_ylabel("logic (V)")
    middle.legend(fontsize=7, loc="center right")
    bottom.plot(times * 1e9, offsets * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    if "model_offsets_s" in record:
        model = np.array(record["model_offsets_s"])
        bottom.plot(times[:model.size] * 1e9, model * 1e12, "x", ms=3, label="model, same start")
        bottom.legend(fontsize=7)
    bottom.axhline(0, color="grey", lw=0.5)
    for axis in (top, middle, bottom):
        axis.axvline(enable * 1e9, color="grey", lw=0.5, ls=":")
    bottom.set_ylabel("DIV - REF (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"closed loop at tt from the preset, schematic transistors, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [RUN]")
    main(*sys.argv[1:])
