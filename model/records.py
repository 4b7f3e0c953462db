import argparse
import csv
import glob
import os
import re
import sys
import tomllib

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import MeasureError, column, fail, read, report
from model import decks
from model.blocks import LEAST_POINTS, Curve, load_blocks
from model.bursts import wake_spread
from model.figures import HD3_AMPLITUDE
from model.large_signal import Fitted, hd3_at, im3_at, node_model
from model.tank import tank_of
from model.wake import burst_of, read_activity, read_start

SPACING_SHARE = 1 / 40.5     # two-tone spacing over f0: the tones sit half of it either side of f0
SEED = 1
FIT_DEGREE = 21              # the records' curves span a wider range than the bench's, so their fit takes more terms
BURSTS = 1000
AMPLITUDES_MV = (5, 10, 20, 30, 50, 70, 100)    # output amplitude a tone
LIMITS = os.path.join(decks.ROOT, "signoff", "biquad.limits.toml")
STEPS = ("model", "hd3", "wake", "records")    # the runs of one corner, in the order the make target runs them
TRANSISTOR_ROWS = {"hd3": "hd3", "wake": "wake"}  # step: the row that its bench's run gives
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9][0-9.]*(?:e[+-]?[0-9]+)?)$")


# THE MODEL AT A RECORD CODE

def record_shapes(directory, cells, fcode, qcode=decks.DETAIL_Q_CODE):
    """The blocks' DC curves at fcode from the records' own sweep: the OTA's and gm_in's shapes and negr's
    excess current, summed over the cells that are on at fcode and qcode."""
    path = os.path.join(directory, f"dc_records_fc{fcode}.dat")
    table = read(path, min_rows=LEAST_POINTS)
    negr_v = column(table, "negr_v", path, complex_needed=False)
    chosen = [index for index, cell in enumerate(cells) if decks.cell_is_on(cell, fcode, qcode)]
    if not chosen:
        raise MeasureError(f"no negr cell is on at frequency code {fcode}, Q code {qcode}")
    negr_i = sum(column(table, f"i_on{index}", path, complex_needed=False) for index in chosen)
    ota = Curve(column(table, "ota_v", path, complex_needed=False),
                column(table, "ota_i", path, complex_needed=False), f"{path}: ota_i")
    gin = Curve(column(table, "gin_v", path, complex_needed=False),
                column(table, "gin_i", path, complex_needed=False), f"{path}: gin_i")
    negr = Curve(negr_v, negr_i, f"{path}: negr at qc {qcode}")
    return {"ota": Fitted(ota, FIT_DEGREE).shape, "gin": Fitted(gin, FIT_DEGREE).shape,
            "negr": Fitted(negr, FIT_DEGREE).excess}


def large_model(blocks, directory, cells, fcode, qcode=decks.DETAIL_Q_CODE):
    """(node equations with the records' DC curves at fcode, the tank's f0, its Q)."""
    tank = tank_of(blocks, fcode, qcode)
    f0, q = tank.resonance()
    return node_model(tank, f0, record_shapes(directory, cells, fcode, qcode)), f0, q


# RECORDS

def im3_against_amplitude(directory, amplitudes, fcodes=decks.RECORD_CODES, qcode=decks.DETAIL_Q_CODE):
    """({fcode: (f0, Q, [(output amplitude a tone, IM3 in dBc)])}, [failures]) for two tones about f0, spaced
    SPACING_SHARE of f0. A point that fails is left out and its reason kept, and the other points still run."""
    cells = decks.negr_cells()
    blocks = load_blocks(directory, cells)
    found, failures = {}, []
    for fcode in fcodes:
        try:
            model, f0, q = large_model(blocks, directory, cells, fcode, qcode)
        except MeasureError as error:
            failures.append(f"IM3 at fc {fcode}: {error}")
            continue
        levels = []
        for amplitude in amplitudes:
            try:
                levels.append((amplitude, im3_at(model, f0, SPACING_SHARE * f0, amplitude)[0]))
            except MeasureError as error:
                failures.append(f"IM3 at fc {fcode}, {amplitude * 1e3:g} mV a tone: {error}")
        found[fcode] = (f0, q, levels)
    return found, failures


