import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import MeasureError, argument_parser, check_record, column, read, run

POINTS_PER_CYCLE = 64        # of the highest product, on the uniform grid that the spectrum is taken from
AMPLITUDE_TOLERANCE = 0.01   # largest miss of the mean tone from the amplitude that the record is named for
RECORD_NAME = re.compile(r"^twotone_([0-9]+)mv\.dat$")


def intermodulation(t, v, f1, f2):
    """(IM3 in dBc, mean tone amplitude, lower tone, upper tone) of v(t) for two tones at f1 < f2, each a whole
    multiple of the spacing f2 - f1. IM3 is the larger of the products at 2 f1 - f2 and 2 f2 - f1 over the mean of
    the two tones, from the last whole periods of the spacing in the record."""
    t, v = check_record(t, v, least=4)
    if not (np.isfinite(f1) and np.isfinite(f2) and 0 < f1 < f2):
        raise MeasureError(f"the tones must be two positive frequencies, the lower first, not {f1:g} and {f2:g} Hz")
    spacing = f2 - f1
    low = int(round(f1 / spacing))
    if low < 3 or abs(f1 / spacing - low) > 1e-3:
        raise MeasureError(f"the lower tone ({f1 / 1e6:.6g} MHz) is not a whole multiple (3 or more) of the "
                           f"spacing ({spacing / 1e3:.6g} kHz)")
    period = 1 / spacing
    periods = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"the record holds {(t[-1] - t[0]) / period:.2f} periods of the spacing, at least 1 "
                           "needed")
    t_start = t[-1] - periods * period

    # The spline is built from the samples of the window and a little before it.
    near = t >= t_start - period / low
    spline = CubicSpline(t[near], v[near])
    count = periods * (low + 2) * POINTS_PER_CYCLE
    uniform = t_start + np.arange(count) * (periods * period / count)
    amplitude = 2 * np.abs(np.fft.rfft(spline(uniform)) / count)

    below, tone1, tone2, above = (amplitude[periods * k] for k in (low - 1, low, low + 1, low + 2))
    strongest = 1 + int(np.argmax(amplitude[1:]))
    if strongest not in (periods * low, periods * (low + 1)):
        raise MeasureError(f"the strongest line is at {strongest / (periods * period) / 1e6:.6g} MHz, not at a "
                           f"tone ({f1 / 1e6:.6g} or {f2 / 1e6:.6g} MHz)")
    if below <= 0 or above <= 0:
        raise MeasureError("a product is exactly zero; its level in dBc cannot be given")
    mean = (tone1 + tone2) / 2
    return float(20 * np.log10(max(below, above) / mean)), float(mean), float(tone1), float(tone2)


def read_tones(path):
    """(f1, f2) in Hz from the deck's tones.txt: two numbers on one line."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path} holds something that is not a number") from None
    if len(values) != 2:
        raise MeasureError(f"{path} holds {len(values)} numbers, two tone frequencies expected")
    return values[0], values[1]


def records(directory, amplitudes_mv):
    """{amplitude in mV: path} of the run's records; each amplitude asked for must be there, and no other."""
    if not os.path.isdir(directory):
        raise MeasureError(f"no directory {directory}")
    present = {}
    for name in os.listdir(directory):
        match = RECORD_NAME.match(name)
        if match:
            present[int(match.group(1))] = os.path.join(directory, name)
    missing = [amplitude for amplitude in amplitudes_mv if amplitude not in present]
    if missing:
        raise MeasureError(f"{directory} holds no twotone record for {missing} mV")
    extra = sorted(set(present) - set(amplitudes_mv))
    if extra:
        raise MeasureError(f"{directory} holds twotone records for {extra} mV, which were not asked for")
    return {amplitude: present[amplitude] for amplitude in amplitudes_mv}


def measure(argv):
    parser = argument_parser("Two-tone IM3 of the differential output at each amplitude of a run.")
    parser.add_argument("directory")
    parser.add_argument("--amplitudes-mv", type=int, nargs="+", required=True,
                        help="output amplitudes a tone that the run was asked for, mV")
    args = parser.parse_args(argv)
    f1, f2 = read_tones(os.path.join(args.directory, "tones.txt"))
    figures = []
    for amplitude_mv, path in records(args.directory, args.amplitudes_mv).items():
        table = read(path, min_rows=4)
        t = column(table, "time", path, complex_needed=False)
        v = column(table, "outp", path, False) - column(table, "outn", path, False)
        try:
            im3, mean, _, _ = intermodulation(t, v, f1, f2)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if abs(1e3 * mean / amplitude_mv - 1) > AMPLITUDE_TOLERANCE:
            raise MeasureError(f"{path}: the tones reached {1e3 * mean:.3f} mV, not within "
                               f"{100 * AMPLITUDE_TOLERANCE:g}% of {amplitude_mv} mV")
        figures += [(f"im3_{amplitude_mv}mv_dbc", im3), (f"tone_{amplitude_mv}mv_mv", 1e3 * mean)]
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
