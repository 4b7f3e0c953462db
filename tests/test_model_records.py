import importlib.util
import os
import shutil

import numpy as np
import pytest
from scipy.linalg import expm

from measure.table import MeasureError
from model import bench, bursts, decks, records
from model.blocks import load_blocks
from model.large_signal import NodeModel
from model.tank import tank_of
from model.wake import burst_of, burst_wake_times, read_activity, read_start
from test_measure_common import assert_failed, figures, run_main
from test_model_common import NOISE, results, write

SCRIPT = os.path.join(decks.ROOT, "scripts", "plot_records.py")
specification = importlib.util.spec_from_file_location("plot_records", SCRIPT)
plot_records = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_records)

# A records run as `signoff sim ... model --at records=1` leaves it: the synthetic block results of
# test_model_common, plus the records' DC curves. Those have a linear OTA and negr and a cubic gm_in whose
# coefficient differs at each code, so that each code's IM3 has its own answer.
CUBIC = {1: -2.0, 4: -4.0, 7: -8.0}
G_IN = 16e-6


def record_curves(directory):
    sweep = np.arange(-50, 51) * 0.01
    negr_v = decks.RECORD_NEGR_GAIN * sweep
    cells = decks.negr_cells()
    for fcode, cubic in CUBIC.items():
        columns = [("v-sweep", sweep), ("ota_v", sweep), ("ota_i", 50e-6 * fcode * sweep), ("gin_v", sweep),
                   ("gin_i", G_IN * (sweep + cubic * sweep ** 3)), ("negr_v", negr_v)]
        columns += [(f"i_on{index}", 1e-7 * (index + 1) * negr_v) for index in range(len(cells))]
        write(os.path.join(directory, f"dc_records_fc{fcode}.dat"), columns)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("records"))
    directory = os.path.join(folder, "spec", "model", "typ_records_1.0")
    results(directory)
    record_curves(directory)
    return folder


@pytest.fixture(scope="module")
def folder(run):
    return records.model_folder(run)


@pytest.fixture(scope="module")
def burst(folder):
    cells = decks.negr_cells()
    blocks = load_blocks(folder, cells)
    tank = tank_of(blocks, decks.DETAIL_CODE, decks.DETAIL_Q_CODE)
    f0, _ = tank.resonance()
    return burst_of(blocks, tank, read_start(folder), read_activity(folder, cells), f0), f0


# BURSTS

def test_batch_ends_on_the_tone_phasor(burst):
    """Past the synthetic start every block is fully on, so the end of the record is the linear steady state, less
    what is left of the start's transient (about 2e-5 of the tone)."""
    model, f0 = burst[0], burst[1]
    batch = bursts.BurstBatch(model, f0)
    phases = np.array([0.0, 1.1, -2.5])
    v2 = batch.differential(0.01, phases)
    t = batch.grid[-40:]
    _, phasor = model.model.phasors(f0, 0.01)
    for row, phase in zip(v2, phases):
        expected = np.imag(phasor * np.exp(1j * (2 * np.pi * f0 * t + phase)))
        assert np.max(np.abs(row[-40:] - expected)) < 1e-4 * abs(phasor)


def test_batch_follows_the_adaptive_solver(burst):
    model, f0 = burst
    t, outp, outn = model.record(f0, 0.01, 0.7, seed=123)
    v2 = bursts.BurstBatch(model, f0).differential(0.01, [0.7], [123])[0]
    assert np.max(np.abs(outp - outn - v2)) < 2e-3 * np.max(np.abs(v2))
    assert list(bursts.wake_spread(model, f0, 0.01, 2, 5)) == pytest.approx(
        list(burst_wake_times(model, f0, 0.01, 2, 5)), abs=1e-9)


def test_batch_noise_has_the_blocks_density(burst):
    """With no tone, v2 settles to the variance that the blocks' current noise gives through the node equations:
    the integral of |Z21|^2 S1 + |Z22|^2 S2."""
    model, f0 = burst
    m = model.model
    freq = np.logspace(4, 10, 60001)
    s = 2j * np.pi * freq
    y1, y2 = s * m.c1 + m.g1, s * m.c2 + m.g2
    determinant = y1 * y2 + m.ga * m.gb
    density = (np.abs(m.gb / determinant) ** 2 * (NOISE["ota"] + NOISE["negr"])
               + np.abs(y1 / determinant) ** 2 * (NOISE["ota"] + NOISE["negr"] + NOISE["gin"]))
    expected = np.trapezoid(density, freq)
    batch = bursts.BurstBatch(model, f0)
    count = 200
    v2 = batch.differential(0.0, np.zeros(count), np.arange(count) + 1000)
    late = v2[:, batch.grid > 2e-6]
    assert np.mean(late ** 2) == pytest.approx(expected, rel=0.15)


