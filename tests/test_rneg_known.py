"""Known answer for the rneg bench: the bench run on an ideal transconductor core."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
W = 2 * math.pi * 16e6


def closed_form(gm, c1, c2, c0):
    """-Re of the core's impedance between the pins, C0 in parallel."""
    core = 1 / (1j * W * c1) + 1 / (1j * W * c2) + gm / ((1j * W) ** 2 * c1 * c2)
    shunt = 1 / (1j * W * c0)
    return -(core * shunt / (core + shunt)).real


def first_order(gm, c1, c2, c0):
    return gm * c1 * c2 / (W ** 2 * (c1 * c2 + c0 * (c1 + c2)) ** 2)


def run_bench(tmp_path, gm, c1, c2, drop_c0=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(os.path.join(ROOT, "benches", "rneg.sp")) as deck:
        lines = deck.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include"):
            continue
        if drop_c0 and line.startswith("c0 "):
            continue
        body.append(line)
    text = "\n".join([lines[0], f".include {ROOT}/tests/cases/rneg_ideal.spice",
                      f".param gm_test={gm} c1_test={c1} c2_test={c2}", ".param vdd=1.2"] + body)
    path = tmp_path / "rneg.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    match = re.search(r"^rneg_ohm\s*=\s*(\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def test_rneg_matches_closed_form(tmp_path):
    value = run_bench(tmp_path, 4.5e-3, 15e-12, 30e-12)
    assert value == pytest.approx(closed_form(4.5e-3, 15e-12, 30e-12, 3e-12), rel=0.005)
    # the first-order expression drops the gm squared term and reads about 5% high here
    assert value == pytest.approx(first_order(4.5e-3, 15e-12, 30e-12, 3e-12), rel=0.06)


def test_rneg_scales_with_gm_and_unequal_caps(tmp_path):
    value = run_bench(tmp_path, 9e-3, 30e-12, 15e-12)
    assert value == pytest.approx(closed_form(9e-3, 30e-12, 15e-12, 3e-12), rel=0.005)


def test_rneg_without_c0_reads_high(tmp_path):
    # the fault of the first plan: with C0 left out the same core reads 1.6 to 1.7 times high
    value = run_bench(tmp_path, 4.5e-3, 15e-12, 30e-12, drop_c0=True)
    assert value / closed_form(4.5e-3, 15e-12, 30e-12, 3e-12) > 1.5
