#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/ctrl/config.mk"
WORK = ROOT / "build/ctrl_flow"
RESULTS = WORK / "results/sky130hd/ctrl/base"
LOGS = WORK / "logs/sky130hd/ctrl/base"

# Some versions of the flow drop set_timing_derate from the SDC that they write, so it is set again here.
SLACK_TCL = """
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_RESULTS)/6_final.sdc
read_spef $::env(CTRL_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def route_violations(log):
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not found:
        raise FlowError("the route log has no DRT-0199 count of violations")
    return int(found[-1])


def liberty_corners(log):
    libraries = dict(re.findall(r"^read_liberty -corner (\w+) (\S+)$", log, re.MULTILINE))
    if set(libraries) != {"slow", "fast"}:
        raise FlowError(f"the flow read Liberty corners {sorted(libraries)}, not slow and fast")
    return libraries


def worst_slack(report, corner):
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"OpenSTA at {corner}: no worst {check} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"OpenSTA at {corner}: unreadable {check} slack {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"OpenSTA at {corner}: {check} slack is {found[0]}, so no path is constrained")
        slacks.append(value)
    return min(slacks)


def run_flow():
    # The outer make's flags and overrides must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(
            ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"],
            stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def timing_report(corner, liberty):
    environment = dict(os.environ, CTRL_LIB=liberty, CTRL_RESULTS=str(RESULTS))
    script = WORK / "slack.tcl"
    script.write_text(SLACK_TCL)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, env=environment)
    (WORK / f"slack_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed:\n{result.stderr[-2000:]}")
    return result.stdout


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def main():
    try:
        run_flow()
        violations = route_violations(read(LOGS / "5_2_route.log"))
        libraries = liberty_corners(read(LOGS / "6_report.log"))
        missing = [name for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds")
                   if not (RESULTS / name).is_file()]
        if missing:
            raise FlowError(f"the flow wrote no {', '.join(missing)}")
        slack = {corner: worst_slack(timing_report(corner, libraries[corner]), corner)
                 for corner in ("slow", "fast")}
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