def test_bursts_repeat_with_their_seed(folder):
    first = records.burst_record(folder, 3, seed=7)
    assert list(first) == list(records.burst_record(folder, 3, seed=7))
    assert list(first) != list(records.burst_record(folder, 3, seed=8))
    assert max(first) - min(first) < 0.1 * max(first)


def test_no_bursts_fails(burst):
    with pytest.raises(MeasureError, match="bursts"):
        bursts.wake_spread(burst[0], burst[1], 0.01, 0, 1)


def test_noise_seeds_must_match_the_bursts(burst):
    with pytest.raises(MeasureError, match="seeds"):
        bursts.BurstBatch(burst[0], burst[1]).differential(0.01, [0.0, 1.0], [3])


# TWO TONES

def test_im3_of_each_code_has_its_own_answer(folder):
    """A cubic gm_in ahead of a linear tank: each product reaches v2 at its own frequency, and the coefficient
    of each code's curve sets its level."""
    found, failures = records.im3_against_amplitude(folder, [0.005])
    assert failures == [] and sorted(found) == [1, 4, 7]
    blocks = load_blocks(folder, decks.negr_cells())
    for fcode, (f0, q, [(amplitude, level)]) in found.items():
        model, centre, _ = records.large_model(blocks, folder, decks.negr_cells(), fcode)
        linear = NodeModel(model.c1, model.g1, model.c2, model.g2, model.ga, model.gb, model.gin)
        spacing = records.SPACING_SHARE * centre
        f1, f2 = centre - spacing / 2, centre + spacing / 2
        gain = lambda f: abs(linear.phasors(f, 1.0)[1])
        amplitude_in = amplitude / ((gain(f1) + gain(f2)) / 2)
        product = 0.75 * abs(CUBIC[fcode]) * amplitude_in ** 3 * max(gain(2 * f1 - f2), gain(2 * f2 - f1))
        assert level == pytest.approx(20 * np.log10(product / amplitude), abs=0.05)
        assert f0 == centre


def test_im3_grows_as_the_square_of_the_amplitude(folder):
    found, _ = records.im3_against_amplitude(folder, [0.005, 0.01], fcodes=[4])
    (_, low), (_, high) = found[4][2]
    assert high - low == pytest.approx(20 * np.log10(4), abs=0.2)


def test_missing_record_curve_fails_its_code_only(tmp_path):
    directory = os.path.join(str(tmp_path), "spec", "model", "slow_records_1.0")
    results(directory)
    record_curves(directory)
    os.remove(os.path.join(directory, "dc_records_fc7.dat"))
    found, failures = records.im3_against_amplitude(directory, [0.005])
    assert sorted(found) == [1, 4]
    assert len(failures) == 1 and "fc 7" in failures[0] and "dc_records_fc7.dat" in failures[0]


# HD3

def test_hd3_with_either_curves(folder):
    levels, failures = records.hd3_records(folder)
    assert failures == [] and levels["hd3_amp_mv"] == pytest.approx(100, rel=2e-3)
    # The synthetic bench curves are cubic in every block, the records' in gm_in alone.
    assert levels["hd3_dbc"] != pytest.approx(levels["hd3_records_dbc"], abs=1)


def test_hd3_keeps_the_bench_curves_when_the_records_fail(tmp_path):
    directory = str(tmp_path)
    results(directory)
    levels, failures = records.hd3_records(directory)
    assert sorted(levels) == ["hd3_amp_mv", "hd3_dbc"]
    assert len(failures) == 1 and "records' curves" in failures[0] and "dc_records_fc4.dat" in failures[0]


# WAKE SPREAD

def test_wake_limit_is_the_locked_row():
    assert records.wake_limit() == 1.5


@pytest.mark.parametrize("text", ["[[spec]]\nname = \"wake\"\nmin = 1\n", "[[spec\nname = 1", ""])
def test_limits_without_a_wake_maximum_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        records.wake_limit(str(path))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.wake_limit(str(tmp_path / "none.toml"))


