"""Known answers for the core bench: the deck run on an ideal transconductor core."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_bench(tmp_path, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(os.path.join(ROOT, "benches", "core.sp")) as deck:
        lines = deck.read().splitlines()
    settings = " ".join(f"{name}_test={value}" for name, value in values.items())
    text = "\n".join([lines[0], f".include {ROOT}/tests/cases/core_ideal.spice",
                      f".param {settings}" if settings else "", ".param vdd=1.08"] + lines[1:])
    path = tmp_path / "core.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(gm_ms|rb1_kohm|vgs_v)\s*=\s*(\S+)", result.stdout, re.M)}
    return result.returncode, figures, result.stdout + result.stderr


def test_gm_and_rb1_read_their_known_values(tmp_path):
    code, figures, text = run_bench(tmp_path, gm=5e-3, rb1=250e3, rb2=400e3)
    assert code == 0, text
    assert figures["gm_ms"] == pytest.approx(5.0, rel=1e-3)
    assert figures["rb1_kohm"] == pytest.approx(250.0, rel=1e-3)
    # the gate sits where the drive less the sink flows: 0.3 V + 412 uA / 5 mS
    assert figures["vgs_v"] == pytest.approx(0.3824, abs=1e-3)


def test_halves_swapped_and_gm_doubled(tmp_path):
    # rb1_kohm must follow the xo half, whichever half is larger
    code, figures, text = run_bench(tmp_path, gm=10e-3, rb1=400e3, rb2=250e3)
    assert code == 0, text
    assert figures["gm_ms"] == pytest.approx(10.0, rel=1e-3)
    assert figures["rb1_kohm"] == pytest.approx(400.0, rel=1e-3)


def test_core_that_cannot_take_the_drive_fails(tmp_path):
    # capped at 300 uA, the core leaves the drive to the servo, which cannot hold xo
    code, figures, text = run_bench(tmp_path, gm=5e-3, imax=300e-6)
    assert code != 0
    assert "gm_ms" not in figures
    assert "error:" in text


def test_missing_core_fails(tmp_path):
    with open(os.path.join(ROOT, "benches", "core.sp")) as deck:
        path = tmp_path / "core.sp"
        path.write_text(".param vdd=1.08\n" + deck.read())
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert not re.search(r"^gm_ms\s*=", result.stdout, re.M)
