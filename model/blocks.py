import os
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure.table import MeasureError, column, read
from model.decks import CODES, DETAIL_CODE, cell_is_on

CODE_VECTORS = ("ota_g", "ota_yin", "ota_yout", "ota_yrev", "gin", "gin_yout", "c_int", "c_out", "y_load")
NOISE_BLOCKS = ("ota", "gin", "negr")
LEAST_POINTS = 8


class Smooth:
    """A complex admittance or transconductance sampled over frequency, read between the samples as
    a(f) + j 2 pi f b(f): a is the conductance and b the capacitance, both nearly flat, so a cubic spline in
    log f holds them closely."""

    def __init__(self, freq, values, name="vector"):
        freq = np.asarray(freq, dtype=float)
        values = np.asarray(values)
        if freq.ndim != 1 or values.shape != freq.shape:
            raise MeasureError(f"{name}: frequency and values differ in length")
        if len(freq) < LEAST_POINTS:
            raise MeasureError(f"{name}: {len(freq)} frequency points, at least {LEAST_POINTS} needed")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
            raise MeasureError(f"{name}: values that are not finite")
        if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
            raise MeasureError(f"{name}: the frequencies must be positive and rising")
        if not np.iscomplexobj(values):
            raise MeasureError(f"{name}: real values; a complex ac vector is needed")
        self.name = name
        self.low, self.high = freq[0], freq[-1]
        omega = 2 * np.pi * freq
        self.conductance = CubicSpline(np.log(freq), values.real)
        self.capacitance = CubicSpline(np.log(freq), values.imag / omega)

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.any(freq < self.low * (1 - 1e-9)) or np.any(freq > self.high * (1 + 1e-9)):
            raise MeasureError(f"{self.name}: asked for {np.min(freq):.4g} to {np.max(freq):.4g} Hz, "
                               f"sampled from {self.low:.4g} to {self.high:.4g} Hz")
        x = np.log(freq)
        return self.conductance(x) + 2j * np.pi * freq * self.capacitance(x)


class Sum:
    """Parallel admittances, evaluated together."""

    def __init__(self, *parts):
        self.parts = parts

    def __call__(self, freq):
        return sum(part(freq) for part in self.parts)


@dataclass
class Curve:
    """A block's differential DC transfer: per-side output current against differential voltage."""
    v: np.ndarray
    i: np.ndarray
    name: str = "curve"

    def __post_init__(self):
        self.v = np.asarray(self.v, dtype=float)
        self.i = np.asarray(self.i, dtype=float)
        if self.v.ndim != 1 or self.i.shape != self.v.shape or len(self.v) < LEAST_POINTS:
            raise MeasureError(f"{self.name}: a curve needs at least {LEAST_POINTS} points of v and i alike")
        if not (np.all(np.isfinite(self.v)) and np.all(np.isfinite(self.i))):
            raise MeasureError(f"{self.name}: values that are not finite")
        if not np.all(np.diff(self.v) > 0):
            raise MeasureError(f"{self.name}: the voltage does not rise")
        if not (self.v[0] < 0 < self.v[-1]):
            raise MeasureError(f"{self.name}: the sweep does not span zero")


@dataclass
class NegrBank:
    """negr's npair cells, each measured on and off; negr at a code is the sum of its cells."""
    cells: list
    on: list
    off: list
    curves: list

    def admittance(self, fcode, qcode):
        return Sum(*[(on if cell_is_on(cell, fcode, qcode) else off)
                     for cell, on, off in zip(self.cells, self.on, self.off)])

    def curve(self, fcode, qcode):
        chosen = [curve for cell, curve in zip(self.cells, self.curves) if cell_is_on(cell, fcode, qcode)]
        if not chosen:
            raise MeasureError(f"no negr cell is on at frequency code {fcode}, Q code {qcode}")
        return Curve(chosen[0].v, sum(curve.i for curve in chosen), f"negr at fc {fcode}, qc {qcode}")


@dataclass
class Blocks:
    """Everything the model takes from the block simulations at one corner."""
    codes: dict               # frequency code: {vector name: Smooth}
    negr: NegrBank
    ota_curve: Curve           # at DETAIL_CODE
    gin_curve: Curve           # at DETAIL_CODE
    noise_freq: np.ndarray
    noise: dict               # block: per-side current noise density, A^2/Hz, at DETAIL_CODE
    detail_code: int = DETAIL_CODE

    def noise_density(self, block, freq):
        """Per-side current noise of a block at the detail code, A^2/Hz, interpolated in log f."""
        freq = np.asarray(freq, dtype=float)
        if np.any(freq < self.noise_freq[0] * (1 - 1e-9)) or np.any(freq > self.noise_freq[-1] * (1 + 1e-9)):
            raise MeasureError(f"{block} noise: asked outside the sampled {self.noise_freq[0]:.4g} to "
                               f"{self.noise_freq[-1]:.4g} Hz")
        return np.exp(np.interp(np.log(freq), np.log(self.noise_freq), np.log(self.noise[block])))


def smooth_table(path, names):
    table = read(path, min_rows=LEAST_POINTS)
    freq = column(table, "frequency", path, complex_needed=False)
    return {name: Smooth(freq, column(table, name, path, complex_needed=True), f"{path}: {name}")
            for name in names}


def curve_from(table, path, v_name, i_name):
    return Curve(column(table, v_name, path, complex_needed=False),
                 column(table, i_name, path, complex_needed=False), f"{path}: {i_name}")


def load_blocks(directory, cells):
    """Read every block result of one corner from directory; anything missing or garbled raises MeasureError."""
    codes = {code: smooth_table(os.path.join(directory, f"blocks_fc{code}.dat"), CODE_VECTORS) for code in CODES}

    path = os.path.join(directory, "negr_cells.dat")
    tags = [f"y_{state}{index}" for index in range(len(cells)) for state in ("on", "off")]
    negr = smooth_table(path, tags)

    path = os.path.join(directory, f"dc_fc{DETAIL_CODE}.dat")
    table = read(path, min_rows=LEAST_POINTS)
    ota_curve = curve_from(table, path, "ota_v", "ota_i")
    gin_curve = curve_from(table, path, "gin_v", "gin_i")
    cell_curves = [curve_from(table, path, "negr_v", f"i_on{index}") for index in range(len(cells))]

    noise, noise_freq = {}, None
    for block in NOISE_BLOCKS:
        path = os.path.join(directory, f"noise_{block}.dat")
        table = read(path, min_rows=LEAST_POINTS)
        freq = column(table, "frequency", path, complex_needed=False)
        density = column(table, "onoise_spectrum", path, complex_needed=False)
        if not np.all(density > 0):
            raise MeasureError(f"{path}: a noise density that is not positive")
        if noise_freq is not None and (len(freq) != len(noise_freq) or not np.allclose(freq, noise_freq)):
            raise MeasureError(f"{path}: its frequencies differ from the other noise runs")
        noise_freq = freq
        noise[block] = density ** 2

    bank = NegrBank(list(cells), [negr[f"y_on{index}"] for index in range(len(cells))],
                    [negr[f"y_off{index}"] for index in range(len(cells))], cell_curves)
    return Blocks(codes, bank, ota_curve, gin_curve, noise_freq, noise)