@pytest.mark.parametrize("times", [[1.0, 2.0, 1.2, 1.6], [1.6, 1.2, 2.0, 1.0]])
def test_spread_in_either_order(times):
    values = dict(records.spread_figures(times, 1.5))
    assert values["bursts"] == 4
    assert values["wake_mean_us"] == pytest.approx(1.45)
    assert values["wake_sigma_us"] == pytest.approx(np.std([1.0, 2.0, 1.2, 1.6]))
    assert values["wake_min_us"] == 1.0 and values["wake_max_us"] == 2.0
    assert values["wake_over_limit_pct"] == pytest.approx(50.0)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasureError):
        records.spread_figures([], 1.5)


# COMMAND

def test_command_prints_every_record(run, tmp_path, capsys):
    times = tmp_path / "times.txt"
    code, out, err = run_main(records.main, ["corner", run, "--bursts", "4", "--im3-mv", "5",
                                             "--times", str(times)], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["bursts"] == 4 and values["wake_limit_us"] == 1.5
    assert {"im3_fc1_5mv_dbc", "im3_fc4_5mv_dbc", "im3_fc7_5mv_dbc", "hd3_dbc", "hd3_records_dbc"} <= set(values)
    assert len(records.read_times(str(times))) == 4


def test_command_keeps_going_past_a_failed_record(tmp_path, capsys):
    directory = os.path.join(str(tmp_path), "spec", "model", "fast_records_1.0")
    results(directory)
    record_curves(directory)
    with open(os.path.join(directory, "dc_records_fc1.dat"), "w") as handle:
        handle.write("garbled\n")
    code, out, err = run_main(records.main, ["corner", str(tmp_path), "--bursts", "2", "--im3-mv", "5"], capsys)
    assert code not in (0, None)
    values = figures(out)
    assert "im3_fc4_5mv_dbc" in values and "im3_fc1_5mv_dbc" not in values and values["bursts"] == 2
    assert err.startswith("error: IM3 at fc 1")


def test_command_on_an_empty_folder_fails(tmp_path, capsys):
    assert_failed(*run_main(records.main, ["corner", str(tmp_path), "--bursts", "2"], capsys))


def test_two_model_folders_fail(run, tmp_path):
    shutil.copytree(run, tmp_path / "run")
    os.makedirs(tmp_path / "run" / "spec" / "model" / "typ")
    with pytest.raises(MeasureError, match="2 model result folders"):
        records.model_folder(str(tmp_path / "run"))


# TABLE AND PLOTS

WAKE_TIMES = {"typ": [0.80, 0.82, 0.84], "slow": [1.40, 1.60, 1.45]}


def corner_folder(base, corner, statuses=None):
    """A corner's folder as make records leaves it, with figures of known value."""
    folder = os.path.join(base, corner)
    os.makedirs(folder)
    times = WAKE_TIMES.get(corner, [0.5, 0.6, 0.7])
    values = [(f"f0_fc{fcode}_mhz", 4.3 * fcode) for fcode in decks.RECORD_CODES]
    values += [(records.im3_name(fcode, amplitude), -70 + 2 * fcode + 20 * np.log10(amplitude))
               for fcode in decks.RECORD_CODES for amplitude in records.AMPLITUDES_MV]
    values += [("hd3_dbc", -56.25), ("hd3_records_dbc", -56.5)] + records.spread_figures(times, 1.5)
    with open(os.path.join(folder, "records.txt"), "w") as handle:
        handle.write("".join(f"{name} = {value:.7g}\n" for name, value in values))
    np.savetxt(os.path.join(folder, "wake_times.txt"), times)
    for step, value in (("hd3", -57.1), ("wake", 0.64)):
        os.makedirs(os.path.join(folder, step, "spec"))
        with open(os.path.join(folder, step, "spec", "values.csv"), "w") as handle:
            handle.write(f"row,where,value,unit,netlist\n{step},{corner},{value},x,schematic\n")
    for step in records.STEPS:
        with open(os.path.join(folder, f"{step}.status"), "w") as handle:
            handle.write(f"{(statuses or {}).get(step, 0)}\n")
    return folder


@pytest.fixture(scope="module")
def table_base(tmp_path_factory):
    base = str(tmp_path_factory.mktemp("base"))
    for corner in ("typ", "slow"):
        corner_folder(base, corner)
    return base


def test_table_of_good_corners(table_base):
    text, failures = records.corner_table(table_base, ["typ", "slow"])
    assert failures == []
    assert "| slow | 3 | 1.483 | 0.0850 | 1.400 | 1.600 | 33.3 | 1.50 | 0.640 |" in text
    assert "| typ | -56.25 | -56.50 | -57.10 |" in text
    assert "| 100 mV | -28.00 | -22.00 | -16.00 |" in text and "Failures: none" in text


def test_table_lists_a_failed_step_and_the_command_fails(table_base, tmp_path, capsys):
    base = str(tmp_path)
    shutil.copytree(os.path.join(table_base, "typ"), os.path.join(base, "typ"))
    folder = corner_folder(base, "fast", {"hd3": 1})
    with open(os.path.join(folder, "hd3.log"), "w") as handle:
        handle.write("hd3 fast: error: ngspice stopped\nNot a sign-off.\n")
    os.remove(os.path.join(folder, "wake.status"))
    text, failures = records.corner_table(base, ["typ", "fast"])
    assert "fast hd3: exit 1; hd3 fast: error: ngspice stopped" in failures
    assert "fast wake: not run" in failures and len(failures) == 2
    assert "| fast | ok | failed | failed | ok |" in text
    code, out, err = run_main(records.main, ["table", base, "typ", "fast"], capsys)
    assert code not in (0, None) and "Failures:" in out and err.startswith("error: 2 failed")


def test_table_of_a_missing_corner_fails(table_base):
    text, failures = records.corner_table(table_base, ["typ", "fast"])
    assert "fast model: not run" in failures and "fast records: not run" in failures
    assert "| fast | failed | failed | failed | failed | failed | failed | failed | failed |" in text


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "records.txt"
    path.write_text("bursts = 3\nwake_mean_us = fast\n")
    with pytest.raises(MeasureError, match="line 2"):
        records.read_figures(str(path))


def test_plots_from_the_records(table_base, tmp_path, capsys):
    code, _, err = run_main(plot_records.main, [table_base, "typ", "slow", "--plots", str(tmp_path)], capsys)
    assert code == 0, err
    for name in (plot_records.IM3_PLOT, plot_records.WAKE_PLOT):
        assert 0 < os.path.getsize(tmp_path / name) < 80e3


def test_plots_without_a_corner_fail(table_base, tmp_path, capsys):
    assert_failed(*run_main(plot_records.main, [table_base, "typ", "fast", "--plots", str(tmp_path)], capsys))
    assert not os.listdir(tmp_path)


def test_plots_with_a_missing_point_fail(table_base, tmp_path, capsys):
    base = tmp_path / "base"
    shutil.copytree(table_base, base)
    path = base / "slow" / "records.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "fc7_50mv" not in line))
    assert_failed(*run_main(plot_records.main, [str(base), "typ", "slow", "--plots", str(tmp_path / "plots")],
                            capsys))


# BENCH OPTION

@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("1.0", True)])
def test_records_option_of_the_bench(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv(bench.RECORDS, raising=False)
    else:
        monkeypatch.setenv(bench.RECORDS, value)
    assert bench.records_from_environment() is expected


@pytest.mark.parametrize("value", ["2", "yes"])
def test_bad_records_option_fails(monkeypatch, value):
    monkeypatch.setenv(bench.RECORDS, value)
    with pytest.raises(MeasureError, match="not 0 or 1"):
        bench.records_from_environment()


def test_records_sweeps_only_with_the_option(tmp_path):
    corner = decks.Corner("/h/header.spice", "/h/cells.spice", str(tmp_path))
    plain = decks.blocks_deck(corner, 0.947)
    extended = decks.blocks_deck(corner, 0.947, records=True)
    assert "dc_records" not in plain and "@enp[gain]" not in plain
    assert extended.startswith(plain[:plain.index("echo \"blocks done\"")])
    for code in decks.RECORD_CODES:
        assert f"wrdata dc_records_fc{code}.dat" in extended
    assert f"alter @enp[gain] = {decks.RECORD_NEGR_GAIN / 2}" in extended
    assert extended.count(f"dc vmd {decks.RECORD_SWEEP[0]} {decks.RECORD_SWEEP[1]}") == len(decks.RECORD_CODES)
    assert extended.index("wrdata cm_inputs.dat") < extended.index("wrdata dc_records_fc1.dat")
