import math
from dataclasses import dataclass
from typing import Callable

import numpy as np
from numpy.polynomial import chebyshev
from scipy.integrate import solve_ivp

from measure.hd3 import hd3
from measure.table import MeasureError

FIT_DEGREE = 13
FIT_TOLERANCE = 2e-4         # largest misfit of a curve's fit, as a share of its largest current
POINTS_PER_CYCLE = 128
RECORD_CYCLES = 24           # hd3 reads the last half of the record
SETTLE_TIME_CONSTANTS = 8    # the record starts from the linear steady state, so only the nonlinear part settles
AMPLITUDE_TOLERANCE = 1e-3
AMPLITUDE_TRIES = 8
RELATIVE_TOLERANCE = 1e-9


class Fitted:
    """A block's DC curve (per-side current against differential voltage) as a smooth polynomial through zero."""

    def __init__(self, curve, degree=FIT_DEGREE):
        v, i = curve.v, curve.i
        self.name = curve.name
        self.low, self.high = v[0], v[-1]
        fit = chebyshev.Chebyshev.fit(v, i, degree, domain=[v[0], v[-1]])
        misfit = np.max(np.abs(fit(v) - i))
        if misfit > FIT_TOLERANCE * np.max(np.abs(i)):
            raise MeasureError(f"{curve.name}: no smooth fit (misfit {misfit:.3g} A)")
        self.slope = float(fit.deriv()(0.0))
        # Power series in v, highest term first, for Horner's rule on plain floats: the node equations call
        # these some hundred thousand times a record.
        power = fit.convert(kind=np.polynomial.Polynomial, domain=[-1, 1], window=[-1, 1]).coef
        self.coefficients = [float(c) for c in power[::-1]]
        self.coefficients[-1] = 0.0

    def current(self, v):
        if isinstance(v, float):
            inside = self.low * 1.001 <= v <= self.high * 1.001
        else:
            inside = not (np.any(v < self.low * 1.001) or np.any(v > self.high * 1.001))
        if not inside:
            raise MeasureError(f"{self.name}: asked at {np.max(np.abs(v)) * 1e3:.0f} mV, beyond the DC sweep "
                               f"of {self.low * 1e3:.0f} to {self.high * 1e3:.0f} mV")
        total = 0.0 * v
        for c in self.coefficients:
            total = total * v + c
        return total

    def shape(self, v):
        """The current over the slope at zero: slope 1 at zero, so a transconductance times it is the current."""
        if self.slope <= 0 or not np.isfinite(self.slope):
            raise MeasureError(f"{self.name}: no positive slope at zero")
        return self.current(v) / self.slope

    def excess(self, v):
        """The current less its linear part at zero."""
        return self.current(v) - self.slope * v


def linear():
    return lambda v: v


def no_excess():
    return lambda v: 0.0 * v


@dataclass
class NodeModel:
    """The two node equations in time with real coefficients, valid about one frequency:

        c1 dv1/dt = ga A(v2) - g1 v1 - N1(v1)
        c2 dv2/dt = gin I(v_in) - gb B(v1) - g2 v2 - N2(v2)

    A, B and I are the OTAs' and gm_in's shapes (slope 1 at zero), N1 and N2 negr's current beyond its linear
    part, which g1 and g2 already hold."""
    c1: float
    g1: float
    c2: float
    g2: float
    ga: float
    gb: float
    gin: float
    shape_a: Callable = None
    shape_b: Callable = None
    shape_in: Callable = None
    excess_1: Callable = None
    excess_2: Callable = None

    def __post_init__(self):
        self.shape_a = self.shape_a or linear()
        self.shape_b = self.shape_b or linear()
        self.shape_in = self.shape_in or linear()
        self.excess_1 = self.excess_1 or no_excess()
        self.excess_2 = self.excess_2 or no_excess()

    def derivative(self, v1, v2, vin):
        dv1 = (self.ga * self.shape_a(v2) - self.g1 * v1 - self.excess_1(v1)) / self.c1
        dv2 = (self.gin * self.shape_in(vin) - self.gb * self.shape_b(v1) - self.g2 * v2
               - self.excess_2(v2)) / self.c2
        return dv1, dv2

    def phasors(self, freq, amplitude):
        """Small-signal (V1, V2) for the input amplitude * exp(j w t)."""
        s = 2j * np.pi * freq
        y1, y2 = s * self.c1 + self.g1, s * self.c2 + self.g2
        v2 = self.gin * amplitude * y1 / (y1 * y2 + self.ga * self.gb)
        return self.ga * v2 / y1, v2

    def decay_rate(self):
        matrix = np.array([[-self.g1 / self.c1, self.ga / self.c1], [-self.gb / self.c2, -self.g2 / self.c2]])
        rate = -np.max(np.linalg.eigvals(matrix).real)
        if rate <= 0:
            raise MeasureError("the tank of the node model does not decay")
        return float(rate)


def node_model(tank, freq, shapes=None):
    """The node equations with their coefficients matched to the complex tank at freq. Each equation is divided by
    the phase of its OTA's transconductance, which moves the OTAs' excess phase into the node conductances.
    shapes may give "ota" and "gin" (slope 1 at zero) and "negr" (excess current) functions."""
    y1, y2, ga, gb, gin = (complex(term[0]) for term in tank.terms(np.array([freq])))
    omega = 2 * np.pi * freq
    turn_a, turn_b = ga / abs(ga), gb / abs(gb)
    y1, y2, gin = y1 / turn_a, y2 / turn_b, gin / turn_b
    shapes = shapes or {}
    return NodeModel(c1=y1.imag / omega, g1=y1.real, c2=y2.imag / omega, g2=y2.real, ga=abs(ga), gb=abs(gb),
                     gin=abs(gin), shape_a=shapes.get("ota"), shape_b=shapes.get("ota"),
                     shape_in=shapes.get("gin"), excess_1=shapes.get("negr"), excess_2=shapes.get("negr"))


