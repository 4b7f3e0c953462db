import os

import numpy as np
import pytest

from measure import kick
from measure.kick import env_ratio
from measure.table import MeasureError
from test_measure_common import assert_failed, case, figure_list, figures, run_command, run_folder, run_main

T_KICK = 30e-9


def ringing(amplitude, ratio, f_ring=12.3e6, cycles=36, seed=9):
    """(t, vd) of a ringing whose envelope over 20 cycles changes by `ratio`."""
    alpha = -np.log(ratio) * f_ring / 20
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.6, int(cycles * 40 * 1.1) + 100) / (30 * f_ring)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= T_KICK + cycles / f_ring]
    x = np.clip(t - T_KICK, 0, None)
    vd = np.where(t > T_KICK, amplitude * np.exp(-alpha * x) * np.sin(2 * np.pi * f_ring * x + 0.7), 0.0)
    return t, vd


def early_envelope(amplitude, ratio):
    """Mean envelope of cycles 5 to 10. With the phase 0.7 rad at the kick, cycle k runs from the
    rising crossing at k - 0.111 periods after the kick, and its highest peak (the positive one,
    the envelope falling) comes a quarter period later, at k + 0.139 periods."""
    per_cycle = ratio ** (1 / 20)
    peak_at = 0.25 - 0.7 / (2 * np.pi)
    return amplitude * np.mean([per_cycle ** (k + peak_at) for k in range(5, 11)])


def test_decaying_record():
    t, vd = ringing(6e-3, 0.42)
    ratio, early, f_ring = env_ratio(t, vd, T_KICK)
    assert ratio == pytest.approx(0.42, rel=0.02)
    assert early == pytest.approx(early_envelope(6e-3, 0.42), rel=0.03)
    assert f_ring == pytest.approx(12.3e6, rel=0.005)


def test_growing_record():
    t, vd = ringing(3e-3, 1.6)
    ratio, early, f_ring = env_ratio(t, vd, T_KICK)
    assert ratio > 1
    assert ratio == pytest.approx(1.6, rel=0.02)


def test_cycles_come_from_the_record_not_from_a_hint():
    t, vd = ringing(5e-3, 0.6, f_ring=9.0e6)
    ratio, _, f_ring = env_ratio(t, vd, T_KICK, f_hint=12.3e6)
    assert f_ring == pytest.approx(9.0e6, rel=0.005)
    assert ratio == pytest.approx(0.6, rel=0.02)


def test_a_hint_far_from_the_ringing_fails():
    t, vd = ringing(5e-3, 0.6, f_ring=9.0e6)
    with pytest.raises(MeasureError, match="not near"):
        env_ratio(t, vd, T_KICK, f_hint=30e6)


def test_too_large_a_kick_fails():
    t, vd = ringing(60e-3, 0.5)
    with pytest.raises(MeasureError, match="out of range"):
        env_ratio(t, vd, T_KICK)


def test_too_small_a_kick_fails():
    t, vd = ringing(0.5e-3, 0.5)
    with pytest.raises(MeasureError, match="out of range"):
        env_ratio(t, vd, T_KICK)


def test_fewer_than_30_cycles_fails():
    t, vd = ringing(5e-3, 0.5, cycles=29)
    with pytest.raises(MeasureError, match="at least 30"):
        env_ratio(t, vd, T_KICK)


def test_no_crossing_fails():
    t, vd = ringing(5e-3, 0.5)
    with pytest.raises(MeasureError, match="never crosses zero"):
        env_ratio(t, np.abs(vd) + 1e-3, T_KICK)


def test_ngspice_kicked_tank(tmp_path):
    folder = run_folder(tmp_path, {"kick_qc3.dat": case("rlc_kick_tran.dat")}, {"baseline_qc3.txt": "0\n"})
    code, out, err = run_command("kick.py", folder, "--t-kick", "20e-9", "--qcode", "3")
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["env_ratio", "env_early_mv", "f_ring_mhz"]
    assert values["env_ratio"] == pytest.approx(0.50012, rel=0.02)
    assert values["f_ring_mhz"] == pytest.approx(10.00583, rel=0.005)
    assert 2 <= values["env_early_mv"] <= 10


def test_command_fails_when_the_kick_is_outside_the_record(tmp_path, capsys):
    folder = run_folder(tmp_path, {"kick_qc3.dat": case("rlc_kick_tran.dat")}, {"baseline_qc3.txt": "0\n"})
    assert_failed(*run_main(kick.main, [folder, "--t-kick", "1", "--qcode", "3"], capsys))


