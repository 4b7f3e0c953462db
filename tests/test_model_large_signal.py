import numpy as np
import pytest

from measure.table import MeasureError
from model.blocks import Curve
from model.large_signal import (Fitted, NodeModel, current_harmonics, current_intermodulation, hd3_at, im3_at,
                                node_model)
from model.tank import Tank, capacitor, constant

C1, C2 = 1.6e-12, 1.7e-12
G, G1, G2, GIN = 170e-6, 1.0e-6, 6.5e-6, 16e-6
CUBIC = -2.0                    # i = g (v + c v^3): compressive


def cubic(v):
    return v + CUBIC * v ** 3


def tank_model(shape_in=None):
    return NodeModel(c1=C1, g1=G1, c2=C2, g2=G2, ga=G, gb=G, gin=GIN, shape_in=shape_in)


def z22(freq):
    s = 2j * np.pi * np.asarray(freq)
    y1, y2 = s * C1 + G1, s * C2 + G2
    return np.abs(y1 / (y1 * y2 + G * G))


def centre():
    return G / np.sqrt(C1 * C2) / (2 * np.pi)


# MEMORYLESS

def test_cubic_current_hd3():
    amplitude = 0.1
    level, fundamental = current_harmonics(lambda v: 1e-4 * cubic(v), amplitude)
    third = abs(CUBIC) * amplitude ** 2 / 4
    assert level == pytest.approx(20 * np.log10(third / (1 + 3 * CUBIC * amplitude ** 2 / 4)), abs=1e-6)
    assert level == pytest.approx(-45.89, abs=0.01)
    assert fundamental == pytest.approx(1e-4 * amplitude * (1 + 3 * CUBIC * amplitude ** 2 / 4), rel=1e-9)


def test_cubic_current_im3():
    amplitude = 0.1
    level = current_intermodulation(lambda v: 1e-4 * cubic(v), amplitude)
    expected = 0.75 * abs(CUBIC) * amplitude ** 2 / (1 + 2.25 * CUBIC * amplitude ** 2)
    assert level == pytest.approx(20 * np.log10(expected), abs=1e-6)
    assert level == pytest.approx(-36.08, abs=0.01)


# IN THE TANK
# A cubic input transconductor ahead of a linear tank: each product reaches v2 through Z22 at its own frequency.

def test_cubic_input_hd3_through_the_tank():
    f0 = centre()
    level, amplitude, amplitude_in = hd3_at(tank_model(cubic), f0, 0.1)
    assert amplitude == pytest.approx(0.1, rel=2e-3)
    third = abs(CUBIC) * amplitude_in ** 2 / 4 / abs(1 + 0.75 * CUBIC * amplitude_in ** 2)
    expected = 20 * np.log10(third * z22(3 * f0) / z22(f0))
    assert level == pytest.approx(expected, abs=0.05)
    assert amplitude_in == pytest.approx(0.1 / (GIN * z22(f0)) / (1 + 0.75 * CUBIC * amplitude_in ** 2), rel=3e-3)


def test_linear_tank_has_no_hd3():
    level, _, _ = hd3_at(tank_model(), centre(), 0.1)
    assert level < -150


@pytest.mark.parametrize("offset", [-0.3, 0.3])
def test_cubic_input_im3_through_the_tank(offset):
    """Tones placed below and above the centre, so that each IM3 product in turn is the larger."""
    spacing = centre() / 40
    middle = centre() * (1 + offset / 10)
    level, amplitude, amplitude_in = im3_at(tank_model(cubic), middle, spacing, 0.03)
    low = int(round(middle / spacing - 0.5))
    f1, f2 = low * spacing, (low + 1) * spacing
    product = 0.75 * abs(CUBIC) * amplitude_in ** 3
    tone = amplitude_in * abs(1 + 2.25 * CUBIC * amplitude_in ** 2)
    products = [z22(2 * f1 - f2), z22(2 * f2 - f1)]
    assert products[0] != pytest.approx(products[1], rel=0.05)
    expected = 20 * np.log10(max(products) * product / ((z22(f1) + z22(f2)) / 2 * tone))
    assert level == pytest.approx(expected, abs=0.05)
    assert amplitude == pytest.approx(0.03, rel=2e-3)


def test_tone_spacing_too_wide_fails():
    with pytest.raises(MeasureError, match="spacing"):
        im3_at(tank_model(cubic), centre(), centre() / 2, 0.03)


# FITTED CURVES

def test_fitted_curve_keeps_slope_and_cubic():
    v = np.linspace(-0.4, 0.4, 81)
    fitted = Fitted(Curve(v, 2e-4 * cubic(v) + 3e-7, "cubic"))
    assert fitted.slope == pytest.approx(2e-4, rel=1e-9)
    assert fitted.current(0.0) == pytest.approx(0.0, abs=1e-15)
    assert fitted.shape(0.1) == pytest.approx(cubic(0.1), rel=1e-9)
    assert fitted.excess(0.1) == pytest.approx(2e-4 * CUBIC * 1e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="beyond"):
        fitted.current(0.45)


def test_curve_that_is_not_smooth_fails():
    v = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(MeasureError, match="fit"):
        Fitted(Curve(v, 1e-4 * np.sign(v) * (np.abs(v) > 0.2), "step"))


def test_falling_curve_has_no_shape():
    v = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(MeasureError, match="slope"):
        Fitted(Curve(v, -1e-4 * v, "inverted")).shape(0.1)


def test_node_model_matches_the_complex_tank_at_its_frequency():
    lead = np.exp(0.01j)                  # an excess phase on both transconductances
    tank = Tank(capacitor(C1, G1), capacitor(C2, G2), constant(G * lead), constant(G * lead), constant(GIN))
    f0 = centre()
    model = node_model(tank, f0)
    # Dividing by the OTA's phase leaves v2 turned by the input's phase only.
    assert model.phasors(f0, 1.0)[1] == pytest.approx(tank.response(np.array([f0]))[0] * lead, rel=1e-9)
    omega = 2 * np.pi * f0
    assert model.c1 == pytest.approx(C1 * np.cos(0.01) - G1 * np.sin(0.01) / omega, rel=1e-9)
    # A lead shows as more loss on the node, so it lowers Q.
    assert model.g1 == pytest.approx(G1 * np.cos(0.01) + omega * C1 * np.sin(0.01), rel=1e-9)
    assert model.g1 > 2 * G1
