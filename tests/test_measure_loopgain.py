import os

import numpy as np
import pytest

from measure import loopgain
from measure.loopgain import margins, tian_loop_gain
from measure.table import MeasureError, read
from test_measure_common import assert_failed, case, figure_list, run_command, run_folder, run_main


def known_unilateral(freq):
    s = 2j * np.pi * freq
    z_load = 1 / (1 / 1e3 + s * 1.5e-12)
    return 1000 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 20e6))) * z_load / (2e3 + z_load)


def recorded(name):
    run_v, run_i = read(case(f"{name}_v.dat")), read(case(f"{name}_i.dat"))
    return run_v["frequency"], run_v["vx"], run_v["iv"], run_i["vx"], run_i["iv"]


def test_probe_gives_the_known_loop_gain_at_every_frequency():
    freq, vx1, iv1, vx2, iv2 = recorded("tian_unilateral")
    assert np.allclose(tian_loop_gain(vx1, iv1, vx2, iv2), known_unilateral(freq), rtol=1e-4, atol=0)


def test_naive_voltage_ratio_would_be_wrong():
    """The case can tell: -v(x)/v(y) under voltage injection is far off at the crossing."""
    freq, vx1, *_ = recorded("tian_unilateral")
    naive = -vx1 / (vx1 - 1)
    assert abs(margins(freq, naive)[2] - margins(freq, known_unilateral(freq))[2]) > 10


def test_reverse_transmission_matches_the_two_port_form():
    """T = (y12 + y21) / (y11 + y22) with the admittances measured separately."""
    freq, vx1, iv1, vx2, iv2 = recorded("tian_bilateral")
    y = read(case("tian_bilateral_y.dat"))
    expected = (y["y12"] + y["y21"]) / (y["y11"] + y["y22"])
    assert np.allclose(tian_loop_gain(vx1, iv1, vx2, iv2), expected, rtol=1e-5, atol=0)


def test_margins_of_the_known_loop():
    dense = np.logspace(3, 9, 600001)
    dc_db, ugf, pm = margins(dense, known_unilateral(dense))
    freq, vx1, iv1, vx2, iv2 = recorded("tian_unilateral")
    got_dc, got_ugf, got_pm = margins(freq, tian_loop_gain(vx1, iv1, vx2, iv2))
    assert got_dc == pytest.approx(20 * np.log10(1000 / 3), abs=0.01)
    assert ugf == pytest.approx(22.134e6, rel=1e-3)
    assert pm == pytest.approx(34.44, abs=0.05)
    assert got_ugf == pytest.approx(ugf, rel=0.02)
    assert got_pm == pytest.approx(pm, abs=1.0)


@pytest.mark.parametrize("pm_true", [45.0, 60.0, 75.0])
def test_two_pole_loop_with_known_margin(pm_true):
    """T = A0 / ((1 + s/p1)(1 + s/p2)) with p1 << ugf: pm = 180 - atan(ugf/p1) - atan(ugf/p2)."""
    ugf, p1 = 20e6, 1e3
    p2 = ugf / np.tan(np.radians(180 - pm_true - np.degrees(np.arctan(ugf / p1))))
    a0 = np.abs((1 + 1j * ugf / p1) * (1 + 1j * ugf / p2))
    freq = np.logspace(2, 10, 161)                      # 20 points a decade
    s = 2j * np.pi * freq
    dc_db, got_ugf, got_pm = margins(freq, a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))))
    assert got_ugf == pytest.approx(ugf, rel=0.02)
    assert got_pm == pytest.approx(pm_true, abs=1.0)


# RUN FOLDERS
# Each Q code holds the unilateral loop (34.44 deg) at one OTA and the bilateral one (26.16 deg) at the other,
# swapped from code to code, so that a record read for the wrong code or OTA shows.

PM_DEG = {"tian_unilateral": 34.44, "tian_bilateral": 26.16}


def loops(code):
    return ("tian_unilateral", "tian_bilateral") if code % 2 == 0 else ("tian_bilateral", "tian_unilateral")


