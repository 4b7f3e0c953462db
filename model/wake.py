import math
import os
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from measure.settle import wake_time
from measure.table import MeasureError, check_record, column, read
from model.decks import DETAIL_CODE, DETAIL_Q_CODE, T_ENABLE, cell_is_on
from model.large_signal import node_model

RECORD_STOP = 4.2e-6         # as the wake bench's record
POINTS_PER_CYCLE = 64
FINAL_SHARE = 0.1            # the last tenth of the start record sets each final value
FLAT_V = 0.002               # the start record's CM must be this flat over its last tenth
BIAS_SHARE = 0.01            # the bias has started once vbn stays within 1 % of its final level
CM_TOLERANCE = 0.02          # as the wake row


@dataclass
class StartRecord:
    """Common mode of each tank node and the bias lines' tail currents from enable (the start deck)."""
    t: np.ndarray
    cm_out: np.ndarray
    cm_int: np.ndarray
    bias_n: np.ndarray
    tail_n: np.ndarray
    tail_q: np.ndarray
    t_enable: float = T_ENABLE

    def __post_init__(self):
        self.t, self.cm_out, self.cm_int, self.bias_n, self.tail_n, self.tail_q = check_record(
            self.t, self.cm_out, self.cm_int, self.bias_n, self.tail_n, self.tail_q, least=16)
        if not (self.t[0] <= self.t_enable < self.t[-1]):
            raise MeasureError("the start record does not hold the enable edge")
        tail = self.t >= self.t[-1] - FINAL_SHARE * (self.t[-1] - self.t_enable)
        for name, trace in (("output", self.cm_out), ("integrator", self.cm_int)):
            if np.ptp(trace[tail]) > FLAT_V:
                raise MeasureError(f"the {name} node's common mode has not settled by the end of the start record "
                                   f"({1e3 * np.ptp(trace[tail]):.1f} mV over its last tenth)")
        self.final = {name: float(np.mean(trace[tail])) for name, trace in
                      (("cm_out", self.cm_out), ("cm_int", self.cm_int), ("bias_n", self.bias_n),
                       ("tail_n", self.tail_n), ("tail_q", self.tail_q))}
        if self.final["tail_n"] <= 0 or self.final["tail_q"] <= 0:
            raise MeasureError("a tail probe carries no current at the end of the start record")

    def at(self, name, t):
        """A trace at the times t, held at its final value past the record's end."""
        trace = getattr(self, name)
        return np.interp(t, self.t, trace, right=self.final[name])

    def bias(self, name, t):
        """A tail probe's current over its final value, from 0 to 1."""
        return np.clip(self.at(name, t) / self.final[name], 0.0, 1.0)

    def floating_level(self):
        return float(np.interp(self.t_enable, self.t, self.cm_out))

    def bias_settle_time(self, share=BIAS_SHARE):
        """Time from enable after which the cell tails' bias line (vbn) stays within share of its final level."""
        after = self.t >= self.t_enable
        outside = np.abs(self.bias_n[after] / self.final["bias_n"] - 1) > share
        return float(self.t[after][outside][-1] - self.t_enable) if np.any(outside) else 0.0

    def cm_settle_time(self, tolerance=CM_TOLERANCE):
        """Time from enable after which the output CM stays within tolerance of its final value."""
        after = self.t >= self.t_enable
        outside = np.abs(self.cm_out[after] - self.final["cm_out"]) > tolerance
        return float(self.t[after][outside][-1] - self.t_enable) if np.any(outside) else 0.0

    def cm_extremes(self):
        after = self.t >= self.t_enable
        return float(np.min(self.cm_out[after])), float(np.max(self.cm_out[after]))


def read_start(directory):
    path = os.path.join(directory, "start.dat")
    table = read(path, min_rows=16)
    names = ("time", "out_cm", "int_cm", "bias_n", "tail_n", "tail_q")
    return StartRecord(*(column(table, name, path, complex_needed=False) for name in names))


@dataclass
class CmActivity:
    """Each block's small-signal current against the common mode of its ports, over its value at the tank's own
    common mode: how much of the block works while the CM is away."""
    level: np.ndarray
    ota_out: np.ndarray
    ota_in: np.ndarray
    gin_out: np.ndarray
    negr: np.ndarray

    def __call__(self, name, cm):
        return np.interp(cm, self.level, getattr(self, name))


def read_activity(directory, cells, fcode=DETAIL_CODE, qcode=DETAIL_Q_CODE):
    outputs_path = os.path.join(directory, "cm_outputs.dat")
    inputs_path = os.path.join(directory, "cm_inputs.dat")
    outputs, inputs = read(outputs_path, min_rows=8), read(inputs_path, min_rows=8)
    offset = column(outputs, "v-sweep", outputs_path, complex_needed=False)
    level = column(outputs, "level", outputs_path, complex_needed=False)
    if not np.allclose(column(inputs, "level", inputs_path, complex_needed=False), level):
        raise MeasureError(f"{inputs_path} and {outputs_path} sweep different levels")
    if not (offset[0] < 0 < offset[-1]):
        raise MeasureError(f"{outputs_path}: the sweep does not cross the tank's common mode")
    negr = sum(column(outputs, f"i_on{index}", outputs_path, complex_needed=False)
               for index, cell in enumerate(cells) if cell_is_on(cell, fcode, qcode))
    traces = {"ota_out": column(outputs, "ota_i", outputs_path, complex_needed=False),
              "ota_in": column(inputs, "ota_i", inputs_path, complex_needed=False),
              "gin_out": column(outputs, "gin_i", outputs_path, complex_needed=False), "negr": negr}
    for name, trace in traces.items():
        # negr's net conductance may have either sign; the others must carry signal current forward.
        nominal = np.interp(0.0, offset, trace)
        if not (nominal > 0 or (name == "negr" and nominal < 0)):
            raise MeasureError(f"{outputs_path}: {name} carries no signal current at the tank's common mode")
        traces[name] = trace / nominal
    return CmActivity(level, **traces)


