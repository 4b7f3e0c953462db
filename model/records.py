import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import MeasureError, fail, report
from model import decks
from model.blocks import load_blocks
from model.figures import HD3_AMPLITUDE
from model.large_signal import Fitted, im3_at, node_model
from model.tank import tank_of
from model.wake import burst_of, burst_wake_times, read_activity, read_start

SPACING_SHARE = 1 / 40       # two-tone spacing over f0, inside the passband at Q 10
SEED = 1


def large_model(blocks, fcode=decks.DETAIL_CODE, qcode=decks.DETAIL_Q_CODE):
    """The node equations with the blocks' DC curves, and the tank's f0. The curves are swept at the detail code
    only."""
    if fcode != blocks.detail_code:
        raise MeasureError(f"the blocks' DC curves are swept at frequency code {blocks.detail_code} only")
    tank = tank_of(blocks, fcode, qcode)
    f0, _ = tank.resonance()
    shapes = {"ota": Fitted(blocks.ota_curve).shape, "gin": Fitted(blocks.gin_curve).shape,
              "negr": Fitted(blocks.negr.curve(fcode, qcode)).excess}
    return node_model(tank, f0, shapes), f0


def im3_against_amplitude(directory, amplitudes, qcode=decks.DETAIL_Q_CODE):
    """[(output amplitude a tone, IM3 in dBc)] for two tones about f0 at the detail code."""
    blocks = load_blocks(directory, decks.negr_cells())
    model, f0 = large_model(blocks, qcode=qcode)
    return [(amplitude, im3_at(model, f0, SPACING_SHARE * f0, amplitude)[0]) for amplitude in amplitudes]


def wake_spread(directory, count, seed=SEED):
    """Wake times of count bursts, each with its own tone phase and noise, at the detail codes."""
    cells = decks.negr_cells()
    blocks = load_blocks(directory, cells)
    tank = tank_of(blocks, decks.DETAIL_CODE, decks.DETAIL_Q_CODE)
    f0, _ = tank.resonance()
    burst = burst_of(blocks, tank, read_start(directory), read_activity(directory, cells), f0)
    amplitude = HD3_AMPLITUDE / abs(tank.response(np.array([f0]))[0])
    return burst_wake_times(burst, f0, amplitude, count, seed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the model from one corner's model bench folder.")
    parser.add_argument("results", help="the model bench's folder at one corner")
    parser.add_argument("--bursts", type=int, default=0, help="number of seeded bursts for the wake spread")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--im3-mv", type=float, nargs="*", default=[], help="output amplitudes a tone, mV")
    args = parser.parse_args(argv)
    try:
        figures = []
        for amplitude, level in im3_against_amplitude(args.results, [a / 1e3 for a in args.im3_mv]):
            figures.append((f"im3_{amplitude * 1e3:g}mv_dbc".replace(".", "p"), level))
        if args.bursts:
            times = 1e6 * wake_spread(args.results, args.bursts, args.seed)
            figures += [("bursts", len(times)), ("wake_mean_us", np.mean(times)), ("wake_sigma_us", np.std(times)),
                        ("wake_max_us", np.max(times)), ("wake_min_us", np.min(times))]
        report(figures)
    except MeasureError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
