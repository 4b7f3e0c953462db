#!/usr/bin/env python3
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import png_file
from measure.table import MeasureError, fail
from model import records

FCODE = 4
TRANSISTOR_IM3 = re.compile(r"^im3_([0-9]+)mv_dbc$")
SOURCE = ("model: node equations with the blocks' DC curves (signoff sim ... model --at records=1, then "
          "python3 -m model.records corner); transistors: schematic with the extracted OTA (signoff sim ... twotone, "
          "hd3), typical; scripts/plot_twotone.py")


def model_curve(path, amplitudes_mv=records.AMPLITUDES_MV):
    """([(amplitude a tone in mV, IM3 in dBc)] at FCODE, {"hd3_dbc", "hd3_amp_mv"}) from the model's records."""
    values = records.read_figures(path)
    names = [records.im3_name(FCODE, amplitude) for amplitude in amplitudes_mv]
    wanted = names + ["hd3_dbc", "hd3_amp_mv"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return [(amplitude, values[name]) for amplitude, name in zip(amplitudes_mv, names)], \
        {"hd3_dbc": values["hd3_dbc"], "hd3_amp_mv": values["hd3_amp_mv"]}


def bench_figures(run, bench):
    """The figures that a bench's measurement printed at typ, from its post.log."""
    return records.read_figures(os.path.join(run, "spec", bench, "typ", "post.log"))


def transistor_points(run):
    """[(nominal amplitude in mV, reached amplitude in mV, IM3 in dBc)] of a twotone run."""
    values = bench_figures(run, "twotone")
    points = []
    for name, level in values.items():
        match = TRANSISTOR_IM3.match(name)
        if match:
            nominal = int(match.group(1))
            reached = values.get(f"tone_{nominal}mv_mv")
            if reached is None:
                raise MeasureError(f"{run}: no tone_{nominal}mv_mv beside {name}")
            points.append((nominal, reached, level))
    if not points:
        raise MeasureError(f"{run}: no im3_*mv_dbc figure")
    return sorted(points)


def plot(curve, model_hd3, points, hd3, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=150)
    amplitudes = [amplitude for amplitude, _ in curve]
    axes.semilogx(amplitudes, [level for _, level in curve], "-o", color="tab:blue", markersize=3,
                  label="IM3, model")
    axes.semilogx([reached for _, reached, _ in points], [level for _, _, level in points], "s", color="tab:red",
                  markersize=7, markerfacecolor="none", markeredgewidth=1.5, label="IM3, transistors (twotone bench)")
    axes.semilogx([model_hd3["hd3_amp_mv"]], [model_hd3["hd3_dbc"]], "^", color="tab:blue", markersize=7,
                  label=f"HD3 at 100 mV, model: {model_hd3['hd3_dbc']:.1f} dBc")
    axes.semilogx([hd3["amp_mv"]], [hd3["hd3_dbc"]], "v", color="tab:red", markersize=7, markerfacecolor="none",
                  markeredgewidth=1.5, label=f"HD3 at 100 mV, transistors (hd3 bench): {hd3['hd3_dbc']:.1f} dBc")
    axes.set_xticks(amplitudes, [f"{amplitude:g}" for amplitude in amplitudes])
    axes.minorticks_off()
    axes.set_xlabel("output amplitude (mV peak differential), a tone for IM3")
    axes.set_ylabel("dBc")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Two-tone IM3 (tones f0/40.5 apart about f0) and HD3, fc {FCODE}, qc 4, typical", fontsize=9)
    figure.text(0.01, 0.01, SOURCE, fontsize=5, color="0.4", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    png_file.save(figure, path, "scripts/plot_twotone.py")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IM3 and HD3 against amplitude: the model's curve and the "
                                                 "transistor benches' points.")
    parser.add_argument("png")
    parser.add_argument("--model", required=True, help="figures of `python3 -m model.records corner` at typ")
    parser.add_argument("--twotone", required=True, help="the --out folder of the twotone bench at typ")
    parser.add_argument("--hd3", required=True, help="the --out folder of the hd3 bench at typ")
    args = parser.parse_args(argv)
    print(f"model records from {args.model}\ntwotone run from {args.twotone}\nhd3 run from {args.hd3}")
    try:
        curve, model_hd3 = model_curve(args.model)
        points = transistor_points(args.twotone)
        hd3 = bench_figures(args.hd3, "hd3")
        if "hd3_dbc" not in hd3 or "amp_mv" not in hd3:
            raise MeasureError(f"{args.hd3}: no hd3_dbc or amp_mv figure")
    except MeasureError as error:
        fail(str(error))
    model = dict(curve)
    for nominal, reached, level in points:
        beside = f", model {model[nominal]:.2f} dBc, transistors - model {level - model[nominal]:+.2f} dB" \
            if nominal in model else ""
        print(f"{nominal} mV a tone (reached {reached:.3f} mV): transistors {level:.2f} dBc{beside}")
    print(f"HD3 at 100 mV: model {model_hd3['hd3_dbc']:.2f} dBc, transistors {hd3['hd3_dbc']:.2f} dBc")
    plot(curve, model_hd3, points, hd3, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
