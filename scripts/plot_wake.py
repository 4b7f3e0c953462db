#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.settle import wake_time
import png_file
from measure.table import MeasureError, column, fail, number_from_file, read

T_ENABLE = 200e-9            # the wake bench's enable edge
AMPLITUDE_DB = 1.0           # the wake row's bands, as measure.settle takes them by default
CM_V = 0.020
SHOWN_US = 2.0              # the wake lies well inside this; the final values come from the record's end
SOURCE = ("schematic with the extracted OTA, typical; signoff sim signoff/biquad.toml wake --corner typ; "
          "scripts/plot_wake.py")


def wake_record(folder):
    """(t, outp, outn, f0) of the wake bench's run."""
    path = os.path.join(folder, "wake.dat")
    table = read(path, min_rows=4)
    t = column(table, "time", path, complex_needed=False)
    outp = column(table, "outp", path, complex_needed=False)
    outn = column(table, "outn", path, complex_needed=False)
    return t, outp, outn, number_from_file(os.path.join(folder, "f0.txt"))


def cycle_average(t, v, period):
    """One-period sliding average of v, from its running integral, at the times one period after the start."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    ends = t[t >= t[0] + period]
    return ends, (np.interp(ends, t, integral) - np.interp(ends - period, t, integral)) / period


def plot(t, outp, outn, f0, wake, amplitude, cm, path):
    us = 1e6
    vd, vc = outp - outn, (outp + outn) / 2
    woken = T_ENABLE + wake
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=150,
                                         gridspec_kw={"height_ratios": [3, 2]})

    low, high = amplitude * 10 ** (-AMPLITUDE_DB / 20), amplitude * 10 ** (AMPLITUDE_DB / 20)
    top.plot(t * us, vd * 1e3, linewidth=0.5, color="tab:blue", label="outp - outn")
    for sign in (1, -1):
        top.axhspan(sign * low * 1e3, sign * high * 1e3, color="tab:green", alpha=0.25,
                    label=f"final amplitude {amplitude * 1e3:.1f} mV, -{AMPLITUDE_DB:g} to +{AMPLITUDE_DB:g} dB"
                    if sign > 0 else None)
    top.set_ylabel("differential output (mV)")
    top.set_ylim(-2.0 * high * 1e3, 1.6 * high * 1e3)
    top.legend(fontsize=7, loc="lower right", ncol=2)

    ends, average = cycle_average(t, vc, 1 / f0)
    bottom.plot(t * us, vc, linewidth=0.5, color="0.6", label="(outp + outn) / 2")
    bottom.plot(ends * us, average, linewidth=1.2, color="tab:orange", label="its average over the cycle before")
    bottom.axhspan(cm - CM_V, cm + CM_V, color="tab:green", alpha=0.25,
                   label=f"final CM {cm:.3f} V, +-{CM_V * 1e3:g} mV")
    bottom.set_ylabel("output CM (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper right")

    for axes in (top, bottom):
        axes.axvline(T_ENABLE * us, color="black", linestyle=":", linewidth=1)
        axes.axvline(woken * us, color="red", linestyle="--", linewidth=1)
        axes.grid(True, alpha=0.3)
    top.text(T_ENABLE * us, 1.3 * high * 1e3, " enable", fontsize=7)
    top.text(woken * us, 1.3 * high * 1e3, f" awake {wake * us:.3f} us after enable", fontsize=7, color="red")
    bottom.set_xlim(0, min(SHOWN_US, t[-1] * us))
    top.set_title(f"Wake-up at fc 4, qc 4, tone at f0 ({f0 / 1e6:.2f} MHz) for 100 mV peak\n"
                  f"final values from the record's last 10 cycles, up to {t[-1] * us:.1f} us", fontsize=8)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png_file.save(figure, path, "scripts/plot_wake.py")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The wake bench's record with its bands and wake time.")
    parser.add_argument("run", help="the --out folder of `signoff sim signoff/biquad.toml wake --corner typ`")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = os.path.join(args.run, "spec", "wake", "typ")
    print(f"wake record from {folder}")
    try:
        t, outp, outn, f0 = wake_record(folder)
        wake, amplitude, cm = wake_time(t, outp, outn, T_ENABLE, f0, AMPLITUDE_DB, CM_V)
    except MeasureError as error:
        fail(str(error))
    print(f"t_wake_us = {wake * 1e6:.5g}\namp_mv = {amplitude * 1e3:.5g}\ncm_v = {cm:.5g}")
    plot(t, outp, outn, f0, wake, amplitude, cm, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
