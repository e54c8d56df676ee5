#!/usr/bin/env python3
"""Run the xo_squarer benches at every corner and check them against the targets."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.08, "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.32, "temp": 85},
}
AMPLITUDES = (0.25, 0.40)

DUTY_FIGURES = ("duty_pct", "idd_ua", "period_ns")
HYST_FIGURES = ("hyst_mv", "onset_mv", "first_edge_mv", "noise_mv", "gain_16m", "idd_rest_ua")

DUTY_MIN, DUTY_MAX = 45.0, 55.0
IDD_TT_MAX = 40.0
HYST_MAX = 10.0
NOISE_MARGIN = 10.0

RUN_TIMEOUT_S = 600
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DROPPED = re.compile(r"^\s*\.(lib|include|inc)\s+(?P<path>\S+)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def prepare_deck(text, corner, netlist, amp=None):
    """Standalone copy of a bench: corner models, temperature, vdd and the cell."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("deck has no title line")

    body = []
    for line in lines[1:]:
        match = DROPPED.match(line)
        # model and cell includes are ours to supply, the standard cells stay
        if match and "sg13g2_stdcell" not in match.group("path"):
            continue
        body.append(line)

    if amp is not None:
        pattern = re.compile(r"^\s*\.param\s+amp\s*=\s*\S+\s*$", re.IGNORECASE)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError("deck must hold exactly one '.param amp=' line")
        body[hits[0]] = f".param amp={amp:g}"

    header = [
        lines[0],
        f".lib {MODELS}/cornerMOSlv.lib {setting['mos']}",
        f".lib {MODELS}/cornerRES.lib {setting['res']}",
        f".lib {MODELS}/cornerCAP.lib {setting['cap']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join(header + body) + "\n"


def parse_figures(text, names):
    """Figures printed as 'name = value'; every name exactly once, numeric."""
    if re.search(r"measurement failed", text):
        raise BenchError("the bench reported a failed measurement")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing figures {missing}")
    return found


def run_deck(deck, corner, netlist, work_dir, names, amp=None):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    if not SPICEINIT.exists():
        raise BenchError(f"kit not found: {SPICEINIT}")
    if not Path(netlist).exists():
        raise BenchError(f"cell netlist not found: {netlist}")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, work_dir / ".spiceinit")
    (work_dir / "deck.sp").write_text(prepare_deck(Path(deck).read_text(), corner, netlist, amp))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=work_dir, env=env,
            capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {work_dir}/deck.sp") from None
    (work_dir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} on {work_dir}/deck.sp")
    try:
        return parse_figures(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{work_dir}/deck.sp: {error}") from None


def worst(rows, figure, pick):
    """Row with the smallest (pick=min) or largest (pick=max) value of figure."""
    if not rows:
        raise BenchError(f"no results for {figure}")
    return pick(rows, key=lambda row: row[figure])


def check(duty_rows, hyst_rows):
    """List of violated targets, empty when everything passes."""
    problems = []
    for row in duty_rows:
        if not DUTY_MIN <= row["duty_pct"] <= DUTY_MAX:
            problems.append(f"duty {row['duty_pct']:.2f}% at {row['corner']} amp {row['amp']:g}")
        if row["corner"] == "tt" and row["idd_ua"] > IDD_TT_MAX:
            problems.append(f"idd {row['idd_ua']:.1f} uA at tt amp {row['amp']:g}")
    for row in hyst_rows:
        if row["hyst_mv"] >= HYST_MAX:
            problems.append(f"hysteresis {row['hyst_mv']:.2f} mV at {row['corner']}")
        if row["first_edge_mv"] < NOISE_MARGIN * row["noise_mv"]:
            problems.append(f"first edge {row['first_edge_mv']:.2f} mV within {NOISE_MARGIN:g}x noise at {row['corner']}")
    if not duty_rows or not hyst_rows:
        problems.append("no results")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "build/netlist/xo_squarer.spice", type=Path)
    parser.add_argument("--out", default=ROOT / "build/squarer", type=Path)
    parser.add_argument("--work", default=Path("/tmp/gmid/runs"), type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args()

    duty_deck = ROOT / "benches/squarer.sp"
    hyst_deck = ROOT / "benches/squarer_hyst.sp"
    jobs = [("duty", corner, amp) for corner in CORNERS for amp in AMPLITUDES]
    jobs += [("hyst", corner, None) for corner in CORNERS]

    def run(job):
        kind, corner, amp = job
        if kind == "duty":
            figures = run_deck(duty_deck, corner, args.netlist, args.work / f"duty_{corner}_{amp:g}",
                               DUTY_FIGURES, amp=amp)
            return dict(kind=kind, corner=corner, amp=amp, **figures)
        figures = run_deck(hyst_deck, corner, args.netlist, args.work / f"hyst_{corner}", HYST_FIGURES)
        return dict(kind=kind, corner=corner, **figures)

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        rows = list(pool.map(run, jobs))
    duty_rows = [row for row in rows if row["kind"] == "duty"]
    hyst_rows = [row for row in rows if row["kind"] == "hyst"]

    args.out.mkdir(parents=True, exist_ok=True)
    for name, table, fields in (("duty.csv", duty_rows, ("corner", "amp") + DUTY_FIGURES),
                                ("hyst.csv", hyst_rows, ("corner",) + HYST_FIGURES)):
        with open(args.out / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
            writer.writeheader()
            writer.writerows(table)

    print(f"{'corner':8s} {'amp':>5s} {'duty %':>7s} {'idd uA':>7s}")
    for row in duty_rows:
        print(f"{row['corner']:8s} {row['amp']:5.2f} {row['duty_pct']:7.2f} {row['idd_ua']:7.1f}")
    print(f"{'corner':8s} {'hyst mV':>8s} {'onset mV':>9s} {'first mV':>9s} {'noise mV':>9s} {'rest uA':>8s}")
    for row in hyst_rows:
        print(f"{row['corner']:8s} {row['hyst_mv']:8.2f} {row['onset_mv']:9.2f} {row['first_edge_mv']:9.2f} "
              f"{row['noise_mv']:9.4f} {row['idd_rest_ua']:8.1f}")
    low, high = worst(duty_rows, "duty_pct", min), worst(duty_rows, "duty_pct", max)
    print(f"duty from {low['duty_pct']:.2f}% ({low['corner']}, {low['amp']:g}) "
          f"to {high['duty_pct']:.2f}% ({high['corner']}, {high['amp']:g})")

    problems = check(duty_rows, hyst_rows)
    for problem in problems:
        print(f"FAIL {problem}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
