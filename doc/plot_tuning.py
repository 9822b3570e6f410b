import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROW = re.compile(r"^\s*band (\d\d): ([-0-9. ]+)$")
HEAD = re.compile(r"^band table at (\S+), GHz at VCTRL ([-0-9.]+), ([-0-9.]+), ([-0-9.]+) V$")


def band_table(text):
    """corner, VCTRL points and {band: frequencies in GHz} from a ring bench log"""
    corner = None
    levels = None
    bands = {}
    for line in text.splitlines():
        head = HEAD.match(line.strip())
        if head:
            corner = head.group(1)
            levels = [float(value) for value in head.groups()[1:]]
            continue
        row = ROW.match(line)
        if row and levels:
            values = [float(value) for value in row.group(2).split()]
            if len(values) != len(levels):
                raise ValueError(f"band {row.group(1)} has {len(values)} values for {len(levels)} points")
            bands[int(row.group(1))] = values
    if corner is None or len(bands) != 32:
        raise ValueError(f"ring bench log holds {len(bands)} of 32 bands")
    return corner, levels, bands


def main(logs, output, run=None):
    figure, axes = plt.subplots(1, len(logs), sharey=True, figsize=(2.4 * len(logs), 3.6), dpi=70)
    for axis, log in zip(axes, logs):
        corner, levels, bands = band_table(Path(log).read_text())
        for band, values in bands.items():
            axis.plot(levels, values, lw=0.7, color="C0" if band % 2 else "C1")
        axis.axhspan(3.0, 4.0, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VCTRL (V)")
    axes[0].set_ylabel("ring frequency (GHz)")
    title = "ring bands, schematic (ring bench)"
    figure.suptitle(f"{title}, {run}" if run else title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="ring bench logs, one a corner")
    parser.add_argument("output")
    parser.add_argument("--run", help="the run that made the logs, for the title")
    arguments = parser.parse_args()
    main(arguments.logs, arguments.output, arguments.run)
