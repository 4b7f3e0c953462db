import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import settle
from measure.f0q import resonance
from measure.table import MeasureError, argument_parser, check_record, column, number_from_file, read, run

LEAST_CYCLES = 10          # tone periods a segment must hold after its step
FINAL_CYCLES = 5           # tone periods at a segment's end that set its final values
CM_TOLERANCE = 0.020       # V, on the one-period average
TONE_TOLERANCE_DB = 1.0
BUILD_UP = 2.2             # time constants 2Q/w0 for a tank from rest to come within 1 dB
FIRST_CODE, STEP_CODE = 1, 7


def running_integral(t, v):
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])


def cm_settling(t, vc, t_step, t_end, period, tolerance=CM_TOLERANCE):
    """(worst excursion from the final value in V, settling time in s, final value in V) of the common mode vc
    after a step at t_step, within the segment that ends at t_end. The final value is vc's mean over the last
    FINAL_CYCLES periods; the settling time runs to the end of the last one-period average that lies outside
    the tolerance, and is zero when none does."""
    t_final = t_end - FINAL_CYCLES * period
    integral = running_integral(t, vc)
    final = (np.interp(t_end, t, integral) - np.interp(t_final, t, integral)) / (t_end - t_final)

    inside = (t >= t_step) & (t <= t_end)
    deviation = float(np.max(np.abs(vc[inside] - final)))

    ends = t[(t >= t_step + period) & (t <= t_end)]
    average = (np.interp(ends, t, integral) - np.interp(ends - period, t, integral)) / period
    outside = np.abs(average - final) > tolerance
    settled = ends[outside][-1] if np.any(outside) else t_step
    if settled > t_final:
        raise MeasureError(f"the common mode after the step at {1e6 * t_step:.4g} us does not settle before the "
                           f"last {FINAL_CYCLES} periods of its segment")
    return deviation, settled - t_step, float(final)


def tone_settling(t, vd, t_step, t_end, period, tolerance_db=TONE_TOLERANCE_DB):
    """(settling time in s, final peak amplitude in V) of the differential tone vd after a step at t_step, within
    the segment that ends at t_end, with the final amplitude taken over its last FINAL_CYCLES periods."""
    where = f"after the step at {1e6 * t_step:.4g} us"
    settled, amplitude = settle.tone_settling(t, vd, t_step, t_end, period, where, tolerance_db, FINAL_CYCLES)
    if settled > t_end - FINAL_CYCLES * period:
        raise MeasureError(f"the tone {where} does not settle before the last {FINAL_CYCLES} periods of its segment")
    return settled - t_step, amplitude


def step_figures(t, outp, outn, t_step, t_end, f_tone):
    """{cm_dev, cm_time, cm_final, tone_time, amplitude} of the step at t_step, whose segment ends at t_end."""
    period = 1.0 / f_tone
    cycles = (t_end - t_step) / period
    if cycles < LEAST_CYCLES * (1 - 1e-9):
        raise MeasureError(f"the segment after the step at {1e6 * t_step:.4g} us holds {cycles:.1f} periods of the "
                           f"tone, at least {LEAST_CYCLES} needed")
    deviation, cm_time, cm_final = cm_settling(t, (outp + outn) / 2, t_step, t_end, period)
    tone_time, amplitude = tone_settling(t, outp - outn, t_step, t_end, period)
    return {"cm_dev": deviation, "cm_time": cm_time, "cm_final": cm_final, "tone_time": tone_time,
            "amplitude": amplitude}


def code_steps(t, outp, outn, vbn, vcmref, t_up, t_down, f_tone):
    """({'up': figures, 'down': figures}, lowest vbn, lowest vcmref) of a record whose code steps up at t_up and
    back at t_down. The up step's segment ends at t_down, the down step's at the record's end."""
    t, outp, outn, vbn, vcmref = check_record(t, outp, outn, vbn, vcmref, least=4)
    if not (np.isfinite(f_tone) and f_tone > 0):
        raise MeasureError(f"the tone frequency must be positive, not {f_tone}")
    if not (t[0] <= t_up < t_down < t[-1]):
        raise MeasureError(f"the steps at {1e6 * t_up:.4g} and {1e6 * t_down:.4g} us do not lie in that order "
                           f"inside the record ({1e6 * t[0]:.4g} to {1e6 * t[-1]:.4g} us)")
    steps = {"up": step_figures(t, outp, outn, t_up, t_down, f_tone),
             "down": step_figures(t, outp, outn, t_down, t[-1], f_tone)}
    between = (t >= t_up) & (t <= t_down)
    return steps, float(np.min(vbn[between])), float(np.min(vcmref[between]))


def tank(path):
    """(f0 in Hz, Q) from an ac record of the differential output, complex `h` over `frequency`."""
    table = read(path, min_rows=3)
    freq = column(table, "frequency", path, complex_needed=False)
    h = column(table, "h", path, complex_needed=True)
    try:
        return resonance(freq, h)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def build_up_time(f0, q):
    """BUILD_UP time constants 2Q/w0, in s."""
    if not (q > 0):
        raise MeasureError(f"the tank's Q is {q:.4g}; a build-up time needs a positive Q")
    return BUILD_UP * 2 * q / (2 * np.pi * f0)


def measure(argv):
    parser = argument_parser("Output common mode and tone after frequency-code steps with the filter running.")
    parser.add_argument("directory", help="run folder holding codestep.dat, tone.txt, ac_fc1.dat and ac_fc7.dat")
    parser.add_argument("--t-up", type=float, required=True, help="time of the step from code 1 to 7, s")
    parser.add_argument("--t-down", type=float, required=True, help="time of the step back to code 1, s")
    args = parser.parse_args(argv)

    f_tone = number_from_file(os.path.join(args.directory, "tone.txt"))
    f0_first, q_first = tank(os.path.join(args.directory, f"ac_fc{FIRST_CODE}.dat"))
    f0_step, q_step = tank(os.path.join(args.directory, f"ac_fc{STEP_CODE}.dat"))

    path = os.path.join(args.directory, "codestep.dat")
    table = read(path, min_rows=4)
    signals = [column(table, name, path, complex_needed=False)
               for name in ("time", "outp", "outn", "xdut.xcore.vbn", "xdut.xcore.vcmref")]
    try:
        steps, vbn_min, vcmref_min = code_steps(*signals, args.t_up, args.t_down, f_tone)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    up, down = steps["up"], steps["down"]

    return [
        ("amp_mv", 1e3 * down["amplitude"]),
        (f"f0_code{FIRST_CODE}_mhz", 1e-6 * f0_first), (f"q_code{FIRST_CODE}", q_first),
        (f"f0_code{STEP_CODE}_mhz", 1e-6 * f0_step), (f"q_code{STEP_CODE}", q_step),
        ("vbn_min_v", vbn_min), ("vcmref_min_v", vcmref_min),
        ("cm_dev_up_mv", 1e3 * up["cm_dev"]), ("cm_time_up_us", 1e6 * up["cm_time"]),
        ("tone_time_up_us", 1e6 * up["tone_time"]), ("tone_tau_up_us", 1e6 * build_up_time(f0_step, q_step)),
        ("cm_dev_down_mv", 1e3 * down["cm_dev"]), ("cm_time_down_us", 1e6 * down["cm_time"]),
        ("tone_time_down_us", 1e6 * down["tone_time"]),
        ("tone_tau_down_us", 1e6 * build_up_time(f0_first, q_first)),
        # the row's figure, once for each step
        ("cm_time_us", 1e6 * up["cm_time"]), ("cm_time_us", 1e6 * down["cm_time"]),
    ]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
