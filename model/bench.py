import argparse
import os
import re
import subprocess
import sys
import time

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.table import MeasureError, fail, report
from model import decks
from model.figures import corner_figures
from model.wake import read_start

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
FATAL = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|doanalyses|no such vector|"
                   r"could not find a valid modelname|unknown subckt", re.IGNORECASE | re.MULTILINE)
MAX_RUNS = 2               # ngspice processes at once
POLL_S = 0.2
RECORDS = "SIGNOFF_RECORDS"  # set by `--at records=1`: the blocks deck adds the long records' DC sweeps


def corner_from_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    if not os.path.isdir(os.environ["SIGNOFF_DIR"]):
        raise MeasureError(f"SIGNOFF_DIR is no directory: {os.environ['SIGNOFF_DIR']}")
    return decks.Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        os.path.abspath(os.environ["SIGNOFF_DIR"]))


def records_from_environment():
    """True when the run was given `--at records=1`; unset or 0 is the CI run."""
    value = os.environ.get(RECORDS)
    if value is None:
        return False
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{RECORDS} is {value!r}, not 0 or 1") from None
    if number not in (0.0, 1.0):
        raise MeasureError(f"{RECORDS} is {value!r}, not 0 or 1")
    return number == 1.0


def write_deck(corner, name, text):
    with open(os.path.join(corner.directory, f"{name}.sp"), "w") as handle:
        handle.write(text)
    marker = os.path.join(corner.directory, f"{name}.done")
    if os.path.exists(marker):
        os.remove(marker)


def check_run(directory, name, code):
    log = os.path.join(directory, f"{name}.log")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if code != 0:
        raise MeasureError(f"ngspice stopped with exit code {code} on {name}.sp; see {log}")
    fault = FATAL.search(text)
    if fault:
        start = text.rfind("\n", 0, fault.start()) + 1
        end = text.find("\n", fault.end())
        line = text[start:end if end >= 0 else len(text)].strip()
        raise MeasureError(f"ngspice reported `{line}` on {name}.sp; see {log}")
    if not os.path.exists(os.path.join(directory, f"{name}.done")):
        raise MeasureError(f"{name}.sp did not reach its end; see {log}")


class Runs:
    """ngspice runs in one folder, at most MAX_RUNS at once; a failed run stops the others."""

    def __init__(self, directory):
        self.directory = directory
        self.running = {}

    def start(self, name):
        while len(self.running) >= MAX_RUNS:
            self.wait_any()
        log = open(os.path.join(self.directory, f"{name}.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.directory, stdout=log,
                                   stderr=subprocess.STDOUT)
        self.running[name] = (process, log)

    def wait_any(self):
        while True:
            for name, (process, log) in list(self.running.items()):
                code = process.poll()
                if code is not None:
                    log.close()
                    del self.running[name]
                    check_run(self.directory, name, code)
                    return name
            time.sleep(POLL_S)

    def wait(self, name):
        while name in self.running:
            self.wait_any()

    def stop(self):
        for process, log in self.running.values():
            process.kill()
            process.wait()
            log.close()
        self.running = {}


def simulate(corner, records=False):
    """The transistor biquad and the start deck run first; the blocks are then held at the common mode that the
    CM loops reach in the start deck."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells for ctrl cannot be found")
    write_deck(corner, "biquad", decks.biquad_deck(corner, pdk_root))
    write_deck(corner, "start", decks.start_deck(corner))
    runs = Runs(corner.directory)
    try:
        runs.start("start")
        runs.start("biquad")
        runs.wait("start")
        start = read_start(corner.directory)
        level = (start.final["cm_out"] + start.final["cm_int"]) / 2
        write_deck(corner, "blocks", decks.blocks_deck(corner, level, records=records))
        runs.start("blocks")
        runs.wait("biquad")
        runs.wait("blocks")
    finally:
        runs.stop()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the biquad from block simulations at one corner.")
    parser.add_argument("--results", help="compute the figures from an earlier run's folder, without simulating")
    args = parser.parse_args(argv)
    try:
        if args.results:
            directory = args.results
        else:
            corner = corner_from_environment()
            simulate(corner, records_from_environment())
            directory = corner.directory
        report(corner_figures(directory))
    except MeasureError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
