import os

import numpy as np
import pytest

from measure.table import MeasureError
from model import bench
from model.decks import T_ENABLE
from model.figures import corner_figures
from test_measure_common import assert_failed, figures, run_main
from test_model_common import CM_TAU, FINAL_V, FLOAT_V, results

RESULT_FILES = ["blocks_fc1.dat", "blocks_fc4.dat", "blocks_fc7.dat", "negr_cells.dat", "dc_fc4.dat",
                "noise_ota.dat", "noise_gin.dat", "noise_negr.dat", "biquad_ac.dat", "biquad_noise.dat",
                "start.dat", "cm_outputs.dat", "cm_inputs.dat", "cm_v.dat", "cm_i.dat"]


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("model"))
    return directory, dict(corner_figures(results(directory)))


def test_model_agrees_with_a_transistor_run_of_the_same_tank(synthetic):
    _, values = synthetic
    assert values["f0_err_pct"] < 0.01
    assert values["q_err_pct"] < 0.05
    assert values["noise_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert values["f0_fc4_mhz"] == pytest.approx(values["f0_mhz"], rel=1e-12)


def test_every_frequency_code_rises(synthetic):
    _, values = synthetic
    f0 = [values[f"f0_fc{code}_mhz"] for code in range(1, 8)]
    assert all(b > a for a, b in zip(f0, f0[1:]))
    smallest = min(100 * (b / a - 1) for a, b in zip(f0, f0[1:]))
    assert values["min_step_pct"] == pytest.approx(smallest, rel=1e-9)
    assert values["min_step_pct"] > 10
    q = [values[f"q_fc{code}"] for code in range(1, 8)]
    assert values["q_spread_pct"] == pytest.approx(100 * (max(q) / min(q) - 1), rel=1e-6)


@pytest.mark.parametrize("units, flat", [({2: 1}, 0), ({7: 6}, 5)])
def test_smallest_step_is_the_flat_one(tmp_path, units, flat):
    values = dict(corner_figures(results(str(tmp_path), units=units)))
    f0 = [values[f"f0_fc{code}_mhz"] for code in range(1, 8)]
    steps = [100 * (b / a - 1) for a, b in zip(f0, f0[1:])]
    assert min(range(6), key=steps.__getitem__) == flat
    assert values["min_step_pct"] == pytest.approx(steps[flat], rel=1e-9)
    assert abs(values["min_step_pct"]) < 1


def test_start_figures(synthetic):
    _, values = synthetic
    assert values["float_v"] == pytest.approx(FLOAT_V)
    assert values["cm_max_v"] == pytest.approx(FLOAT_V)
    assert values["cm_min_v"] == pytest.approx(FINAL_V, abs=1e-3)
    assert values["cm_settle_us"] == pytest.approx(1e6 * CM_TAU * np.log((FLOAT_V - FINAL_V) / 0.02), abs=0.003)
    assert values["cm_ugf_mhz"] == pytest.approx(22.134, rel=2e-3)
    assert values["cm_pm_deg"] == pytest.approx(34.44, abs=0.1)
    # Every block comes on at enable and stays at its full activity, so the wake is the linear envelope.
    assert values["wake_us"] == pytest.approx(values["envelope_us"], abs=1.5 / values["f0_mhz"])


def test_hd3_of_the_synthetic_curves(synthetic):
    _, values = synthetic
    assert values["hd3_amp_mv"] == pytest.approx(100, rel=2e-3)
    # the OTA's cubic: i = g (v - 2 v^3), HD3 of current (c A^2 / 4) / (1 + 3 c A^2 / 4) at 100 mV
    assert values["ota_hd3_dbc"] == pytest.approx(20 * np.log10(0.005 / 0.985), abs=0.01)
    assert -80 < values["hd3_dbc"] < -30


def test_f0_error_of_two_percent(tmp_path):
    values = dict(corner_figures(results(str(tmp_path), scale_g=1.02)))
    assert values["f0_err_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=0.05)
    assert values["f0_transistor_mhz"] > values["f0_mhz"]


def test_noise_ratio_of_a_noisier_transistor_run(tmp_path):
    values = dict(corner_figures(results(str(tmp_path), noise_scale=4.0)))
    assert values["noise_ratio"] == pytest.approx(0.5, rel=2e-3)


def test_bench_prints_figures_from_a_result_folder(tmp_path, capsys):
    code, out, err = run_main(bench.main, ["--results", results(str(tmp_path))], capsys)
    assert code == 0, err
    values = figures(out)
    assert values["f0_err_pct"] < 0.01
    assert "wake_us" in values


@pytest.mark.parametrize("name", RESULT_FILES)
def test_missing_result_fails(tmp_path, capsys, name):
    os.remove(os.path.join(results(str(tmp_path)), name))
    assert_failed(*run_main(bench.main, ["--results", str(tmp_path)], capsys))


@pytest.mark.parametrize("name", RESULT_FILES)
def test_garbled_result_fails(tmp_path, capsys, name):
    path = os.path.join(results(str(tmp_path)), name)
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[3].split()
    fields[-1] = "1.0e-0x"
    lines[3] = " " + " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    assert_failed(*run_main(bench.main, ["--results", str(tmp_path)], capsys))


@pytest.mark.parametrize("name", ["blocks_fc4.dat", "start.dat", "biquad_ac.dat"])
def test_truncated_result_fails(tmp_path, capsys, name):
    path = os.path.join(results(str(tmp_path)), name)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[:len(text) // 2])
    assert_failed(*run_main(bench.main, ["--results", str(tmp_path)], capsys))


def test_real_vector_where_complex_is_needed_fails(tmp_path):
    path = os.path.join(results(str(tmp_path)), "blocks_fc2.dat")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if not (name == "ota_g" and header[index - 1] == "ota_g")]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header[index] for index in keep) + "\n")
        for line in lines[1:]:
            fields = line.split()
            handle.write(" " + " ".join(fields[index] for index in keep) + "\n")
    with pytest.raises(MeasureError, match="real"):
        corner_figures(str(tmp_path))