def test_damped_tank_that_stops_crossing():
    t, vd = ringing(100e-3, 1e-4, cycles=36)
    early = early_envelope(100e-3, 1e-4)
    vd = np.where(np.abs(vd) < 1e-6, 0.0, vd)
    ratio, measured_early, _ = env_ratio(t, vd, T_KICK)
    assert measured_early == pytest.approx(early, rel=0.02)
    assert ratio < 1e-3


# RUN FOLDERS
# One record a Q code, each with its own ratio and offset, so that a record read for the wrong code shows.

RATIOS = [0.012, 0.31, 0.5, 0.06, 0.7, 0.21, 0.44, 0.83]


def write_record(path, t, vd, offset):
    rows = "\n".join(f" {a: .8e}  {b + offset: .8e}  {0.0: .8e} " for a, b in zip(t, vd))
    with open(path, "w") as handle:
        handle.write(" time            outp            outn           \n" + rows + "\n")


def kick_folder(path, codes):
    os.makedirs(path, exist_ok=True)
    for code in codes:
        t, vd = ringing(4e-3 / RATIOS[code] ** 0.4, RATIOS[code], seed=code)
        write_record(os.path.join(path, f"kick_qc{code}.dat"), t, vd, 0.001 * code - 0.003)
        with open(os.path.join(path, f"baseline_qc{code}.txt"), "w") as handle:
            handle.write(f"{0.001 * code - 0.003}\n")
    return str(path)


def test_every_q_code_in_order(tmp_path, capsys):
    folder = kick_folder(tmp_path, range(8))
    code, out, err = run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "all"], capsys)
    assert code == 0, err
    found = figure_list(out)
    assert [name for name, _ in found] == ["env_ratio", "env_early_mv", "f_ring_mhz"] * 8
    assert [value for name, value in found if name == "env_ratio"] == pytest.approx(RATIOS, rel=0.03)


def test_minus_one_is_every_code(tmp_path, capsys):
    folder = kick_folder(tmp_path, range(8))
    code, out, err = run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "-1.0"], capsys)
    assert code == 0, err
    assert len(figure_list(out)) == 24


@pytest.mark.parametrize("missing", ["kick_qc5.dat", "baseline_qc0.txt"])
def test_a_missing_record_fails(tmp_path, missing, capsys):
    folder = kick_folder(tmp_path, range(8))
    os.remove(os.path.join(folder, missing))
    code, out, err = run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "all"], capsys)
    assert_failed(code, out, err)
    assert "Q code(s) [" + missing[-5] + "]" in err


def test_a_given_code_reads_its_own_record(tmp_path, capsys):
    folder = kick_folder(tmp_path, [6])
    code, out, err = run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "6.0"], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["env_ratio"] == pytest.approx(RATIOS[6], rel=0.03)


def test_a_given_code_fails_without_its_record(tmp_path, capsys):
    folder = kick_folder(tmp_path, [1, 4, 7])
    assert_failed(*run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "6"], capsys))


def test_records_of_codes_not_given_fail(tmp_path, capsys):
    folder = kick_folder(tmp_path, range(8))
    code, out, err = run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", "7"], capsys)
    assert_failed(code, out, err)
    assert "not given" in err


@pytest.mark.parametrize("given", ["8", "7.5", "seven", "", "nan"])
def test_a_garbled_code_fails(tmp_path, given, capsys):
    folder = kick_folder(tmp_path, range(8))
    assert_failed(*run_main(kick.main, [folder, "--t-kick", str(T_KICK), "--qcode", given], capsys))


def test_baseline_is_removed(tmp_path, capsys):
    t, vd = ringing(5e-3, 0.5)
    write_record(tmp_path / "kick_qc2.dat", t, vd, 0.004)
    (tmp_path / "baseline_qc2.txt").write_text("0.004\n")
    code, out, err = run_main(kick.main, [str(tmp_path), "--t-kick", str(T_KICK), "--qcode", "2"], capsys)
    assert code == 0, err
    assert figures(out)["env_ratio"] == pytest.approx(0.5, rel=0.03)
    (tmp_path / "baseline_qc2.txt").write_text("0\n")
    code, out, err = run_main(kick.main, [str(tmp_path), "--t-kick", str(T_KICK), "--qcode", "2"], capsys)
    assert code != 0 or figures(out)["env_ratio"] != pytest.approx(0.5, rel=0.03)
