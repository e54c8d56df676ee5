"""Known answer for the rneg bench: the bench run on an ideal transconductor core."""
import math
import os
import re
import shutil
import subprocess
import sys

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
    """Figures of the deck and of its post script, as the sign-off runs them."""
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
                            cwd=tmp_path, timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    assert "rneg_idle_ohm" in figures, result.stdout + result.stderr
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_rneg.py")],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stderr
    for line in post.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_rneg_matches_closed_form(tmp_path):
    figures = run_bench(tmp_path, 4.5e-3, 15e-12, 30e-12)
    expected = closed_form(4.5e-3, 15e-12, 30e-12, 3e-12)
    assert figures["rneg_idle_ohm"] == pytest.approx(expected, rel=0.005)
    assert figures["rneg_clocked_ohm"] == pytest.approx(expected, rel=0.01)
    assert figures["rneg_ohm"] == min(figures["rneg_idle_ohm"], figures["rneg_clocked_ohm"])
    assert figures["arm_ua"] == pytest.approx(50, rel=0.01)
    # the first-order expression drops the gm squared term and reads about 5% high here
    assert figures["rneg_idle_ohm"] == pytest.approx(first_order(4.5e-3, 15e-12, 30e-12, 3e-12), rel=0.06)


def test_stand_in_levels_read_back(tmp_path):
    figures = run_bench(tmp_path, 4.5e-3, 15e-12, 30e-12)
    # nb3 at 0.9 V is the highest source drain under 1.2 V; the stand-in has no squarer
    assert figures["dac_vsd_idle_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["dac_vsd_clocked_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vneg_idle_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["clock_edges"] == 0


def test_rneg_scales_with_gm_and_unequal_caps(tmp_path):
    figures = run_bench(tmp_path, 9e-3, 30e-12, 15e-12)
    expected = closed_form(9e-3, 30e-12, 15e-12, 3e-12)
    assert figures["rneg_idle_ohm"] == pytest.approx(expected, rel=0.005)
    assert figures["rneg_clocked_ohm"] == pytest.approx(expected, rel=0.01)


def test_rneg_without_c0_reads_high(tmp_path):
    # the fault of the first plan: with C0 left out the same core reads 1.6 to 1.7 times high
    figures = run_bench(tmp_path, 4.5e-3, 15e-12, 30e-12, drop_c0=True)
    assert figures["rneg_idle_ohm"] / closed_form(4.5e-3, 15e-12, 30e-12, 3e-12) > 1.5
    assert figures["rneg_clocked_ohm"] / closed_form(4.5e-3, 15e-12, 30e-12, 3e-12) > 1.5
