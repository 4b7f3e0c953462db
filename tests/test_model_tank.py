import numpy as np
import pytest

from measure.noise import integrated_noise
from measure.table import MeasureError
from model.blocks import Blocks, Curve, NegrBank, Smooth
from model.decks import NegrCell
from model.tank import Tank, band_noise, capacitor, constant, output_noise, tank_of

# A gyrator tank that is an RLC band-pass: node 1 (C1, g1) is the inductor L = C1 / G^2 with its series loss
# r = g1 / G^2, node 2 (C2, g2) the parallel capacitor and loss. Capacitances and conductances are as the model
# counts them, per-side current over differential voltage.
C1, C2 = 1.0e-12, 1.2e-12
G = 100e-6
G1, G2 = 2e-6, 3e-6
GIN = 10e-6
FREQ = np.logspace(6, 8, 201)


def rlc(g1=G1, g2=G2):
    return Tank(capacitor(C1, g1), capacitor(C2, g2), constant(G), constant(G), constant(GIN))


def test_rlc_band_pass_with_series_loss():
    f0, q = rlc().resonance(FREQ)
    w0 = np.sqrt((G * G + G1 * G2) / (C1 * C2))          # by hand from the denominator
    q_hand = w0 / (G1 / C1 + G2 / C2)
    assert f0 == pytest.approx(w0 / (2 * np.pi), rel=1e-3)
    assert q == pytest.approx(q_hand, rel=5e-3)
    assert q_hand == pytest.approx(20.29, abs=0.01)


def test_zero_of_the_series_loss():
    tank = rlc()
    assert tank.low_frequency_zero(15e6)[0] == pytest.approx(G1 / (2 * np.pi * C1), rel=1e-9)
    # Far below f0 the zero sets the response: H(0) = Gin g1 / (g1 g2 + G^2).
    dc = GIN * G1 / (G1 * G2 + G * G)
    assert abs(tank.response(np.array([1e-3]))[0] - dc) < 1e-6 * dc
    # Without series loss the response falls to zero at DC instead.
    assert abs(rlc(g1=0.0).response(np.array([1e-3]))[0]) < 1e-6 * dc


def test_peak_gain():
    f0 = np.sqrt((G * G + G1 * G2) / (C1 * C2)) / (2 * np.pi)
    freq = np.linspace(0.98 * f0, 1.02 * f0, 40001)
    peak = np.max(np.abs(rlc().response(freq)))
    # Uzunov et al., Section 2, eq. 19 in this notation: Gin / g2 over 1 + (C2 g1) / (C1 g2)
    assert peak == pytest.approx(GIN / G2 / (1 + C2 * G1 / (C1 * G2)), rel=2e-3)


def test_loss_of_the_wrong_sign_grows():
    f0, q = rlc(g1=-G1, g2=-G2).resonance(FREQ)
    assert q < 0


def test_transimpedances_match_the_response():
    tank = rlc()
    z21, z22 = tank.transimpedances(FREQ)
    assert np.allclose(GIN * z22, tank.response(FREQ), rtol=1e-12)
    y1 = 1j * 2 * np.pi * FREQ * C1 + G1
    assert np.allclose(z21, -z22 * G / y1, rtol=1e-12)


def smooth(values):
    return Smooth(FREQ, np.asarray(values, dtype=complex) + 0j * FREQ)


