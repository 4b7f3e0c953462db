from dataclasses import dataclass
from typing import Callable

import numpy as np

from measure.f0q import resonance
from measure.noise import integrated_noise, passband
from measure.table import MeasureError
from model.blocks import Sum

# The f0 and q benches' sweep: 100 points a decade from 1 to 100 MHz.
GRID = np.logspace(6, 8, 201)


@dataclass
class Tank:
    """The biquad as two node equations in differential voltage (v1 on int, v2 on out) and per-side current.
    Every term is a complex function of frequency: a node admittance Y (per-side current over differential
    voltage, so a capacitance C to ground on each side counts as C/2), a transconductance G, the input's Gin.

        Y1 v1 = Ga v2
        Y2 v2 = Gin v_in - Gb v1
    """
    y1: Callable
    y2: Callable
    ga: Callable
    gb: Callable
    gin: Callable

    def terms(self, freq):
        return self.y1(freq), self.y2(freq), self.ga(freq), self.gb(freq), self.gin(freq)

    def response(self, freq):
        """H = v2 / v_in = Gin Y1 / (Y1 Y2 + Ga Gb)."""
        y1, y2, ga, gb, gin = self.terms(freq)
        return gin * y1 / (y1 * y2 + ga * gb)

    def transimpedances(self, freq):
        """(Z21, Z22): v2 per unit per-side current injected into node 1 and into node 2."""
        y1, y2, ga, gb, _ = self.terms(freq)
        determinant = y1 * y2 + ga * gb
        return -gb / determinant, y1 / determinant

    def resonance(self, freq=GRID):
        """(f0, Q) from |H| over freq, measured as the f0 and q benches measure the transistors."""
        return resonance(freq, self.response(freq))

    def low_frequency_zero(self, freq):
        """g1 / (2 pi C1) at freq: the zero that node 1's conductance puts into the band-pass."""
        y1 = self.y1(np.atleast_1d(np.asarray(freq, dtype=float)))
        omega = 2 * np.pi * np.atleast_1d(freq)
        return y1.real / (2 * np.pi * y1.imag / omega)


def constant(value):
    """A term that is the same at every frequency."""
    return lambda freq: np.full(np.shape(freq), complex(value))


def capacitor(farads, conductance=0.0):
    """A node admittance g + j w C."""
    return lambda freq: conductance + 2j * np.pi * np.asarray(freq, dtype=float) * farads


def tank_of(blocks, fcode, qcode):
    """The biquad at one code from its blocks.

    Node 1 (int) holds C1 and its wiring, ota1's output, ota2's input and negr1. Node 2 (out) holds C2 and its
    wiring, ota2's output, ota1's input, negr2, gm_in's output and the output load. ota2's outputs are swapped
    onto out, so its reverse transfer (input current from its output voltage) adds to ota1's forward one, and
    the other way round."""
    if fcode not in blocks.codes:
        raise MeasureError(f"no block results at frequency code {fcode}")
    code = blocks.codes[fcode]
    negr = blocks.negr.admittance(fcode, qcode)
    y1 = Sum(code["c_int"], code["ota_yout"], code["ota_yin"], negr)
    y2 = Sum(code["c_out"], code["ota_yout"], code["ota_yin"], negr, code["gin_yout"], code["y_load"])
    gyrator = Sum(code["ota_g"], code["ota_yrev"])
    return Tank(y1, y2, gyrator, gyrator, code["gin"])


# NOISE

def output_noise(tank, freq, node1, node2):
    """Output noise density (V^2/Hz of v2) from per-side current noise densities (A^2/Hz) injected into node 1
    and node 2, each a sum over the blocks there."""
    z21, z22 = tank.transimpedances(freq)
    return np.abs(z21) ** 2 * node1 + np.abs(z22) ** 2 * node2


def band_noise(freq, response, density):
    """RMS of a noise density (V^2/Hz) over the -3 dB band of response, as the noise bench integrates it."""
    low, high = passband(freq, response)
    return integrated_noise(freq, np.sqrt(density), low, high), low, high


def model_noise(blocks, tank, freq):
    """Output noise density of the biquad at the blocks' detail code: each OTA and negr on its own node,
    gm_in with its source on node 2."""
    ota, negr, gin = (blocks.noise_density(block, freq) for block in ("ota", "negr", "gin"))
    return output_noise(tank, freq, ota + negr, ota + negr + gin)
