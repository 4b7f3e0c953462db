import math

import numpy as np
from scipy.linalg import expm

from measure.settle import wake_time
from measure.table import MeasureError

CHUNK = 100                  # bursts integrated side by side


class BurstBatch:
    """Many bursts of one Burst at one tone frequency, stepped together by the exact solution of the node equations
    over each step. The coefficients and the noise are held over a step, as Burst.record holds them, and the tone
    is integrated exactly, so a step costs two small products for every burst at once instead of a Python call
    per stage of an adaptive solver.

    Over a step of length h, with x = (v1, v2), the tone's quadrature pair w = (sin, cos) and the held noise n:

        x' = A x + Bs w + Bn n,   w' = W w,   n' = 0
        x(t + h) = P x(t) + S w(t) + N n

    where P, S and N are blocks of the exponential of the augmented matrix times h."""

    def __init__(self, burst, freq, stop=None):
        self.burst = burst
        self.freq = float(freq)
        self.step, self.grid = burst.grid(self.freq) if stop is None else burst.grid(self.freq, stop)
        g1, g2, ga, gb, gin, self.activity = burst.coefficients(self.grid)
        m = burst.model
        omega = 2 * math.pi * self.freq
        count = len(self.grid) - 1
        augmented = np.zeros((count, 6, 6))
        augmented[:, 0, 0] = -g1[:count] / m.c1
        augmented[:, 0, 1] = ga[:count] / m.c1
        augmented[:, 1, 0] = -gb[:count] / m.c2
        augmented[:, 1, 1] = -g2[:count] / m.c2
        augmented[:, 1, 2] = gin[:count] / m.c2
        augmented[:, 2, 3] = omega
        augmented[:, 3, 2] = -omega
        augmented[:, 0, 4] = 1 / m.c1
        augmented[:, 1, 5] = 1 / m.c2
        exponential = expm(augmented * self.step)
        if not np.all(np.isfinite(exponential)):
            raise MeasureError("the burst's step matrices are not finite")
        self.propagate = exponential[:, 0:2, 0:2]
        self.tone = exponential[:, 0:2, 2:4]
        self.held = exponential[:, 0:2, 4:6]

    def differential(self, amplitude, phases, seeds=None):
        """v2 on the grid, one row a burst, for the input amplitude sin(2 pi freq t + phase); with seeds, each burst
        has the noise that Burst.record gives that seed."""
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        angle = 2 * math.pi * self.freq * self.grid[:-1, None] + phases[None, :]
        drive = np.einsum("kij,kjb->kib", self.tone, amplitude * np.stack([np.sin(angle), np.cos(angle)], axis=1))
        if seeds is not None:
            if len(seeds) != len(phases):
                raise MeasureError(f"{len(seeds)} noise seeds for {len(phases)} bursts")
            noise = np.stack([np.stack(self.burst.noise(self.grid, self.step, self.activity, int(seed)))
                              for seed in seeds], axis=-1)
            drive += np.einsum("kij,jkb->kib", self.held, noise[:, :-1, :])
        state = np.zeros((2, len(phases)))
        v2 = np.empty((len(phases), len(self.grid)))
        v2[:, 0] = 0.0
        for k in range(len(self.grid) - 1):
            state = self.propagate[k] @ state + drive[k]
            v2[:, k + 1] = state[1]
        return v2

    def wake_times(self, amplitude, phases, seeds=None):
        """Wake time from enable of each burst, measured as the wake bench measures the transistors."""
        cm = self.burst.start.at("cm_out", self.grid)
        times = []
        for start in range(0, len(phases), CHUNK):
            chunk_seeds = None if seeds is None else seeds[start:start + CHUNK]
            for v2 in self.differential(amplitude, phases[start:start + CHUNK], chunk_seeds):
                times.append(wake_time(self.grid, cm + v2 / 2, cm - v2 / 2, self.burst.start.t_enable,
                                       self.freq)[0])
        return np.array(times)


def burst_draws(count, seed):
    """(tone phases, noise seeds) of count bursts from one seed, as burst_wake_times draws them."""
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * math.pi, count)
    seeds = generator.integers(0, 2 ** 32, count)
    return phases, seeds


def wake_spread(burst, freq, amplitude, count, seed):
    """Wake times of count bursts, each with its own tone phase and noise: the same draws as burst_wake_times."""
    if count < 1:
        raise MeasureError(f"{count} bursts asked for")
    phases, seeds = burst_draws(count, seed)
    return BurstBatch(burst, freq).wake_times(amplitude, phases, seeds)
