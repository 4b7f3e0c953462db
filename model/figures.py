import math
import os

import numpy as np

from measure.f0q import q_spread, resonance
from measure.loopgain import margins, probe_run, tian_loop_gain
from measure.table import MeasureError, column, read
from model import decks
from model.blocks import load_blocks
from model.large_signal import Fitted, current_harmonics, hd3_at, node_model
from model.tank import GRID, band_noise, model_noise, tank_of
from model.wake import burst_of, read_activity, read_start

HD3_AMPLITUDE = 0.1           # peak differential output, V
ENVELOPE_SHARE = 1 - 10 ** (-1 / 20)   # a driven tank is within 1 dB of its final amplitude below this share


def transistor_response(directory):
    path = os.path.join(directory, "biquad_ac.dat")
    table = read(path, min_rows=8)
    return column(table, "frequency", path, complex_needed=False), column(table, "h", path, complex_needed=True)


def transistor_noise(directory, freq, response):
    path = os.path.join(directory, "biquad_noise.dat")
    table = read(path, min_rows=8)
    noise_freq = column(table, "frequency", path, complex_needed=False)
    if len(noise_freq) != len(freq) or not np.allclose(noise_freq, freq):
        raise MeasureError(f"{path}: its frequencies differ from the biquad's ac sweep")
    density = column(table, "onoise_spectrum", path, complex_needed=False)
    return band_noise(freq, response, density ** 2)[0]


def cm_loop(directory):
    """(dc gain in dB, crossover in Hz, phase margin in degrees) of node out's CM loop in the start deck."""
    freq, vx1, iv1 = probe_run(os.path.join(directory, "cm_v.dat"))
    freq2, vx2, iv2 = probe_run(os.path.join(directory, "cm_i.dat"))
    if len(freq2) != len(freq) or not np.allclose(freq2, freq):
        raise MeasureError("the CM loop's two probe runs have different frequencies")
    return margins(freq, tian_loop_gain(vx1, iv1, vx2, iv2))


def corner_figures(directory):
    """Every figure of the model bench from the results of its three decks in directory."""
    cells = decks.negr_cells()
    code, q_code = decks.DETAIL_CODE, decks.DETAIL_Q_CODE

    # Every result is read before any figure is made, so that a missing or garbled one stops the bench at once.
    blocks = load_blocks(directory, cells)
    freq, response = transistor_response(directory)
    vn_transistor = transistor_noise(directory, freq, response)
    start = read_start(directory)
    activity = read_activity(directory, cells)
    _, cm_crossover, cm_margin = cm_loop(directory)
    figures = []

    # AGREEMENT AT THE DETAIL CODE
    tank = tank_of(blocks, code, q_code)
    f0, q = tank.resonance()
    f0_transistor, q_transistor = resonance(freq, response)
    figures += [("f0_err_pct", 100 * abs(f0 / f0_transistor - 1)), ("q_err_pct", 100 * abs(q / q_transistor - 1)),
                ("f0_mhz", f0 / 1e6), ("f0_transistor_mhz", f0_transistor / 1e6), ("q", q),
                ("q_transistor", q_transistor), ("zero_khz", float(tank.low_frequency_zero(f0)[0]) / 1e3)]

    # EVERY FREQUENCY CODE
    q_by_code, f0_by_code = {}, []
    for fcode in decks.CODES:
        f0_code, q_by_code[fcode, q_code] = tank_of(blocks, fcode, q_code).resonance()
        f0_by_code.append(f0_code)
        figures += [(f"f0_fc{fcode}_mhz", f0_code / 1e6), (f"q_fc{fcode}", q_by_code[fcode, q_code])]
    steps = [100 * (high / low - 1) for low, high in zip(f0_by_code, f0_by_code[1:])]
    figures += [("min_step_pct", min(steps)), ("q_spread_pct", q_spread(q_by_code, q_code))]

    # NOISE
    vn_model = band_noise(GRID, tank.response(GRID), model_noise(blocks, tank, GRID))[0]
    figures += [("noise_ratio", vn_model / vn_transistor), ("vn_uvrms", 1e6 * vn_model),
                ("vn_transistor_uvrms", 1e6 * vn_transistor)]

    # LINEARITY
    ota, gin, negr = Fitted(blocks.ota_curve), Fitted(blocks.gin_curve), Fitted(blocks.negr.curve(code, q_code))
    large = node_model(tank, f0, {"ota": ota.shape, "gin": gin.shape, "negr": negr.excess})
    hd3_dbc, amplitude, _ = hd3_at(large, f0, HD3_AMPLITUDE)
    figures += [("hd3_dbc", hd3_dbc), ("hd3_amp_mv", 1e3 * amplitude),
                ("ota_hd3_dbc", current_harmonics(ota.current, HD3_AMPLITUDE)[0]),
                ("negr_hd3_dbc", current_harmonics(negr.current, HD3_AMPLITUDE)[0])]

    # START AND WAKE
    cm_low, cm_high = start.cm_extremes()
    burst = burst_of(blocks, tank, start, activity, f0)
    amplitude_in = HD3_AMPLITUDE / abs(tank.response(np.array([f0]))[0])
    wake, _, _ = burst.wake(f0, amplitude_in)
    envelope = 2 * q / (2 * math.pi * f0) * math.log(1 / ENVELOPE_SHARE)
    figures += [("float_v", start.floating_level()), ("cm_min_v", cm_low), ("cm_max_v", cm_high),
                ("bias_settle_us", 1e6 * start.bias_settle_time()), ("cm_settle_us", 1e6 * start.cm_settle_time()),
                ("cm_ugf_mhz", cm_crossover / 1e6), ("cm_pm_deg", cm_margin),
                ("envelope_us", 1e6 * envelope), ("wake_us", 1e6 * wake)]
    return figures
