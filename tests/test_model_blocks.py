import numpy as np
import pytest

from measure.table import MeasureError, column, read
from model import decks
from model.blocks import Curve, Smooth
from test_measure_common import case


def test_ngspice_node_admittance():
    path = case("model", "rc_node_ac.dat")
    table = read(path)
    y = Smooth(column(table, "frequency", path), column(table, "y", path, complex_needed=True), path)
    freq = np.array([137e3, 13.7e6, 99e6])
    assert np.allclose(y(freq), 5e-6 + 2j * np.pi * freq * 1e-12, rtol=1e-6)


def test_smooth_holds_conductance_and_capacitance_between_samples():
    freq = np.logspace(5, 8, 16)
    values = 3e-6 + 1e-9 * np.sqrt(freq) + 2j * np.pi * freq * (1e-12 + 1e-14 * np.log(freq))
    y = Smooth(freq, values)
    between = np.sqrt(freq[4] * freq[5])
    expected = 3e-6 + 1e-9 * np.sqrt(between) + 2j * np.pi * between * (1e-12 + 1e-14 * np.log(between))
    assert y(np.array([between]))[0] == pytest.approx(expected, rel=1e-5)


def test_smooth_outside_its_samples_fails():
    freq = np.logspace(5, 8, 16)
    y = Smooth(freq, 1e-6 + 0j * freq)
    with pytest.raises(MeasureError, match="sampled"):
        y(np.array([2e8]))


@pytest.mark.parametrize("values, message", [
    (np.ones(16), "real"),
    (np.r_[np.ones(15), np.nan] + 0j, "finite"),
    (np.ones(15) + 0j, "differ"),
])
def test_smooth_of_bad_vectors_fails(values, message):
    with pytest.raises(MeasureError, match=message):
        Smooth(np.logspace(5, 8, 16), values)


def test_curve_must_span_zero_and_rise():
    v = np.linspace(0.01, 0.3, 30)
    with pytest.raises(MeasureError, match="zero"):
        Curve(v, v)
    with pytest.raises(MeasureError, match="rise"):
        Curve(-v[::-1] * 0 + np.r_[np.linspace(-0.1, 0.1, 29), 0.05], v)


# NETLISTS

def test_negr_cells_of_the_netlist():
    cells = decks.negr_cells()
    assert len(cells) == 12
    damping = [cell for cell in cells if cell.q_bit < 0]
    assert [cell.slice for cell in damping] == [0, 1, 2]
    assert not any(cell.gates_crossed for cell in damping)
    assert all(cell.gates_crossed for cell in cells if cell.q_bit >= 0)


@pytest.mark.parametrize("fcode, qcode, on", [
    (1, 0, {"XD0"}),
    (0, 0, {"XD0"}),                               # ctrl runs code 0 as code 1
    (4, 4, {"XD2", "XX22"}),
    (6, 5, {"XD1", "XX10", "XX12", "XD2", "XX20", "XX22"}),
    (7, 7, None),
])
def test_negr_cells_on_at_a_code(fcode, qcode, on):
    cells = decks.negr_cells()
    names = {cell.name for cell in cells if decks.cell_is_on(cell, fcode, qcode)}
    assert names == (on if on is not None else {cell.name for cell in cells})


def test_negr_cell_off_its_tank_nodes_fails(tmp_path):
    path = tmp_path / "negr.spice"
    path.write_text(".subckt negr vdd vss xp xn vbq vbr on0 on1 on2 onb0 onb1 onb2 qon0 qon1 qon2 qonb0 qonb1 qonb2\n"
                    "XD0 vdd vss xp xq xp xn vbq vbr on0 vdd onb0 vss npair wm=1\n.ends negr\n")
    with pytest.raises(MeasureError, match="tank node pair"):
        decks.negr_cells(str(path))


def test_tank_capacitors_of_the_netlist():
    found = decks.tank_capacitors()
    for key, parts in found.items():
        assert sum(1 for _, model, _ in parts if model == "sky130_fd_pr__cap_mim_m3_1") == 2, key
        assert sum(1 for _, model, _ in parts if model is None) == 1, key


def test_tank_without_capacitors_fails(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text(".subckt biquad_core vdd vss intp intn outp outn\ncw_intp intp vss 40f\n.ends biquad_core\n")
    with pytest.raises(MeasureError, match="no tank capacitor"):
        decks.tank_capacitors(str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        decks.negr_cells(str(tmp_path / "absent.spice"))


def test_standard_cells_that_the_kit_lacks_fail(tmp_path):
    (tmp_path / "ctrl.spice").write_text("X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"
                                         "X2 a vss vss vdd vdd y sky130_fd_sc_hd__nothing_9\n")
    library = tmp_path / decks.STANDARD_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n")
    with pytest.raises(MeasureError, match="nothing_9"):
        decks.standard_cells(str(tmp_path), str(tmp_path / "ctrl.spice"))
    (tmp_path / "ctrl.spice").write_text("X1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n")
    assert decks.standard_cells(str(tmp_path), str(tmp_path / "ctrl.spice")).count(".subckt") == 1


# DECKS

def corner(tmp_path):
    return decks.Corner("/h/header.spice", "/h/cells.spice", str(tmp_path))


def test_block_deck_holds_each_block_and_every_code(tmp_path):
    text = decks.blocks_deck(corner(tmp_path), 0.947)
    assert text.startswith("model: ") and text.rstrip().endswith(".end")
    assert "vcm0 cm0 0 0.947000" in text
    assert text.count(" ota\n") == 2 and text.count(" gm_in\n") == 2
    assert text.count("\nxon") + text.count("\nxoff") == 2 * len(decks.negr_cells())
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 8
    for code in decks.CODES:
        assert f"wrdata blocks_fc{code}.dat" in text
    assert "alter vfc2 dc = $supply" in text and "alter @elg0[gain] = 0" in text


def test_start_deck_steps_only_the_lines_of_its_codes(tmp_path):
    text = decks.start_deck(corner(tmp_path))
    assert "von2 on2 on2_ac pwl(" in text                # fc 4 sets bit 2
    assert "von0 on0 0 0" in text and "vqon0 qon0 0 0" in text
    assert "vqon2 qon2 qon2_ac pwl(" in text
    assert "alter von2_ac dc = $supply" in text and "alter vonb2_ac dc = -$supply" in text
