#!/usr/bin/env python3
"""Stock ORFS flow for xo_search behind its clock gate, then slow and fast timing and typical power of the routed block."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/flow")
STAGE = Path("ihp-sg13g2/xo_logic/base")
RESULTS = WORK / "results" / STAGE
LOGS = WORK / "logs" / STAGE
REPORTS = WORK / "reports" / STAGE

CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
STA_SCRIPT = Path("flow/sta.tcl")
POWER_SCRIPT = Path("flow/power.tcl")

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
TYPICAL_VDD = 1.2

# Power figures
# logic_ua is the supply current of the routed xo_logic (flip-flops, logic,
# clock tree, the clock gate and its inverter, wires from the SPEF) at the
# typical corner with the 16 MHz clock of constraint.sdc running. Every input
# toggles once in ten clock cycles and OpenSTA propagates that into the
# block. That propagation does not see the wait counter counting, and the
# figure is mostly clock power (the tree and the flip-flops' clock pins).
# With every net at the input activity instead, it rises by about 13%.
# logic_gated_ua is the same block once locked, with static inputs and the
# clock stopped at the gate: leakage, the tree ahead of the gate and the gate.
# Neither figure holds the analog blocks or the buffers of the SPICE top level.
INPUT_ACTIVITY = 0.1
POWER_MODES = ("running", "gated")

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


def _one_number(section, label, where=""):
    values = re.findall(rf"^{label} (\S+)$", section, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one '{label}' line{where}, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"{label} is not a number: {values[0]}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowError(f"{label} is not finite: {values[0]}")
    return value


def _worst_slack(section, kind):
    return _one_number(section, f"worst slack {kind}")


def parse_sta_report(text):
    """Worst setup and hold slack (ns) of one corner's report from sta.tcl."""
    problems = _section(text, "check_setup", "end check_setup").strip()
    if problems:
        raise FlowError("check_setup is not clean:\n" + problems)
    setup = _worst_slack(_section(text, "setup", "hold"), "max")
    hold = _worst_slack(_section(text, "hold", "end"), "min")
    return {"setup": setup, "hold": hold}


def parse_power_report(text, mode):
    """Total, leakage and clock-network power (W) of one power.tcl report."""
    section = _section(text, mode, "end")
    figures = {}
    for name in ("total", "leakage", "clock"):
        value = _one_number(section, f"{name}_w", f" in the {mode} power report")
        if value < 0:
            raise FlowError(f"{name}_w is not a power: {value}")
        figures[name] = value
    if figures["total"] == 0:
        raise FlowError(f"the {mode} power report gives no power")
    if figures["leakage"] > figures["total"] or figures["clock"] > figures["total"]:
        raise FlowError(f"the {mode} power report has a part above its total")
    return figures


def supply_ua(power_w, vdd):
    if not vdd > 0:
        raise FlowError(f"supply of {vdd} V")
    return 1e6 * power_w / vdd


def gated_below_running(power):
    """Both currents (uA), after checking that the gate lowers the current."""
    running = supply_ua(power["running"]["total"], TYPICAL_VDD)
    gated = supply_ua(power["gated"]["total"], TYPICAL_VDD)
    if not gated < running:
        raise FlowError(f"gated current {gated:.4g} uA is not below the running {running:.4g} uA")
    return running, gated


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
    libraries = [kit_lib / name for name in list(LIBERTY.values()) + [TYPICAL_LIBERTY]]
    for path in [flow_home / "Makefile", CONFIG, SDC, STA_SCRIPT, POWER_SCRIPT] + libraries:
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

    # Typical power, one mode per session
    power = {}
    for mode in POWER_MODES:
        report = WORK / f"power_{mode}.log"
        mode_env = dict(env, FLOW_RESULTS=str(RESULTS), FLOW_LIB=str(kit_lib / TYPICAL_LIBERTY), FLOW_SDC=str(SDC),
                        FLOW_POWER_MODE=mode, FLOW_INPUT_ACTIVITY=str(INPUT_ACTIVITY))
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(POWER_SCRIPT)], report, mode_env, STA_MINUTES)
        power[mode] = parse_power_report(read(report), mode)
    running, gated = gated_below_running(power)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"logic_ua = {running:.3f}")
    print(f"logic_gated_ua = {gated:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
