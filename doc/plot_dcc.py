import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SWEEP = re.compile(r"^dcc sweep at (\S+), duty % at codes 0 to 63:((?:\s+[-0-9.]+)+)\s*$")
CODES = 64


def sweep(text):
    """corner and the 64 duties of a divider bench log's code sweep"""
    found = None
    for line in text.splitlines():
        match = SWEEP.match(line.strip())
        if not match:
            continue
        if found is not None:
            raise ValueError("the log holds more than one code sweep")
        values = [float(value) for value in match.group(2).split()]
        if len(values) != CODES:
            raise ValueError(f"the code sweep holds {len(values)} of {CODES} duties")
        found = match.group(1), values
    if found is None:
        raise ValueError("the log holds no code sweep")
    return found


def main(logs, output, run=None):
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    for log in logs:
        corner, duties = sweep(Path(log).read_text())
        axis.plot(range(CODES), duties, lw=1.0, label=corner)
    axis.axhline(50.0, color="grey", lw=0.6)
    axis.set_xlabel("adjuster code")
    axis.set_ylabel("duty at 2.0 GHz (%)")
    axis.legend(fontsize=7)
    title = "duty against code, one buffer without mismatch, schematic (divider bench)"
    axis.set_title(f"{title}\n{run}" if run else title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="divider bench logs, one a corner")
    parser.add_argument("output")
    parser.add_argument("--run", help="the run that made the logs, for the title")
    arguments = parser.parse_args()
    main(arguments.logs, arguments.output, arguments.run)