@dataclass
class Burst:
    """The linear tank in time from enable: each block's conductance follows its bias line's tail probe and the
    CM of its ports (from the start record and the CM sweeps), the capacitances stay."""
    model: object               # NodeModel at the tone frequency
    start: StartRecord
    activity: CmActivity
    ota_out: float              # block conductances at the tone frequency, per side over differential
    negr: float
    gin_out: float
    noise_1: float = 0.0        # per-side current noise density of each node's blocks, A^2/Hz
    noise_2: float = 0.0

    def activities(self, t):
        start, activity = self.start, self.activity
        cm_out, cm_int = start.at("cm_out", t), start.at("cm_int", t)
        tail_n, tail_q = start.bias("tail_n", t), start.bias("tail_q", t)
        return {"ota1": tail_n * activity("ota_in", cm_out) * activity("ota_out", cm_int),
                "ota2": tail_n * activity("ota_in", cm_int) * activity("ota_out", cm_out),
                "negr1": tail_q * activity("negr", cm_int), "negr2": tail_q * activity("negr", cm_out),
                "gin": tail_n * activity("gin_out", cm_out)}

    def grid(self, freq, stop=RECORD_STOP):
        """(time step, time grid) of a record: the coefficients and the noise are held over each step."""
        step = 1 / (freq * POINTS_PER_CYCLE)
        return step, np.arange(int(stop / step) + 1) * step

    def coefficients(self, grid):
        """(g1, g2, ga, gb, gin, activities) on grid, each block's terms following its activity."""
        m = self.model
        a = self.activities(grid)
        g1 = m.g1 + self.ota_out * (a["ota1"] - 1) + self.negr * (a["negr1"] - 1)
        g2 = m.g2 + self.ota_out * (a["ota2"] - 1) + self.negr * (a["negr2"] - 1) + self.gin_out * (a["gin"] - 1)
        ga, gb, gin = m.ga * a["ota1"], m.gb * a["ota2"], m.gin * a["gin"]
        return g1, g2, ga, gb, gin, a

    def noise(self, grid, step, a, seed):
        """Per-side white current noise into node 1 and node 2 on grid, held over each step, from its own seed."""
        generator = np.random.default_rng(seed)
        scale1 = math.sqrt(self.noise_1 / (2 * step))
        scale2 = math.sqrt(self.noise_2 / (2 * step))
        noise1 = scale1 * np.sqrt((a["ota1"] + a["negr1"]) / 2) * generator.standard_normal(len(grid))
        noise2 = scale2 * np.sqrt((a["ota2"] + a["negr2"] + a["gin"]) / 3) * generator.standard_normal(len(grid))
        return noise1, noise2

    def record(self, freq, amplitude, phase=0.0, seed=None, stop=RECORD_STOP):
        """(t, outp, outn) for the input amplitude sin(2 pi freq t + phase) from t = 0, enable at T_ENABLE.
        With a seed, each node also gets white current noise of its density, scaled by its blocks' activity."""
        m = self.model
        step, grid = self.grid(freq, stop)
        g1, g2, ga, gb, gin, a = self.coefficients(grid)
        noise1 = noise2 = np.zeros_like(grid)
        if seed is not None:
            noise1, noise2 = self.noise(grid, step, a, seed)
        omega = 2 * math.pi * freq

        def rhs(t, y):
            k = min(int(t / step), len(grid) - 1)
            vin = amplitude * math.sin(omega * t + phase)
            dv1 = (ga[k] * y[1] - g1[k] * y[0] + noise1[k]) / m.c1
            dv2 = (gin[k] * vin - gb[k] * y[0] - g2[k] * y[1] + noise2[k]) / m.c2
            return [dv1, dv2]

        solution = solve_ivp(rhs, (0.0, grid[-1]), [0.0, 0.0], method="RK45", rtol=1e-6, atol=1e-9,
                             max_step=step, t_eval=grid)
        if not solution.success:
            raise MeasureError(f"the burst did not integrate: {solution.message}")
        cm = self.start.at("cm_out", grid)
        v2 = solution.y[1]
        return grid, cm + v2 / 2, cm - v2 / 2

    def wake(self, freq, amplitude, phase=0.0, seed=None):
        """(wake time from enable, final amplitude, final CM), measured as the wake bench measures the
        transistors."""
        t, outp, outn = self.record(freq, amplitude, phase, seed)
        return wake_time(t, outp, outn, self.start.t_enable, freq)


def burst_of(blocks, tank, start, activity, freq, fcode=DETAIL_CODE, qcode=DETAIL_Q_CODE):
    code = blocks.codes[fcode]
    at = np.array([freq])
    noise = {block: float(blocks.noise_density(block, at)[0]) for block in ("ota", "negr", "gin")}
    return Burst(node_model(tank, freq), start, activity,
                 ota_out=float(code["ota_yout"](at).real[0]),
                 negr=float(blocks.negr.admittance(fcode, qcode)(at).real[0]),
                 gin_out=float(code["gin_yout"](at).real[0]),
                 noise_1=noise["ota"] + noise["negr"], noise_2=noise["ota"] + noise["negr"] + noise["gin"])


def burst_wake_times(burst, freq, amplitude, count, seed):
    """Wake time of count bursts, each with its own tone phase and noise, from one seed: the spread of the wake
    over a long record of enables."""
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * math.pi, count)
    seeds = generator.integers(0, 2 ** 32, count)
    return np.array([burst.wake(freq, amplitude, phase, int(noise_seed))[0]
                     for phase, noise_seed in zip(phases, seeds)])
