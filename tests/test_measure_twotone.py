import os

import numpy as np
import pytest

from measure import twotone
from measure.table import MeasureError
from measure.twotone import intermodulation
from test_measure_common import assert_failed, case, figures, run_folder, run_main

SPACING = 424300.0
F1, F2 = 40 * SPACING, 41 * SPACING


def ragged_times(start, stop, points_per_cycle, seed):
    """Time points from start to stop with steps of 0.3 to 1.7 times a mean step, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    mean = 1 / (points_per_cycle * F2)
    steps = rng.uniform(0.3, 1.7, int((stop - start) / mean * 1.2) + 10) * mean
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def tones(t, amplitude, below_dbc, above_dbc, offset=0.0):
    """Two equal tones with products at 2 f1 - f2 and 2 f2 - f1, and a third harmonic that must not count."""
    w = 2 * np.pi * SPACING
    return offset + amplitude * (np.sin(40 * w * t + 0.4) + np.sin(41 * w * t - 1.1)
                                 + 10 ** (below_dbc / 20) * np.sin(39 * w * t + 2.0)
                                 + 10 ** (above_dbc / 20) * np.sin(42 * w * t - 0.7)
                                 + 0.03 * np.sin(120 * w * t))


@pytest.mark.parametrize("below_dbc, above_dbc", [(-50.0, -56.0), (-56.0, -50.0), (-31.0, -33.0)])
def test_known_products_either_side(below_dbc, above_dbc):
    t = ragged_times(2.5e-6, 2.5e-6 + 1.3 / SPACING, 60, seed=1)   # 1.3 periods of the spacing
    im3, mean, tone1, tone2 = intermodulation(t, tones(t, 0.02, below_dbc, above_dbc, offset=0.01), F1, F2)
    assert im3 == pytest.approx(max(below_dbc, above_dbc), abs=0.05)
    assert mean == pytest.approx(0.02, rel=1e-3)
    assert tone1 == pytest.approx(0.02, rel=1e-3) and tone2 == pytest.approx(0.02, rel=1e-3)


def test_unequal_tones_give_the_mean():
    t = ragged_times(0, 1 / SPACING, 60, seed=2)
    w = 2 * np.pi * SPACING
    v = 0.03 * np.sin(40 * w * t) + 0.01 * np.sin(41 * w * t) + 2e-4 * np.sin(42 * w * t)
    im3, mean, tone1, tone2 = intermodulation(t, v, F1, F2)
    assert (tone1, tone2) == (pytest.approx(0.03, rel=1e-3), pytest.approx(0.01, rel=1e-3))
    assert mean == pytest.approx(0.02, rel=1e-3)
    assert im3 == pytest.approx(-40.0, abs=0.05)


def test_only_the_last_period_counts():
    """A distorted start, up to two cycles before the last whole period of the spacing, must not show."""
    t = ragged_times(0, 1.6 / SPACING, 60, seed=3)
    v = tones(t, 0.02, -50.0, -60.0)
    early = t < t[-1] - 1 / SPACING - 2 / F1
    v[early] = tones(t[early], 0.05, -20.0, -20.0)
    im3, mean, _, _ = intermodulation(t, v, F1, F2)
    assert im3 == pytest.approx(-50.0, abs=0.05)
    assert mean == pytest.approx(0.02, rel=1e-3)


def test_short_record_fails():
    t = ragged_times(0, 0.9 / SPACING, 60, seed=4)
    with pytest.raises(MeasureError, match="at least 1 needed"):
        intermodulation(t, tones(t, 0.02, -50.0, -50.0), F1, F2)


def test_tones_off_the_spacing_fail():
    t = ragged_times(0, 1.2 / SPACING, 60, seed=5)
    with pytest.raises(MeasureError, match="whole multiple"):
        intermodulation(t, tones(t, 0.02, -50.0, -50.0), F1 + 0.3 * SPACING, F2)


def test_wrong_tones_fail():
    """Tone frequencies that are not in the record: the strongest line is elsewhere."""
    t = ragged_times(0, 1.2 / SPACING, 60, seed=6)
    with pytest.raises(MeasureError, match="strongest line"):
        intermodulation(t, tones(t, 0.02, -50.0, -50.0), 30 * SPACING, 31 * SPACING)


# COMMAND

def record_text(t, v):
    """wrdata's layout: a header of names, then time, outp and outn."""
    lines = [" time  outp  outn"]
    lines += [f" {time:.15e}  {0.9 + value / 2:.15e}  {0.9 - value / 2:.15e}" for time, value in zip(t, v)]
    return "\n".join(lines) + "\n"


def good_folder(path, amplitudes_mv=(10, 30), products=((-50.0, -53.0), (-30.5, -31.0))):
    texts = {"tones.txt": f"{F1:.6e} {F2:.6e}\n"}
    for seed, (amplitude, (below, above)) in enumerate(zip(amplitudes_mv, products)):
        t = ragged_times(2.5e-6, 2.5e-6 + 1.01 / SPACING, 50, seed=10 + seed)
        texts[f"twotone_{amplitude}mv.dat"] = record_text(t, tones(t, amplitude / 1e3, below, above))
    return run_folder(path, texts=texts)


def test_command_on_a_run_folder(tmp_path, capsys):
    code, out, err = run_main(twotone.main, [good_folder(tmp_path), "--amplitudes-mv", "10", "30"], capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["im3_10mv_dbc", "tone_10mv_mv", "im3_30mv_dbc", "tone_30mv_mv"]
    assert values["im3_10mv_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert values["im3_30mv_dbc"] == pytest.approx(-30.5, abs=0.05)
    assert values["tone_10mv_mv"] == pytest.approx(10.0, rel=1e-3)
    assert values["tone_30mv_mv"] == pytest.approx(30.0, rel=1e-3)


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    folder = good_folder(tmp_path)
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10", "20", "30"], capsys))


def test_command_fails_on_a_record_not_asked_for(tmp_path, capsys):
    folder = good_folder(tmp_path)
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10"], capsys))


def test_command_fails_on_a_missing_tone_file(tmp_path, capsys):
    folder = good_folder(tmp_path)
    os.remove(os.path.join(folder, "tones.txt"))
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10", "30"], capsys))


@pytest.mark.parametrize("text", ["17.0e6\n", "17.0e6 seventeen\n", ""])
def test_command_fails_on_a_garbled_tone_file(tmp_path, capsys, text):
    folder = good_folder(tmp_path)
    run_folder(folder, texts={"tones.txt": text})
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10", "30"], capsys))


@pytest.mark.parametrize("bad", ["garbage.dat", "truncated.dat", "empty.dat", "nan.dat"])
def test_command_fails_on_a_garbled_record(tmp_path, capsys, bad):
    folder = good_folder(tmp_path)
    run_folder(folder, copies={"twotone_30mv.dat": case("bad", bad)})
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10", "30"], capsys))


def test_command_fails_when_the_amplitude_was_not_reached(tmp_path, capsys):
    """A record named for 30 mV that holds 20 mV tones: the deck's search did not converge."""
    folder = good_folder(tmp_path, products=((-50.0, -53.0), (-30.5, -31.0)))
    t = ragged_times(2.5e-6, 2.5e-6 + 1.01 / SPACING, 50, seed=20)
    run_folder(folder, texts={"twotone_30mv.dat": record_text(t, tones(t, 0.02, -36.0, -36.0))})
    assert_failed(*run_main(twotone.main, [folder, "--amplitudes-mv", "10", "30"], capsys))