def test_start_record_that_has_not_settled_fails(tmp_path):
    directory = results(str(tmp_path))
    path = os.path.join(directory, "start.dat")
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[-1].split()
    fields[1] = f"{float(fields[1]) + 0.05:.8e}"
    lines[-1] = " " + " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="settled"):
        corner_figures(directory)


# RUNS

def test_run_with_an_error_in_its_log_fails(tmp_path):
    (tmp_path / "blocks.log").write_text("Circuit: model\nError: no such vector ota_g\n")
    (tmp_path / "blocks.done").write_text("blocks done\n")
    with pytest.raises(MeasureError, match="no such vector"):
        bench.check_run(str(tmp_path), "blocks", 0)


def test_run_that_stopped_early_fails(tmp_path):
    (tmp_path / "start.log").write_text("Circuit: model\n")
    with pytest.raises(MeasureError, match="did not reach its end"):
        bench.check_run(str(tmp_path), "start", 0)


def test_run_with_a_bad_exit_code_fails(tmp_path):
    (tmp_path / "start.log").write_text("Circuit: model\n")
    (tmp_path / "start.done").write_text("start done\n")
    with pytest.raises(MeasureError, match="exit code 1"):
        bench.check_run(str(tmp_path), "start", 1)


def test_clean_run_passes(tmp_path):
    (tmp_path / "start.log").write_text("Circuit: model\nNote: Simulation executed from .control section\n")
    (tmp_path / "start.done").write_text("start done\n")
    bench.check_run(str(tmp_path), "start", 0)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert_failed(*run_main(bench.main, [], capsys))


def test_bench_whose_simulation_fails_exits_non_zero(tmp_path, monkeypatch, capsys):
    """ngspice on decks without models or cells: the first run that stops ends the bench with an error."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    code, out, err = run_main(bench.main, [], capsys)
    assert_failed(code, out, err)
    assert "ngspice" in err
