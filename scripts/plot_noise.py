#!/usr/bin/env python3
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import png_file
from measure.noise import integrated_noise, passband
from measure.table import MeasureError, column, fail, read

SOURCE = ("schematic with the extracted OTA, typical; signoff sim signoff/biquad.toml noise --corner typ (.noise); "
          "scripts/plot_noise.py")


def noise_records(folder):
    """(frequency, output density in V/sqrt(Hz), frequency of the ac run, its complex response)."""
    noise_path, band_path = os.path.join(folder, "noise.dat"), os.path.join(folder, "passband.dat")
    spectrum, response = read(noise_path, min_rows=8), read(band_path, min_rows=8)
    return (column(spectrum, "frequency", noise_path, complex_needed=False),
            column(spectrum, "onoise_spectrum", noise_path, complex_needed=False),
            column(response, "frequency", band_path, complex_needed=False),
            column(response, "h", band_path, complex_needed=True))


def plot(freq, density, low, high, total, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=150)
    axes.loglog(freq / 1e6, density * 1e9, color="tab:blue", label="differential output noise density")
    axes.axvspan(low / 1e6, high / 1e6, color="tab:green", alpha=0.25,
                 label=f"-3 dB band {low / 1e6:.2f} to {high / 1e6:.2f} MHz: {total * 1e6:.1f} uV rms")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_xlim(freq[0] / 1e6, freq[-1] / 1e6)
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100], ["1", "2", "5", "10", "20", "50", "100"])
    axes.set_yticks([2, 5, 10, 20, 50, 100, 200, 500], ["2", "5", "10", "20", "50", "100", "200", "500"])
    axes.set_ylim(0.8 * np.min(density) * 1e9, 1.5 * np.max(density) * 1e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    axes.set_title("Output noise at fc 4, qc 4, integrated over the -3 dB band", fontsize=9)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png_file.save(figure, path, "scripts/plot_noise.py")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise density from a run of the noise bench.")
    parser.add_argument("run", help="the --out folder of `signoff sim signoff/biquad.toml noise --corner typ`")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = os.path.join(args.run, "spec", "noise", "typ")
    print(f"noise records from {folder}")
    try:
        freq, density, band_freq, response = noise_records(folder)
        low, high = passband(band_freq, response)
        total = integrated_noise(freq, density, low, high)
    except MeasureError as error:
        fail(str(error))
    peak = int(np.argmax(density))
    print(f"vn_uvrms = {total * 1e6:.5g}\nband_low_mhz = {low / 1e6:.5g}\nband_high_mhz = {high / 1e6:.5g}\n"
          f"peak_nv_rthz = {density[peak] * 1e9:.4g}\npeak_mhz = {freq[peak] / 1e6:.4g}")
    plot(freq, density, low, high, total, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
