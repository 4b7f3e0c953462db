import os
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import codestep
from measure.codestep import code_steps
from measure.table import MeasureError
from test_measure_common import assert_failed, case, figure_list, run_command, run_main

F = 4.0e6                              # tone
T = 1 / F
T_UP, T_DOWN, T_END = 2e-6, 5e-6, 9e-6
CM1, CM7 = 0.92, 0.915                 # settled common mode at codes 1 and 7
A1, A7 = 0.1, 0.002                    # settled tone amplitude at codes 1 and 7
TOL = 0.020
DB1_BELOW = 1 - 10 ** (-1 / 20)
DB1_ABOVE = 10 ** (1 / 20) - 1
F0_1, Q_1, F0_7, Q_7 = 4.0e6, 10.0, 28.0e6, 9.0
VBN, VCMREF = 0.654, 0.911
NAMES = ("time", "v(outp)", "v(outn)", "v(xdut.xcore.vbn)", "v(xdut.xcore.vcmref)")


def cm_step(a, tau):
    """a (1 + x/tau) exp(-x/tau): flat at a just after the step, so that ragged samples reach its extreme."""
    return lambda x: a * (1 + x / tau) * np.exp(-x / tau)


def cm_answer(tau, a):
    """End of the last one-period average of cm_step(a, tau) that lies more than TOL from zero."""
    def primitive(x):
        return -tau * np.exp(-x / tau) * (2 + x / tau)

    def average(x):
        return a * (primitive(x) - primitive(x - T)) / T

    return brentq(lambda x: abs(average(x)) - TOL, T, 50 * tau)


def falling_tone(half_cycles):
    """A1 decaying to A7, entering 1 dB of A7 after half_cycles half periods."""
    tau = half_cycles * T / 2 / np.log((A1 - A7) / (A7 * DB1_ABOVE))
    return lambda x: A7 + (A1 - A7) * np.exp(-x / tau)


def rising_tone(half_cycles):
    """A7 building to A1, entering 1 dB of A1 after half_cycles half periods."""
    tau = half_cycles * T / 2 / np.log((1 - A7 / A1) / DB1_BELOW)
    return lambda x: A1 * (1 - (1 - A7 / A1) * np.exp(-x / tau))


def record(cm_up, cm_down, tone_up, tone_down, t_end=T_END, seed=3):
    """(t, outp, outn, vbn, vcmref) on ragged steps: code 1 until T_UP, code 7 until T_DOWN, then code 1. vbn and
    vcmref dip to 0.35 and 0.58 V at the up step, and deeper (0.1 V) at 1 us, before it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.6, int(t_end / T * 45)) * T / 40
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.union1d(t[t <= t_end], [T_UP, T_DOWN])   # breakpoints at the steps, as ngspice puts them
    up = (t > T_UP) & (t <= T_DOWN)
    down = t > T_DOWN
    x_up, x_down = np.clip(t - T_UP, 0, None), np.clip(t - T_DOWN, 0, None)
    vc = np.where(down, CM1 + cm_down(x_down), np.where(up, CM7 + cm_up(x_up), CM1))
    amplitude = np.where(down, tone_down(x_down), np.where(up, tone_up(x_up), A1))
    vd = amplitude * np.sin(2 * np.pi * F * t)
    def dip(depth, start, tau):                   # lowest, depth below, at start + tau
        x = np.clip(t - start, 0, None) / tau
        return depth * x * np.exp(1 - x)

    vbn = VBN - dip(0.304, T_UP, 50e-9) - dip(0.554, 1e-6, 20e-9)
    vcmref = VCMREF - dip(0.331, T_UP + 10e-9, 80e-9) - dip(0.811, 1e-6, 20e-9)
    return t, vc + vd / 2, vc - vd / 2, vbn, vcmref


def wrdata(path, columns):
    """Write [(name, vector)] as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name, _ in columns)]
    for row in zip(*(vector for _, vector in columns)):
        lines.append("".join(f"{value: .10e} " for value in row))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def biquad(freq, f0, q):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def run_folder(path, signals, names=NAMES):
    os.makedirs(path, exist_ok=True)
    wrdata(os.path.join(path, "codestep.dat"), [(name, signal) for name, signal in zip(names, signals)])
    freq = np.logspace(np.log10(2e6), np.log10(60e6), 296)
    for code, f0, q in ((1, F0_1, Q_1), (7, F0_7, Q_7)):
        wrdata(os.path.join(path, f"ac_fc{code}.dat"),
               [("frequency", freq), ("h", biquad(freq, f0, q).real), ("h", biquad(freq, f0, q).imag)])
    with open(os.path.join(path, "tone.txt"), "w") as handle:
        handle.write(f"{F:.6E}\n")
    return str(path)


