#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.table import MeasureError, fail
from model import decks, records

IM3_PLOT = "im3_model.png"
WAKE_PLOT = "wake_spread_model.png"
SOURCE = "model (node equations with the blocks' DC curves), `make records`; drawn by scripts/plot_records.py"
STYLES = {"typ": "-", "slow": "--", "fast": ":"}
BIN_US = 0.002


def im3_curves(base, corners, amplitudes_mv, fcodes=decks.RECORD_CODES):
    """{(corner, fcode): IM3 in dBc at each amplitude}; every point must be there."""
    curves = {}
    for corner in corners:
        values = records.read_figures(os.path.join(base, corner, "records.txt"))
        for fcode in fcodes:
            names = [records.im3_name(fcode, amplitude) for amplitude in amplitudes_mv]
            missing = [name for name in names if name not in values]
            if missing:
                raise MeasureError(f"{corner}: no {', '.join(missing)} in its records")
            curves[corner, fcode] = [values[name] for name in names]
    return curves


def plot_im3(curves, corners, path, amplitudes_mv, fcodes=decks.RECORD_CODES):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = dict(zip(fcodes, ("tab:blue", "tab:orange", "tab:green")))
    for corner in corners:
        for fcode in fcodes:
            axes.semilogx(amplitudes_mv, curves[corner, fcode], STYLES.get(corner, "-."), color=colours[fcode],
                          marker="o", markersize=3, label=f"fc {fcode}, {corner}")
    axes.set_xlabel("output amplitude a tone (mV peak differential)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_xticks(amplitudes_mv, [f"{a:g}" for a in amplitudes_mv])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=3, fontsize=7)
    axes.set_title("Two-tone IM3 at qc 4, tones f0/40.5 apart about f0 (model)", fontsize=9)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": "scripts/plot_records.py"})
    plt.close(figure)


def wake_spreads(base, corners):
    """({corner: wake times in us}, {corner: the wake bench's figure in us}, the locked limit in us)."""
    spreads, benches, limits = {}, {}, set()
    for corner in corners:
        values = records.read_figures(os.path.join(base, corner, "records.txt"))
        if "wake_limit_us" not in values:
            raise MeasureError(f"{corner}: no wake_limit_us in its records")
        limits.add(values["wake_limit_us"])
        spreads[corner] = records.read_times(os.path.join(base, corner, "wake_times.txt"))
        if len(spreads[corner]) != values.get("bursts"):
            raise MeasureError(f"{corner}: {len(spreads[corner])} wake times, its records give "
                               f"{values.get('bursts')} bursts")
        benches[corner] = records.bench_row(os.path.join(base, corner, "wake"), "wake", corner)
    if len(limits) != 1:
        raise MeasureError("the corners' records give different wake limits")
    return spreads, benches, limits.pop()


def plot_wake(spreads, benches, limit_us, path):
    figure, rows = plt.subplots(len(spreads), 1, sharex=True, figsize=(6.4, 1.3 + 1.2 * len(spreads)), dpi=100)
    rows = np.atleast_1d(rows)
    high = max(limit_us, *(np.max(times) for times in spreads.values())) * 1.05
    bins = np.arange(0, high + BIN_US, BIN_US)
    for axes, (corner, times) in zip(rows, spreads.items()):
        counts, _, _ = axes.hist(times, bins=bins, histtype="stepfilled", color="tab:blue")
        axes.set_ylim(0, 1.5 * np.max(counts))
        axes.axvline(limit_us, color="red", linewidth=1, label="wake limit")
        axes.axvline(benches[corner], color="black", linestyle="--", linewidth=1,
                     label="wake bench (transistors, extracted OTA)")
        axes.text(0.01, 0.85, f"{corner}: {len(times)} bursts, mean {np.mean(times):.3f} us, "
                             f"sigma {1e3 * np.std(times):.1f} ns", transform=axes.transAxes, fontsize=8)
        axes.set_ylabel("bursts", fontsize=8)
        axes.tick_params(labelsize=8)
    rows[-1].legend(fontsize=7, loc="upper right", bbox_to_anchor=(0.93, 1.0))
    rows[-1].set_xlim(0, high)
    rows[-1].set_xlabel(f"wake time from enable (us), {BIN_US * 1e3:g} ns bins")
    rows[0].set_title("Wake spread at fc 4, qc 4, each burst with its own tone phase and noise (model)", fontsize=9)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": "scripts/plot_records.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the model's long records.")
    parser.add_argument("base", help="folder with one folder a corner, as make records leaves it")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--plots", required=True, help="folder for the two PNG files")
    args = parser.parse_args(argv)
    try:
        curves = im3_curves(args.base, args.corners, records.AMPLITUDES_MV)
        spreads, benches, limit_us = wake_spreads(args.base, args.corners)
    except MeasureError as error:
        fail(str(error))
    os.makedirs(args.plots, exist_ok=True)
    plot_im3(curves, args.corners, os.path.join(args.plots, IM3_PLOT), records.AMPLITUDES_MV)
    plot_wake(spreads, benches, limit_us, os.path.join(args.plots, WAKE_PLOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