def probe_folder(path, codes, replace=None):
    """A run folder of probe records; replace maps a record's name to another source file."""
    copies = {}
    for code in codes:
        for ota, name in zip((1, 2), loops(code)):
            for kind in "vi":
                copies[f"ota{ota}_{kind}_qc{code}.dat"] = case(f"{name}_{kind}.dat")
    copies.update(replace or {})
    return run_folder(path, copies)


def test_every_q_code_in_order(tmp_path, capsys):
    folder = probe_folder(tmp_path, range(8))
    code, out, err = run_main(loopgain.main, [folder, "--qcode", "all"], capsys)
    assert code == 0, err
    found = figure_list(out)
    assert [name for name, _ in found] == ["dc_gain_db", "ugf_mhz", "pm_deg"] * 16
    expected = [PM_DEG[name] for code in range(8) for name in loops(code)]
    assert [value for name, value in found if name == "pm_deg"] == pytest.approx(expected, abs=0.05)


def test_command_line_on_the_recorded_probe(tmp_path):
    folder = probe_folder(tmp_path, [4])
    code, out, err = run_command("loopgain.py", folder, "--qcode", "4.0")
    assert code == 0, err
    found = figure_list(out)
    assert [name for name, _ in found] == ["dc_gain_db", "ugf_mhz", "pm_deg"] * 2
    values = dict(found[:3])
    assert values["dc_gain_db"] == pytest.approx(50.457, abs=0.01)
    assert values["ugf_mhz"] == pytest.approx(22.134, rel=0.02)
    assert values["pm_deg"] == pytest.approx(34.44, abs=1.0)


@pytest.mark.parametrize("missing", ["ota1_v_qc3.dat", "ota2_i_qc7.dat"])
def test_a_missing_record_fails(tmp_path, missing, capsys):
    folder = probe_folder(tmp_path, range(8))
    os.remove(os.path.join(folder, missing))
    code, out, err = run_main(loopgain.main, [folder, "--qcode", "all"], capsys)
    assert_failed(code, out, err)
    assert "Q code(s) [" + missing[-5] + "]" in err


def test_a_given_code_fails_without_its_record(tmp_path, capsys):
    folder = probe_folder(tmp_path, [0, 7])
    assert_failed(*run_main(loopgain.main, [folder, "--qcode", "3"], capsys))


def test_records_of_codes_not_given_fail(tmp_path, capsys):
    folder = probe_folder(tmp_path, range(8))
    code, out, err = run_main(loopgain.main, [folder, "--qcode", "0"], capsys)
    assert_failed(code, out, err)
    assert "not given" in err


def test_runs_swapped_give_no_figure(tmp_path, capsys):
    """The two runs in the wrong order: T is then nowhere near a negative-feedback loop's."""
    folder = probe_folder(tmp_path, [2], {"ota1_v_qc2.dat": case("tian_unilateral_i.dat"),
                                          "ota1_i_qc2.dat": case("tian_unilateral_v.dat")})
    assert_failed(*run_main(loopgain.main, [folder, "--qcode", "2"], capsys))


@pytest.mark.parametrize("name, message", [("no_crossing", "never falls to 0 dB"),
                                           ("low_gain", "below 0 dB")])
def test_loops_without_a_crossing_fail(tmp_path, name, message, capsys):
    folder = probe_folder(tmp_path, [5], {"ota2_v_qc5.dat": case("loop", f"{name}_v.dat"),
                                          "ota2_i_qc5.dat": case("loop", f"{name}_i.dat")})
    code, out, err = run_main(loopgain.main, [folder, "--qcode", "5"], capsys)
    assert_failed(code, out, err)
    assert message in err


def test_runs_on_different_frequencies_fail(tmp_path, capsys):
    folder = probe_folder(tmp_path, [1], {"ota1_i_qc1.dat": case("tian_unilateral_i.dat")})
    code, out, err = run_main(loopgain.main, [folder, "--qcode", "1"], capsys)
    assert_failed(code, out, err)
    assert "same frequencies" in err


def test_margins_refuse_a_positive_feedback_loop():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(MeasureError, match="not near 0"):
        margins(freq, -100 / (1 + 2j * np.pi * freq / 1e4))