def hd3_records(directory):
    """({"hd3_dbc": HD3 with the detail code's curves, as the model bench reads it, "hd3_records_dbc": HD3 with the
    records' curves, "hd3_amp_mv": output amplitude}, [failures]) at HD3_AMPLITUDE peak, at the detail codes."""
    cells = decks.negr_cells()
    blocks = load_blocks(directory, cells)
    code, q_code = decks.DETAIL_CODE, decks.DETAIL_Q_CODE
    tank = tank_of(blocks, code, q_code)
    f0, _ = tank.resonance()
    found, failures = {}, []
    try:
        shapes = {"ota": Fitted(blocks.ota_curve).shape, "gin": Fitted(blocks.gin_curve).shape,
                  "negr": Fitted(blocks.negr.curve(code, q_code)).excess}
        found["hd3_dbc"], amplitude, _ = hd3_at(node_model(tank, f0, shapes), f0, HD3_AMPLITUDE)
        found["hd3_amp_mv"] = 1e3 * amplitude
    except MeasureError as error:
        failures.append(f"HD3 with the bench's curves: {error}")
    try:
        found["hd3_records_dbc"], _, _ = hd3_at(large_model(blocks, directory, cells, code, q_code)[0], f0,
                                                HD3_AMPLITUDE)
    except MeasureError as error:
        failures.append(f"HD3 with the records' curves: {error}")
    return found, failures


def burst_record(directory, count, seed=SEED):
    """Wake times of count bursts at the detail codes, each with its own tone phase and noise; the tone is the
    one that gives HD3_AMPLITUDE peak at the output."""
    cells = decks.negr_cells()
    blocks = load_blocks(directory, cells)
    tank = tank_of(blocks, decks.DETAIL_CODE, decks.DETAIL_Q_CODE)
    f0, _ = tank.resonance()
    burst = burst_of(blocks, tank, read_start(directory), read_activity(directory, cells), f0)
    amplitude = HD3_AMPLITUDE / abs(tank.response(np.array([f0]))[0])
    return wake_spread(burst, f0, amplitude, count, seed)


def wake_limit(path=LIMITS):
    """The locked wake row's maximum, in us."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not TOML: {error}") from None
    rows = [row for row in limits.get("spec", []) if row.get("name") == "wake"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise MeasureError(f"{path} holds no single wake row with a max")
    return float(rows[0]["max"])


def spread_figures(times_us, limit_us):
    times_us = np.asarray(times_us, dtype=float)
    if times_us.ndim != 1 or len(times_us) == 0 or not np.all(np.isfinite(times_us)):
        raise MeasureError("no finite wake times")
    return [("bursts", len(times_us)), ("wake_mean_us", float(np.mean(times_us))),
            ("wake_sigma_us", float(np.std(times_us))), ("wake_min_us", float(np.min(times_us))),
            ("wake_max_us", float(np.max(times_us))),
            ("wake_over_limit_pct", 100 * float(np.mean(times_us > limit_us))), ("wake_limit_us", limit_us)]


def model_folder(run):
    """The block results of a `signoff sim ... model` run whose --out was run."""
    found = sorted(glob.glob(os.path.join(run, "spec", "model", "*", "")))
    if len(found) != 1:
        raise MeasureError(f"{run}: {len(found)} model result folders under spec/model, one expected")
    return found[0]


def im3_name(fcode, amplitude_mv):
    return f"im3_fc{fcode}_{amplitude_mv:g}mv_dbc".replace(".", "p")


def corner_records(directory, amplitudes_mv, bursts, seed, times_path=None, limits=LIMITS):
    """(figures, failures) of every record at one corner. Each record runs whether or not another failed."""
    records, failures = im3_against_amplitude(directory, [a / 1e3 for a in amplitudes_mv])
    figures = []
    for fcode, (f0, q, levels) in records.items():
        figures += [(f"f0_fc{fcode}_mhz", f0 / 1e6), (f"q_fc{fcode}", q)]
        figures += [(im3_name(fcode, amplitude * 1e3), level) for amplitude, level in levels]
    try:
        levels, missed = hd3_records(directory)
        figures += list(levels.items())
        failures += missed
    except MeasureError as error:
        failures.append(f"HD3: {error}")
    if bursts:
        try:
            times_us = 1e6 * burst_record(directory, bursts, seed)
            figures += spread_figures(times_us, wake_limit(limits))
            if times_path:
                np.savetxt(times_path, times_us, fmt="%.6f", header="wake time from enable, us")
        except MeasureError as error:
            failures.append(f"bursts: {error}")
    return figures, failures


# TABLE

def read_figures(path):
    """{name: value} from a file of `name = number` lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path} line {number} is not a figure line")
        if match.group(1) in values:
            raise MeasureError(f"{path} gives {match.group(1)} twice")
        values[match.group(1)] = float(match.group(2))
    if not values:
        raise MeasureError(f"{path} holds no figure")
    return values


