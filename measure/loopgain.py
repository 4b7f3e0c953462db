import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import MeasureError, argument_parser, code_records, column, q_codes, read, run

LOW_PHASE_LIMIT_DEG = 90.0     # T at the lowest frequency must lie within this of positive real
OTAS = (1, 2)


# Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.
# The probe is Vprobe from x (driver) to y (loads) and a current source into x.
# With the rest of the circuit as a two-port seen from x and y, T = K / (1 - K) = (y12 + y21) / (y11 + y22).
def tian_loop_gain(vx1, iv1, vx2, iv2):
    """T from run 1 (voltage injection: vx1, iv1) and run 2 (current injection: vx2, iv2)."""
    k = 2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2
    return k / (1 - k)


def margins(freq, loop_gain):
    """(dc gain in dB, unity-gain frequency in Hz, phase margin in degrees) of T over freq."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or loop_gain.shape != freq.shape or len(freq) < 2:
        raise MeasureError("the loop gain needs at least 2 frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("the loop gain holds values that are not finite")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise MeasureError("the frequencies must be positive and rising")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))      # starts in (-180, 180]
    if magnitude_db[0] < 0:
        raise MeasureError(f"T is below 0 dB ({magnitude_db[0]:.3g} dB) at the lowest frequency "
                           f"{freq[0]:.4g} Hz")
    if abs(phase_deg[0]) > LOW_PHASE_LIMIT_DEG:
        raise MeasureError(f"T's phase at the lowest frequency is {phase_deg[0]:.1f} deg, not near 0: not a "
                           "negative-feedback loop, a reversed probe, or a sweep that starts too high")
    below = np.nonzero(magnitude_db < 0)[0]
    if len(below) == 0:
        raise MeasureError(f"T never falls to 0 dB up to {freq[-1]:.4g} Hz")
    i = below[0]                     # T crosses 0 dB between samples i-1 and i
    share = magnitude_db[i - 1] / (magnitude_db[i - 1] - magnitude_db[i])
    log_ugf = np.log(freq[i - 1]) + share * (np.log(freq[i]) - np.log(freq[i - 1]))
    phase_at_ugf = phase_deg[i - 1] + share * (phase_deg[i] - phase_deg[i - 1])
    return float(magnitude_db[0]), float(np.exp(log_ugf)), float(180 + phase_at_ugf)


def probe_run(path):
    table = read(path, min_rows=2)
    return (column(table, "frequency", path), column(table, "vx", path, complex_needed=True),
            column(table, "iv", path, complex_needed=True))


def pair_figures(path_v, path_i):
    """dc gain, unity-gain frequency and phase margin from one loop's two probe runs."""
    freq, vx1, iv1 = probe_run(path_v)
    freq2, vx2, iv2 = probe_run(path_i)
    if len(freq) != len(freq2) or not np.allclose(freq, freq2, rtol=1e-6, atol=0):
        raise MeasureError(f"{path_v} and {path_i} are not on the same frequencies")
    try:
        dc_db, ugf, pm = margins(freq, tian_loop_gain(vx1, iv1, vx2, iv2))
    except MeasureError as error:
        raise MeasureError(f"{path_v}, {path_i}: {error}") from None
    return [("dc_gain_db", dc_db), ("ugf_mhz", ugf / 1e6), ("pm_deg", pm)]


def measure(argv):
    parser = argument_parser("Loop gain, unity-gain frequency and phase margin of both OTAs' CM loops by Tian's "
                             "method, for each Q code of a run.")
    parser.add_argument("directory", help="run folder holding otaN_v_qcM.dat and otaN_i_qcM.dat")
    parser.add_argument("--qcode", required=True, help="the run's Q code, or 'all' for every code")
    args = parser.parse_args(argv)
    codes = q_codes(args.qcode)
    runs = {(ota, kind): code_records(args.directory, f"ota{ota}_{kind}", codes) for ota in OTAS for kind in "vi"}
    figures = []
    for code in codes:
        for ota in OTAS:
            figures += pair_figures(runs[ota, "v"][code], runs[ota, "i"][code])
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