def measured(path, capsys):
    code, out, err = run_main(codestep.main, [path, "--t-up", repr(T_UP), "--t-down", repr(T_DOWN)], capsys)
    assert code == 0, err
    return figure_list(out)


# (cm up, cm down, tone up, tone down, answers): the worse step first, then last
WORSE_UP = (-0.8, 0.15e-6, 0.1, 0.12e-6, 10, 5)
WORSE_DOWN = (0.12, 0.12e-6, -0.6, 0.25e-6, 4, 9)


@pytest.mark.parametrize("a_up, tau_up, a_down, tau_down, halves_up, halves_down", [WORSE_UP, WORSE_DOWN])
def test_each_step_gets_its_own_figures(a_up, tau_up, a_down, tau_down, halves_up, halves_down):
    signals = record(cm_step(a_up, tau_up), cm_step(a_down, tau_down), falling_tone(halves_up),
                     rising_tone(halves_down))
    steps, vbn_min, vcmref_min = code_steps(*signals, T_UP, T_DOWN, F)
    for step, a, tau, halves in (("up", a_up, tau_up, halves_up), ("down", a_down, tau_down, halves_down)):
        assert steps[step]["cm_dev"] == pytest.approx(abs(a), rel=0.01), step
        assert steps[step]["cm_time"] == pytest.approx(cm_answer(tau, a), abs=T / 8), step
        assert steps[step]["tone_time"] == pytest.approx(halves * T / 2, abs=T / 8), step
    assert steps["up"]["cm_final"] == pytest.approx(CM7, abs=1e-4)
    assert steps["down"]["cm_final"] == pytest.approx(CM1, abs=1e-4)
    assert steps["up"]["amplitude"] == pytest.approx(A7, rel=0.01)
    assert steps["down"]["amplitude"] == pytest.approx(A1, rel=0.01)
    assert vbn_min == pytest.approx(VBN - 0.304, abs=1e-3)
    assert vcmref_min == pytest.approx(VCMREF - 0.331, abs=1e-3)


def test_common_mode_ripple_counts_only_through_its_average():
    """A 30 mV ripple at twice the tone, larger than the 20 mV window, rides on the up step's settling."""
    tau, a = 0.2e-6, -0.5
    settling = cm_step(a, tau)
    ripple = lambda x: settling(x) + 0.03 * np.sin(4 * np.pi * F * (x + T_UP))   # noqa: E731
    steps, _, _ = code_steps(*record(ripple, cm_step(0.01, 0.1e-6), falling_tone(6), rising_tone(6)),
                             T_UP, T_DOWN, F)
    assert steps["up"]["cm_time"] == pytest.approx(cm_answer(tau, a), abs=T / 8)


def test_a_common_mode_that_stays_inside_settles_at_once():
    steps, _, _ = code_steps(*record(cm_step(-0.6, 0.2e-6), cm_step(0.015, 0.1e-6), falling_tone(6),
                                     rising_tone(6)), T_UP, T_DOWN, F)
    assert steps["down"]["cm_time"] == 0.0
    assert steps["down"]["cm_dev"] == pytest.approx(0.015, rel=0.01)


