import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NUMBER = r"[-+0-9.]+"
LINE = re.compile(
    rf"^dcc calibrated at (\S+), seed (\d+): offset {NUMBER} mV, trim \d+, codes((?:\s+\d+){{4}}), "
    rf"duty % at code 0((?:\s+{NUMBER}){{4}}), at the codes((?:\s+{NUMBER}){{4}}), "
    rf"quadrature error {NUMBER} deg\s*$")
SEEDS = 20


def calibrated(text):
    """corner and each seed's duties of CKI, CKIB, CKQ and CKQB at code 0 and at the calibrated
    codes, from a divider bench log"""
    corner = None
    before = {}
    after = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("dcc calibrated at "):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"garbled calibration line: {line}")
        if corner not in (None, match.group(1)):
            raise ValueError(f"the log holds corners {corner} and {match.group(1)}")
        corner = match.group(1)
        seed = int(match.group(2))
        if seed in before:
            raise ValueError(f"the log holds seed {seed} twice")
        before[seed] = [float(value) for value in match.group(4).split()]
        after[seed] = [float(value) for value in match.group(5).split()]
    if sorted(before) != list(range(1, SEEDS + 1)):
        raise ValueError(f"the log holds seeds {sorted(before)}, not 1 to {SEEDS}")
    seeds = sorted(before)
    return corner, seeds, [before[seed] for seed in seeds], [after[seed] for seed in seeds]


def main(logs, output, run=None):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.6), dpi=80, sharex=True)
    for index, log in enumerate(logs):
        corner, seeds, before, after = calibrated(Path(log).read_text())
        colour = f"C{index}"
        for axis, duties in ((top, before), (bottom, after)):
            for column in range(4):
                axis.plot(seeds, [row[column] for row in duties], ".", ms=3, color=colour,
                          label=corner if column == 0 else None)
    top.set_ylabel("duty at code 0 (%)")
    bottom.set_ylabel("duty at the codes (%)")
    # the goal of 0.5% either side, so that the spread stays visible
    for limit in (49.5, 50.5):
        bottom.axhline(limit, color="grey", lw=0.6, ls="--")
    bottom.axhline(50.0, color="grey", lw=0.6)
    bottom.set_ylim(49.4, 50.6)
    bottom.set_xlabel("mismatch seed")
    bottom.set_xticks(range(1, SEEDS + 1, 2))
    top.legend(fontsize=6, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.04), frameon=False)
    title = "duty of the four outputs before and after calibration, schematic"
    top.set_title(f"{title}\n{run}" if run else title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="divider bench logs, one a corner")
    parser.add_argument("output")
    parser.add_argument("--run", help="the run that made the logs, for the title")
    arguments = parser.parse_args()
    main(arguments.logs, arguments.output, arguments.run)
