import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def worst_ratio(record):
    ratios = record.get("ratios")
    if not ratios:
        raise ValueError("the noise record holds no ratio")
    return max(ratios, key=lambda ratio: ratios[ratio]["rj_s"])


def main(record_path, output, run=None):
    record = json.loads(Path(record_path).read_text())
    ratio = worst_ratio(record)
    entry = record["ratios"][ratio]
    freq = np.array(entry["freq_hz"])
    figure, axis = plt.subplots(figsize=(7.5, 4), dpi=90)
    total = np.zeros_like(freq)
    for name, curve in sorted(entry["phase_noise_dbc_hz"].items(), key=lambda item: -max(item[1])):
        curve = np.array(curve)
        total += 10 ** (curve / 10)
        axis.semilogx(freq, curve, lw=0.9, label=f"{name} ({entry['by_source_s'][name] * 1e12:.2f} ps)")
    axis.semilogx(freq, 10 * np.log10(total), "k", lw=1.4, label=f"total ({entry['rj_s'] * 1e12:.2f} ps rms)")
    axis.set_ylim(max(-190, 10 * np.log10(total).min() - 40), 10 * np.log10(total).max() + 10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel(f"L(f) at {entry['f_out_hz'] / 1e9:.3f} GHz (dBc/Hz)")
    title = f"output phase noise by source, {record['corner']}, N = {ratio}, model estimate"
    axis.set_title(f"{title}\n{run}" if run else title, fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="noise.json of a model bench run")
    parser.add_argument("output")
    parser.add_argument("--run", help="the run that made the record, for the title")
    arguments = parser.parse_args()
    main(arguments.record, arguments.output, arguments.run)