# RECORDS

def tone_record(model, tones, settle, length, step):
    """v2 on a uniform grid over [settle, settle + length] for the input sum of amplitude * sin(2 pi f t),
    starting from the small-signal steady state."""
    tones = [(float(f), float(a)) for f, a in tones]
    state = np.zeros(2)
    for f, a in tones:
        v1, v2 = model.phasors(f, a)
        state += [v1.imag, v2.imag]

    omegas = [(2 * math.pi * f, a) for f, a in tones]

    def rhs(t, y):
        vin = sum(a * math.sin(omega * t) for omega, a in omegas)
        return model.derivative(float(y[0]), float(y[1]), vin)

    stop = settle + length
    shortest = 1 / max(f for f, _ in tones)
    solution = solve_ivp(rhs, (0.0, stop), state, method="DOP853", rtol=RELATIVE_TOLERANCE, atol=1e-15,
                         max_step=shortest / 8, dense_output=True)
    if not solution.success:
        raise MeasureError(f"the node equations did not integrate: {solution.message}")
    t = settle + np.arange(int(round(length / step)) + 1) * step
    return t, solution.sol(t)[1]


def hd3_at(model, freq, amplitude_out=0.1):
    """(HD3 in dBc, output amplitude, input amplitude) of v2 for a tone at freq, its input set so that v2's
    fundamental is amplitude_out peak."""
    settle = SETTLE_TIME_CONSTANTS / model.decay_rate()
    period = 1 / freq
    amplitude_in = amplitude_out / abs(model.phasors(freq, 1.0)[1])
    for _ in range(AMPLITUDE_TRIES):
        t, v2 = tone_record(model, [(freq, amplitude_in)], settle, RECORD_CYCLES * period,
                            period / POINTS_PER_CYCLE)
        level, amplitude, _ = hd3(t, v2, freq)
        if abs(amplitude / amplitude_out - 1) < AMPLITUDE_TOLERANCE:
            return float(level), float(amplitude), float(amplitude_in)
        amplitude_in *= amplitude_out / amplitude
    raise MeasureError(f"the output did not reach {amplitude_out * 1e3:.0f} mV within {AMPLITUDE_TRIES} tries")


def two_tone_spectrum(t, v, base, bins):
    """Peak amplitudes at the multiples `bins` of base (Hz) over a record of whole periods of base."""
    count = len(t) - 1
    spectrum = np.fft.rfft(v[:-1]) / count
    periods = (t[-1] - t[0]) * base
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError("the two-tone record is not a whole number of periods of the tone spacing")
    return [2 * abs(spectrum[int(round(periods)) * b]) for b in bins]


def im3_at(model, centre, spacing, amplitude_out=0.1):
    """(IM3 in dBc, output amplitude a tone, input amplitude a tone) for two equal tones spacing apart about
    centre, the input set so that each tone is amplitude_out peak at v2. IM3 is the larger of the products at
    2 f1 - f2 and 2 f2 - f1 over the mean of the two tones."""
    low = int(round(centre / spacing - 0.5))
    if low < 3:
        raise MeasureError("the tone spacing is too wide for the centre frequency")
    f1, f2 = low * spacing, (low + 1) * spacing
    settle = SETTLE_TIME_CONSTANTS / model.decay_rate()
    length = 2 / spacing
    step = 1 / (spacing * POINTS_PER_CYCLE * (low + 3))
    amplitude_in = amplitude_out / abs(model.phasors(centre, 1.0)[1])
    previous = None
    for _ in range(AMPLITUDE_TRIES):
        t, v2 = tone_record(model, [(f1, amplitude_in), (f2, amplitude_in)], settle, length, step)
        below, tone1, tone2, above = two_tone_spectrum(t, v2, spacing, [low - 1, low, low + 1, low + 2])
        amplitude = (tone1 + tone2) / 2
        if abs(amplitude / amplitude_out - 1) < AMPLITUDE_TOLERANCE:
            return float(20 * np.log10(max(below, above) / amplitude)), float(amplitude), float(amplitude_in)
        # Secant on the last two tries: in compression the plain ratio closes only part of the gap each time.
        guess = amplitude_in * amplitude_out / amplitude
        if previous is not None and amplitude != previous[1]:
            slope = (amplitude - previous[1]) / (amplitude_in - previous[0])
            secant = amplitude_in + (amplitude_out - amplitude) / slope
            if slope > 0 and 0.5 * amplitude_in < secant < 2 * amplitude_in:
                guess = secant
        previous = (amplitude_in, amplitude)
        amplitude_in = guess
    raise MeasureError(f"the tones did not reach {amplitude_out * 1e3:.0f} mV within {AMPLITUDE_TRIES} tries")


# MEMORYLESS

def current_harmonics(function, amplitude, points=256):
    """(HD3 in dBc, fundamental) of function(amplitude cos theta): a block's output current for a tone in."""
    theta = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(function(amplitude * np.cos(theta))) / points
    return float(20 * np.log10(abs(spectrum[3]) / abs(spectrum[1]))), float(2 * abs(spectrum[1]))


def current_intermodulation(function, amplitude, points=512):
    """IM3 in dBc of function(amplitude (cos 10 theta + cos 11 theta)): the product at 12 theta over a tone."""
    theta = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(function(amplitude * (np.cos(10 * theta) + np.cos(11 * theta)))) / points
    return float(20 * np.log10(abs(spectrum[12]) / abs(spectrum[11])))
