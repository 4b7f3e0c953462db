#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.f0q import file_resonance
import png_file
from measure.table import MeasureError, fail

FREQUENCY_CODES = (1, 4, 7)
Q_CODES = range(8)
SOURCE = "schematic with the extracted OTA, typical; signoff sim signoff/biquad.toml q --corner typ; scripts/plot_q.py"


def q_table(folder):
    """{(fc, qc): (f0 in Hz, Q)} from the q bench's ac records; every one must be there."""
    table = {}
    for fc in FREQUENCY_CODES:
        for qc in Q_CODES:
            path = os.path.join(folder, f"q_fc{fc}_qc{qc}.dat")
            if not os.path.exists(path):
                raise MeasureError(f"no record {path}")
            table[fc, qc] = file_resonance(path)
    return table


def plot(table, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=150)
    for fc, marker in zip(FREQUENCY_CODES, "osd"):
        q = [table[fc, qc][1] for qc in Q_CODES]
        f0 = sum(table[fc, qc][0] for qc in Q_CODES) / len(Q_CODES)
        axes.semilogy(list(Q_CODES), q, marker=marker, markersize=4, label=f"fc {fc} (f0 {f0 / 1e6:.1f} MHz)")
    axes.set_xlabel("Q code")
    axes.set_ylabel("Q")
    axes.set_yticks([5, 7, 10, 15, 20, 30, 40], ["5", "7", "10", "15", "20", "30", "40"])
    axes.minorticks_off()
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Q against Q code at fc 1, 4 and 7, from the phase slope at f0", fontsize=9)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png_file.save(figure, path, "scripts/plot_q.py")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q against Q code from a run of the q bench.")
    parser.add_argument("run", help="the --out folder of `signoff sim signoff/biquad.toml q --corner typ`")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = os.path.join(args.run, "spec", "q", "typ")
    print(f"q records from {folder}")
    try:
        table = q_table(folder)
    except MeasureError as error:
        fail(str(error))
    for fc in FREQUENCY_CODES:
        print(f"fc {fc}: " + ", ".join(f"qc {qc} Q {table[fc, qc][1]:.2f}" for qc in Q_CODES))
    plot(table, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
