import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import (MeasureError, argument_parser, check_record, code_records, column, number_from_file,
                           peak_between, q_codes, read, run, zero_crossings)

EARLY_CYCLES = (5, 10)
LATE_CYCLES = (25, 30)
EARLY_RANGE_V = (2e-3, 10e-3)


def env_ratio(t, vd, t_kick, f_hint=None):
    """(late / early envelope, early envelope in V, ringing frequency in Hz) of vd after t_kick.

    f_hint (Hz), when given, is only a check: the ringing must be within a factor 2 of it.
    """
    t, vd = check_record(t, vd, least=4)
    if not (t[0] <= t_kick < t[-1]):
        raise MeasureError(f"t_kick = {t_kick:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    after = t > t_kick
    rising = zero_crossings(t[after], vd[after], direction=+1)
    if len(rising) == 0:
        raise MeasureError("the differential output never crosses zero after the kick")
    cycles = len(rising) - 1
    if cycles < EARLY_CYCLES[1] + 1:
        raise MeasureError(f"{cycles} whole cycles follow the kick, at least {EARLY_CYCLES[1] + 1} needed")
    if cycles < LATE_CYCLES[1]:
        # A well damped tank falls below the simulator's tolerance and stops crossing zero, so its
        # late windows continue at the period of cycles 1 to 10, as long as the record lasts.
        period = (rising[EARLY_CYCLES[1]] - rising[0]) / EARLY_CYCLES[1]
        more = rising[-1] + period * np.arange(1, LATE_CYCLES[1] - cycles + 1)
        if more[-1] > t[-1]:
            raise MeasureError(f"{cycles} whole cycles follow the kick, at least {LATE_CYCLES[1]} needed, "
                                   "and the record ends before the late window")
        rising = np.concatenate([rising, more])

    magnitude = np.abs(vd)

    def envelope(k):                              # cycle k = rising[k-1] to rising[k]
        peak = peak_between(t, magnitude, rising[k - 1], rising[k])
        if peak is None:
            raise MeasureError(f"cycle {k} after the kick holds no time point")
        return peak[1]

    early = np.mean([envelope(k) for k in range(EARLY_CYCLES[0], EARLY_CYCLES[1] + 1)])
    late = np.mean([envelope(k) for k in range(LATE_CYCLES[0], LATE_CYCLES[1] + 1)])
    f_ring = LATE_CYCLES[1] / (rising[LATE_CYCLES[1]] - rising[0])
    if f_hint is not None and not (0.5 * f_hint <= f_ring <= 2 * f_hint):
        raise MeasureError(f"the ringing is at {f_ring / 1e6:.4g} MHz, not near the {f_hint / 1e6:.4g} MHz expected")
    if not (EARLY_RANGE_V[0] <= early <= EARLY_RANGE_V[1]):
        raise MeasureError(f"the kick is out of range: envelope {1e3 * early:.3g} mV in cycles "
                           f"{EARLY_CYCLES[0]} to {EARLY_CYCLES[1]}, {1e3 * EARLY_RANGE_V[0]:g} to "
                           f"{1e3 * EARLY_RANGE_V[1]:g} mV needed")
    return late / early, early, f_ring


def record_figures(path, baseline_path, t_kick, f_hint=None):
    """Figures of one kick record, less the settled differential output that baseline_path holds."""
    table = read(path, min_rows=4)
    t = column(table, "time", path, complex_needed=False)
    vd = column(table, "outp", path, False) - column(table, "outn", path, False) - number_from_file(baseline_path)
    try:
        ratio, early, f_ring = env_ratio(t, vd, t_kick, f_hint)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [("env_ratio", ratio), ("env_early_mv", 1e3 * early), ("f_ring_mhz", f_ring / 1e6)]


def measure(argv):
    parser = argument_parser("Envelope ratio of a kicked tank's ringing, for each Q code of a run.")
    parser.add_argument("directory", help="run folder holding kick_qcN.dat and baseline_qcN.txt")
    parser.add_argument("--t-kick", type=float, required=True, help="kick time, s")
    parser.add_argument("--qcode", required=True, help="the run's Q code, or 'all' for every code")
    parser.add_argument("--f-hint", type=float, default=None, help="expected ringing frequency, Hz (a check)")
    args = parser.parse_args(argv)
    codes = q_codes(args.qcode)
    kicks = code_records(args.directory, "kick", codes)
    baselines = code_records(args.directory, "baseline", codes, suffix=".txt")
    figures = []
    for code in codes:
        figures += record_figures(kicks[code], baselines[code], args.t_kick, args.f_hint)
    return figures


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
