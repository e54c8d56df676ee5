#!/usr/bin/env python3
"""Stock ORFS flow for xo_search, then slow and fast timing of the routed block."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/flow")
STAGE = Path("ihp-sg13g2/xo_search/base")
RESULTS = WORK / "results" / STAGE
LOGS = WORK / "logs" / STAGE
REPORTS = WORK / "reports" / STAGE

CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
STA_SCRIPT = Path("flow/sta.tcl")

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_MINUTES = 15
STA_MINUTES = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# Report readers

def parse_route_violations(log_text, drc_text):
    """Final DRC count of the detailed router, checked against its report."""
    # Antenna repair can rerun the router, so the count that stands is the
    # last one ahead of the last completion message.
    done = [match.start() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", log_text)]
    if not done:
        raise FlowError("detailed routing did not finish in the route log")
    pattern = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    counts = []
    for line in re.finditer(r"^.*Number of violations.*$", log_text, re.M):
        count = pattern.fullmatch(line.group(0).strip())
        if not count:
            raise FlowError(f"unparsed line in the route log: {line.group(0).strip()}")
        counts.append((line.start(), int(count.group(1))))
    if not counts or counts[-1][0] > done[-1]:
        raise FlowError("no final violation count in the route log")
    final = counts[-1][1]

    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != final:
        raise FlowError(f"route log counts {final} violations, its DRC report lists {listed}")
    return final


def _section(text, name, end):
    match = re.search(rf"^== {re.escape(name)}\n(.*?)^== {re.escape(end)}$", text, re.M | re.S)
    if not match:
        raise FlowError(f"timing report has no section '{name}'")
    return match.group(1)


def _worst_slack(section, kind):
    values = re.findall(rf"^worst slack {kind} (\S+)$", section, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"worst slack {kind} is not a number: {values[0]}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is not finite: {values[0]}")
    return value


def parse_sta_report(text):
    """Worst setup and hold slack (ns) of one corner's report from sta.tcl."""
    problems = _section(text, "check_setup", "end check_setup").strip()
    if problems:
        raise FlowError("check_setup is not clean:\n" + problems)
    setup = _worst_slack(_section(text, "setup", "hold"), "max")
    hold = _worst_slack(_section(text, "hold", "end"), "min")
    return {"setup": setup, "hold": hold}


def worst_over_corners(results):
    if not results:
        raise FlowError("no corner was timed")
    return {
        "setup": min(corner["setup"] for corner in results.values()),
        "hold": min(corner["hold"] for corner in results.values()),
    }


# Tool runs

def run(command, log, env, minutes):
    with open(log, "w") as out:
        try:
            process = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                     env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}")
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def tool_env():
    env = dict(os.environ)
    # Drop the calling make's flags, so that its options and jobserver stay
    # out of the ORFS make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    # Yosys's abc hangs with a long TMPDIR or a dumb terminal.
    env["TMPDIR"] = "/tmp"
    env["TERM"] = "xterm"
    if not env.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    return env


def main():
    os.chdir(ROOT)
    env = tool_env()
    flow_home = Path(env.get("FLOW_HOME", "/opt/orfs/flow"))
    kit_lib = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    for path in [flow_home / "Makefile", CONFIG, SDC, STA_SCRIPT] + [kit_lib / name for name in LIBERTY.values()]:
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # Fresh run every time, because ORFS does not notice a changed config.mk
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / CONFIG}",
         "NUM_CORES=2", f"FLOW_HOME={flow_home}"],
        WORK / "flow.log", env, FLOW_MINUTES)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"flow left no {RESULTS / name}")

    violations = parse_route_violations(read(LOGS / "5_2_route.log"), read(REPORTS / "5_route_drc.rpt"))

    # One corner per session
    timing = {}
    for corner, liberty in LIBERTY.items():
        report = WORK / f"sta_{corner}.log"
        corner_env = dict(env, FLOW_RESULTS=str(RESULTS), FLOW_LIB=str(kit_lib / liberty), FLOW_SDC=str(SDC))
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(STA_SCRIPT)], report, corner_env, STA_MINUTES)
        timing[corner] = parse_sta_report(read(report))
    worst = worst_over_corners(timing)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