def test_command_prints_every_figure_in_order(tmp_path, capsys):
    a_up, tau_up, a_down, tau_down, halves_up, halves_down = WORSE_UP
    signals = record(cm_step(a_up, tau_up), cm_step(a_down, tau_down), falling_tone(halves_up),
                     rising_tone(halves_down))
    found = measured(run_folder(tmp_path / "run", signals), capsys)
    names = [name for name, _ in found]
    assert names == ["amp_mv", "f0_code1_mhz", "q_code1", "f0_code7_mhz", "q_code7", "vbn_min_v", "vcmref_min_v",
                     "cm_dev_up_mv", "cm_time_up_us", "tone_time_up_us", "tone_tau_up_us",
                     "cm_dev_down_mv", "cm_time_down_us", "tone_time_down_us", "tone_tau_down_us",
                     "cm_time_us", "cm_time_us"]
    values = dict(found)
    assert values["amp_mv"] == pytest.approx(1e3 * A1, rel=0.01)
    assert values["f0_code1_mhz"] == pytest.approx(F0_1 / 1e6, rel=1e-4)
    assert values["q_code7"] == pytest.approx(Q_7, rel=1e-3)
    assert values["tone_tau_up_us"] == pytest.approx(1e6 * 2.2 * 2 * Q_7 / (2 * np.pi * F0_7), rel=1e-3)
    assert values["tone_tau_down_us"] == pytest.approx(1e6 * 2.2 * 2 * Q_1 / (2 * np.pi * F0_1), rel=1e-3)
    assert values["cm_dev_up_mv"] == pytest.approx(1e3 * abs(a_up), rel=0.01)
    assert values["cm_time_up_us"] == pytest.approx(1e6 * cm_answer(tau_up, a_up), abs=1e6 * T / 8)
    assert values["tone_time_down_us"] == pytest.approx(1e6 * halves_down * T / 2, abs=1e6 * T / 8)
    assert [value for name, value in found if name == "cm_time_us"] == [values["cm_time_up_us"],
                                                                        values["cm_time_down_us"]]


def test_command_runs_as_a_script(tmp_path):
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    code, out, err = run_command("codestep.py", run_folder(tmp_path / "run", signals), "--t-up", "2e-6",
                                 "--t-down", "5e-6")
    assert code == 0, err
    assert len(figure_list(out)) == 17


def test_a_record_too_short_for_the_last_segment_fails():
    """The down step's segment holds 9 periods, one short of the 10 needed."""
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6),
                     t_end=T_DOWN + 9 * T)
    with pytest.raises(MeasureError, match="at least 10"):
        code_steps(*signals, T_UP, T_DOWN, F)


def test_a_first_segment_too_short_fails():
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    with pytest.raises(MeasureError, match="at least 10"):
        code_steps(*signals, T_UP, T_UP + 8 * T, F)


def test_settling_inside_the_final_window_fails():
    """The tone is still building 9 periods after the step back: its 5-period window at the end cannot hold."""
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(36),
                     t_end=T_DOWN + 12 * T)
    with pytest.raises(MeasureError, match="tone .* does not settle"):
        code_steps(*signals, T_UP, T_DOWN, F)


def test_a_common_mode_that_never_settles_fails():
    drifting = lambda x: -0.2 + 0.05 * x / 1e-6                                   # noqa: E731
    signals = record(drifting, cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    with pytest.raises(MeasureError, match="common mode .* does not settle"):
        code_steps(*signals, T_UP, T_DOWN, F)


def test_steps_outside_the_record_fail():
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    with pytest.raises(MeasureError, match="inside the record"):
        code_steps(*signals, T_UP, 12e-6, F)
    with pytest.raises(MeasureError, match="inside the record"):
        code_steps(*signals, T_DOWN, T_UP, F)


def test_a_missing_column_fails(tmp_path, capsys):
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    path = run_folder(tmp_path / "run", signals[:4], NAMES[:4])
    code, out, err = run_main(codestep.main, [path, "--t-up", "2e-6", "--t-down", "5e-6"], capsys)
    assert_failed(code, out, err)
    assert "xdut.xcore.vcmref" in err


def test_a_garbled_record_fails(tmp_path, capsys):
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    path = run_folder(tmp_path / "run", signals)
    shutil.copyfile(case("bad", "garbage.dat"), os.path.join(path, "codestep.dat"))
    assert_failed(*run_main(codestep.main, [path, "--t-up", "2e-6", "--t-down", "5e-6"], capsys))
    shutil.copyfile(case("bad", "truncated.dat"), os.path.join(path, "codestep.dat"))
    assert_failed(*run_main(codestep.main, [path, "--t-up", "2e-6", "--t-down", "5e-6"], capsys))


@pytest.mark.parametrize("name", ["codestep.dat", "tone.txt", "ac_fc1.dat", "ac_fc7.dat"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    signals = record(cm_step(-0.3, 0.1e-6), cm_step(0.03, 0.1e-6), falling_tone(6), rising_tone(6))
    path = run_folder(tmp_path / "run", signals)
    os.remove(os.path.join(path, name))
    code, out, err = run_main(codestep.main, [path, "--t-up", "2e-6", "--t-down", "5e-6"], capsys)
    assert_failed(code, out, err)
    assert name in err