def read_times(path):
    try:
        times = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read wake times from {path}: {error}") from None
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{path} holds no finite wake times")
    return times


def bench_row(run, row, corner):
    """A row's value from the values.csv of a `signoff sim` run."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = [line for line in csv.DictReader(handle) if line.get("row") == row and line.get("where") == corner]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) != 1:
        raise MeasureError(f"{path} holds {len(rows)} values of row {row} at {corner}, one expected")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: row {row} at {corner} is not a number") from None


def step_outcome(folder, step):
    """None when the step exited 0, else its exit status with the lines of its log that report an error (or the
    log's last line when none does)."""
    status_path = os.path.join(folder, f"{step}.status")
    try:
        with open(status_path) as handle:
            status = handle.read().strip()
    except OSError:
        return "not run"
    if status == "0":
        return None
    log = os.path.join(folder, f"{step}.err" if step == "records" else f"{step}.log")
    reasons = []
    if os.path.exists(log):
        with open(log, errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip()]
        reasons = [line for line in lines if "error" in line.lower()] or lines[-1:]
    return "; ".join([f"exit {status}"] + reasons).replace("|", "/")


def cell(value, digits=2):
    return f"{value:.{digits}f}" if isinstance(value, float) else value


def corner_table(base, corners, amplitudes_mv=AMPLITUDES_MV, fcodes=decks.RECORD_CODES):
    """(markdown text, failures) for the corners' records under base."""
    failures, figures, transistors = [], {}, {}
    outcomes = {corner: {step: step_outcome(os.path.join(base, corner), step) for step in STEPS}
                for corner in corners}
    for corner in corners:
        folder = os.path.join(base, corner)
        for step, outcome in outcomes[corner].items():
            if outcome:
                failures.append(f"{corner} {step}: {outcome}")
        try:
            figures[corner] = read_figures(os.path.join(folder, "records.txt"))
        except MeasureError as error:
            figures[corner] = {}
            if not outcomes[corner]["records"]:
                failures.append(f"{corner} records: {error}")
        for step, row in TRANSISTOR_ROWS.items():
            try:
                transistors[corner, step] = bench_row(os.path.join(folder, step), row, corner)
            except MeasureError as error:
                transistors[corner, step] = None
                if not outcomes[corner][step]:
                    failures.append(f"{corner} {step}: {error}")

    def value(corner, name, digits=2):
        found = figures[corner].get(name)
        return "failed" if found is None else cell(found, digits)

    def bench(corner, step, digits):
        found = transistors[corner, step]
        return "failed" if found is None else cell(found, digits)

    text = ["# Long records of the model", "",
            "Two-tone IM3 (model), dBc, at Q code 4, tones f0 / 40.5 apart about f0, against the output amplitude "
            "a tone", ""]
    header = ["Amplitude a tone"] + [f"{corner} fc {fcode}" for corner in corners for fcode in fcodes]
    text += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text.append("| f0, MHz | " + " | ".join(value(corner, f"f0_fc{fcode}_mhz", 3) for corner in corners
                                         for fcode in fcodes) + " |")
    text.append("| Q | " + " | ".join(value(corner, f"q_fc{fcode}") for corner in corners for fcode in fcodes)
                + " |")
    for amplitude in amplitudes_mv:
        text.append(f"| {amplitude:g} mV | " + " | ".join(value(corner, im3_name(fcode, amplitude))
                                                        for corner in corners for fcode in fcodes) + " |")
    text += ["", "Wake at fc 4, qc 4: the burst record (model), each burst with its own tone phase and noise, "
             "beside one run of the wake bench (transistors)", "",
             "| Corner | Bursts | Mean, us | Sigma, us | Least, us | Most, us | Over the limit, % | Limit, us | "
             "Wake bench, us |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        text.append(f"| {corner} | {value(corner, 'bursts', 0)} | {value(corner, 'wake_mean_us', 3)} | "
                    f"{value(corner, 'wake_sigma_us', 4)} | {value(corner, 'wake_min_us', 3)} | "
                    f"{value(corner, 'wake_max_us', 3)} | {value(corner, 'wake_over_limit_pct', 1)} | "
                    f"{value(corner, 'wake_limit_us', 2)} | {bench(corner, 'wake', 3)} |")
    text += ["", "HD3 at 100 mV peak output, fc 4, qc 4, dBc", "",
             "| Corner | Model, bench's curves | Model, records' curves | Transistors (hd3 bench) |",
             "|---|---|---|---|"]
    for corner in corners:
        text.append(f"| {corner} | {value(corner, 'hd3_dbc')} | {value(corner, 'hd3_records_dbc')} | "
                    f"{bench(corner, 'hd3', 2)} |")
    text += ["", "Runs", "", "| Corner | " + " | ".join(STEPS) + " |", "|---|" + "---|" * len(STEPS)]
    for corner in corners:
        text.append(f"| {corner} | " + " | ".join("ok" if outcomes[corner][step] is None else "failed"
                                                 for step in STEPS) + " |")
    text += ["", "Failures: " + ("none" if not failures else "")]
    text += [f"- {failure}" for failure in failures]
    return "\n".join(text) + "\n", failures


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the model from the model bench's block results.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("corner", help="every record at one corner; figures on stdout")
    one.add_argument("run", help="the --out folder of `signoff sim ... model --at records=1` at the corner")
    one.add_argument("--bursts", type=int, default=BURSTS)
    one.add_argument("--seed", type=int, default=SEED)
    one.add_argument("--im3-mv", type=float, nargs="*", default=list(AMPLITUDES_MV),
                     help="output amplitudes a tone, mV")
    one.add_argument("--times", help="file for the wake time of every burst, us")
    one.add_argument("--limits", default=LIMITS, help="the locked limits, for the wake row")
    every = commands.add_parser("table", help="markdown table of every corner's records; fails on any failure")
    every.add_argument("base", help="folder with one folder a corner")
    every.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "corner":
            if args.bursts < 0:
                raise MeasureError(f"{args.bursts} bursts asked for")
            figures, failures = corner_records(model_folder(args.run), args.im3_mv, args.bursts, args.seed,
                                               args.times, args.limits)
            report(figures)
            if failures:
                sys.stdout.flush()
                for failure in failures[:-1]:
                    print(f"error: {failure}", file=sys.stderr)
                fail(failures[-1])
            return 0
        text, failures = corner_table(args.base, args.corners)
        sys.stdout.write(text)
        if failures:
            fail(f"{len(failures)} failed: " + "; ".join(failures))
    except MeasureError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
