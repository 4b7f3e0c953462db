import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import (frequency_argument, frequency_from, MeasureError, argument_parser, check_record, column, peak_between, read, run,
                           zero_crossings)

LEAST_CYCLES = 20          # cycles the record must hold after enable
FINAL_CYCLES = 10          # cycles at the record's end that set the final values


def tone_settling(t, vd, t_start, t_end, period, where, tolerance_db=1.0, final_cycles=FINAL_CYCLES):
    """(time in s at which the differential tone vd has settled, final peak amplitude in V) between t_start and
    t_end. The envelope is taken per half cycle between vd's own zero crossings, and the final amplitude is its
    mean over the last final_cycles periods. The tone has settled after the last half cycle whose peak lies outside
    the tolerance or whose length is not about half a period. where names t_start in the messages."""
    t_final = t_end - final_cycles * period
    segment = (t >= t_start) & (t <= t_end)
    crossings = zero_crossings(t[segment], vd[segment])
    if len(crossings) < 2:
        raise MeasureError(f"the differential output does not cross zero {where}")
    magnitude = np.abs(vd)
    halves = []                                   # (start, end, envelope)
    for start, end in zip(crossings[:-1], crossings[1:]):
        peak = peak_between(t, magnitude, start, end)
        halves.append((start, end, peak[1] if peak else 0.0))
    final = [envelope for start, end, envelope in halves if start >= t_final]
    if len(final) < 2 * final_cycles - 2:
        raise MeasureError(f"the last {final_cycles} cycles of the record {where} hold {len(final)} half cycles of "
                           f"the tone, not about {2 * final_cycles}")
    amplitude = float(np.mean(final))
    if amplitude <= 0:
        raise MeasureError(f"the final amplitude {where} is zero")

    settled = t_start
    if crossings[0] - t_start > 0.75 * period:
        settled = crossings[0]
    for start, end, envelope in halves:
        off_level = envelope <= 0 or abs(20 * np.log10(envelope / amplitude)) > tolerance_db
        off_shape = not (0.25 * period <= end - start <= 0.75 * period)
        if off_level or off_shape:
            settled = end
    return settled, amplitude


def wake_time(t, outp, outn, t_enable, f0, amp_tol_db=1.0, cm_tol_v=0.020):
    """(wake time in s, final peak differential amplitude in V, final common mode in V)."""
    t, outp, outn = check_record(t, outp, outn, least=4)
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasureError(f"f0 must be a positive frequency, not {f0}")
    if not (t[0] <= t_enable < t[-1]):
        raise MeasureError(f"t_enable = {t_enable:.4g} s lies outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    period = 1.0 / f0
    t_end = t[-1]
    if (t_end - t_enable) < LEAST_CYCLES * period * (1 - 1e-9):
        raise MeasureError(f"the record holds {(t_end - t_enable) / period:.1f} cycles after enable, "
                           f"at least {LEAST_CYCLES} needed")
    vd = outp - outn
    vc = (outp + outn) / 2
    t_final = t_end - FINAL_CYCLES * period

    amp_settled, amplitude = tone_settling(t, vd, t_enable, t_end, period, "after enable", amp_tol_db)

    # Common mode: one-cycle sliding average, from the running integral of vc.
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (vc[1:] + vc[:-1]) / 2)])
    cm_final = (integral[-1] - np.interp(t_final, t, integral)) / (t_end - t_final)
    ends = t[t >= t_enable + period]
    cm_average = (np.interp(ends, t, integral) - np.interp(ends - period, t, integral)) / period
    outside = np.abs(cm_average - cm_final) > cm_tol_v
    cm_settled = ends[outside][-1] if np.any(outside) else t_enable

    settled = max(amp_settled, cm_settled)
    if settled > t_final:
        which = "amplitude" if amp_settled >= cm_settled else "common mode"
        raise MeasureError(f"the output's {which} does not settle before the record's last {FINAL_CYCLES} cycles")
    return settled - t_enable, amplitude, float(cm_final)


def measure(argv):
    parser = argument_parser("Wake-up time of the output tone from enable.")
    parser.add_argument("file")
    parser.add_argument("--t-enable", type=float, required=True, help="enable time, s")
    frequency_argument(parser)
    args = parser.parse_args(argv)
    table = read(args.file, min_rows=4)
    t = column(table, "time", args.file, complex_needed=False)
    outp = column(table, "outp", args.file, complex_needed=False)
    outn = column(table, "outn", args.file, complex_needed=False)
    try:
        wake, amplitude, cm = wake_time(t, outp, outn, args.t_enable, frequency_from(args))
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    return [("t_wake_us", 1e6 * wake), ("amp_mv", 1e3 * amplitude), ("cm_v", cm)]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