def test_tank_of_puts_each_block_on_its_node():
    omega = 2 * np.pi * FREQ
    parts = {"c_int": 1j * omega * 1.0e-12, "c_out": 1j * omega * 0.9e-12, "ota_yout": 2e-6 + 1j * omega * 20e-15,
             "ota_yin": 1j * omega * 30e-15, "ota_yrev": 1j * omega * 3e-15, "ota_g": 100e-6 - 1j * omega * 1e-15,
             "gin": 12e-6 + 0j * omega, "gin_yout": 0.5e-6 + 1j * omega * 5e-15, "y_load": 1j * omega * 120e-15}
    cell = NegrCell("XD2", 2, -1, False, "")            # on at frequency code 4
    negr_on, negr_off = 1.5e-6 + 1j * omega * 8e-15, 1j * omega * 4e-15
    curve = Curve(np.linspace(-0.1, 0.1, 11), np.linspace(-1e-7, 1e-7, 11))
    blocks = Blocks({4: {name: smooth(value) for name, value in parts.items()}},
                    NegrBank([cell], [smooth(negr_on)], [smooth(negr_off)], [curve]), curve, curve, FREQ, {})
    y1 = parts["c_int"] + parts["ota_yout"] + parts["ota_yin"] + negr_on
    y2 = (parts["c_out"] + parts["ota_yout"] + parts["ota_yin"] + negr_on + parts["gin_yout"] + parts["y_load"])
    g = parts["ota_g"] + parts["ota_yrev"]
    expected = parts["gin"] * y1 / (y1 * y2 + g * g)
    assert np.allclose(tank_of(blocks, 4, 0).response(FREQ), expected, rtol=1e-9)
    with pytest.raises(MeasureError):
        tank_of(blocks, 5, 0)


# NOISE

def test_white_noise_into_rc():
    r, c, density = 50e3, 2e-12, 1.6e-24                 # A^2/Hz per side
    tank = Tank(constant(1.0), capacitor(c, 1 / r), constant(0.0), constant(0.0), constant(1.0))
    freq = np.logspace(4, 10, 6001)
    noise = output_noise(tank, freq, 0.0 * freq, np.full_like(freq, density))
    corner = 1 / (2 * np.pi * r * c)
    low, high = 0.1 * corner, 3 * corner
    # integral of S R^2 / (1 + (f / fc)^2) df = S R^2 fc [atan(f / fc)]
    known = density * r * r * corner * (np.arctan(high / corner) - np.arctan(low / corner))
    assert integrated_noise(freq, np.sqrt(noise), low, high) ** 2 == pytest.approx(known, rel=1e-4)
    # over the whole sweep, close to S R / (4 C) over all frequencies
    whole = integrated_noise(freq, np.sqrt(noise), 1e4, 1e10) ** 2
    share = 2 / np.pi * (np.arctan(1e10 / corner) - np.arctan(1e4 / corner))
    assert whole == pytest.approx(density * r / (4 * c) * share, rel=1e-4)


def test_white_noise_over_the_band_of_a_parallel_rlc():
    tank = rlc(g1=0.0)                                   # node 2 sees L = C1 / G^2, C2 and 1 / g2
    freq = np.logspace(7.1, 7.3, 4001)
    density = 4e-24
    noise = output_noise(tank, freq, 0.0 * freq, np.full_like(freq, density))
    vn, low, high = band_noise(freq, tank.response(freq), noise)
    f0 = G / np.sqrt(C1 * C2) / (2 * np.pi)
    q = G / G2 * np.sqrt(C2 / C1)
    # The band is |Q (w / w0 - w0 / w)| <= 1, over which the integral of R^2 / (1 + u^2) dw is exactly
    # (w0 / 2Q) pi / 2 (the odd part of dw / du cancels).
    assert vn ** 2 == pytest.approx(density * np.pi * f0 / (4 * q * G2 * G2), rel=2e-3)
    assert np.sqrt(low * high) == pytest.approx(f0, rel=1e-4)
    assert high - low == pytest.approx(f0 / q, rel=1e-3)


def test_noise_on_node_1_reaches_the_output_through_the_gyrator():
    tank = rlc(g1=0.0)
    freq = np.array([1e6, 15.0e6])
    from_node_1 = output_noise(tank, freq, np.ones(2), np.zeros(2))
    from_node_2 = output_noise(tank, freq, np.zeros(2), np.ones(2))
    y1 = 2j * np.pi * freq * C1
    assert np.allclose(from_node_1, from_node_2 * G * G / np.abs(y1) ** 2, rtol=1e-12)
