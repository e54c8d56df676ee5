"""Known answers for the squarer decks: each deck runs through signoff sim on a stand-in of the cell."""
import csv
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")

# The clock crosses vdd/2 in the middle of its 0.2 ns edges, so the high time at vdd/2 is width + 0.2 ns.
PULSE_STUB = """\
.subckt xo_squarer xi clk_out vdd vss
vclock clock vss pulse(0 1.2 5n 0.2n 0.2n {width} {period})
rout clock clk_out 100
rsupply vdd vss 60k
.ends
"""

# comparator 3 mV above the 0.2 V mean of xi, stage1 = 10 x xi
COMPARATOR_STUB = """\
.subckt xo_squarer xi clk_out vdd vss
estage stage1 vss xi vss 10
rstage stage1 vss 1meg
bclock clock vss v = 0.6*(1 + tanh((v(xi) - 0.203)/0.2m))
rout clock clk_out 100
rsupply vdd vss 60k
.ends
"""

CONFIG = """\
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "known-answer run of a bench on a stand-in"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["xo_squarer"]
schematic = "cells/{{cell}}.spice"
bench = "{bench}"
reason = "stand-in with a known answer"

[[bench]]
name = "{bench}"
deck = "benches/{bench}.sp"
"""

ROW = """
[[spec]]
name = "{figure}"
figure = "{bench}.{figure}"
min = -1e12
max = 1e12
"""


def run_bench(tmp_path, bench, stub, figures):
    """Runs one deck on a stand-in through signoff sim and returns the figures that its rows read."""
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "benches").mkdir()
    (project / "cells").mkdir()
    shutil.copy(ROOT / "benches" / f"{bench}.sp", project / "benches")
    (project / "cells" / "xo_squarer.spice").write_text(stub)
    config = CONFIG.format(bench=bench) + "".join(ROW.format(bench=bench, figure=name) for name in figures)
    (project / "signoff" / "kat.toml").write_text(config)
    run = subprocess.run(["signoff", "sim", "signoff/kat.toml", bench, "--corner", "tt", "--out", "out"],
                         cwd=project, capture_output=True, text=True, timeout=600)
    values = project / "out" / "spec" / "values.csv"
    found = {}
    if values.exists():
        with open(values) as table:
            for row in csv.DictReader(table):
                found[row["row"]] = float(row["value"])
    return run, found


def pulse_stub(duty, period=62.5e-9):
    width = duty * period - 0.2e-9
    return PULSE_STUB.replace("{width}", f"{width:.6e}").replace("{period}", f"{period:.6e}")


@pytest.mark.parametrize("duty", [0.30, 0.70])
def test_duty_deck_measures_a_known_clock(tmp_path, duty):
    run, figures = run_bench(tmp_path, "squarer", pulse_stub(duty), ["duty_pct", "idd_ua", "period_ns"])
    assert set(figures) == {"duty_pct", "idd_ua", "period_ns"}, run.stdout + run.stderr
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=0.01)
    assert figures["period_ns"] == pytest.approx(62.5, abs=0.01)


def test_duty_deck_rejects_a_wrong_frequency(tmp_path):
    run, figures = run_bench(tmp_path, "squarer", pulse_stub(0.5, period=125e-9), ["duty_pct"])
    assert run.returncode != 0
    assert "duty_pct" not in figures


def test_hyst_deck_measures_a_known_threshold(tmp_path):
    names = ["onset_mv", "first_edge_mv", "hyst_mv", "gain_16m", "idd_rest_ua", "noise_mv"]
    run, figures = run_bench(tmp_path, "squarer_hyst", COMPARATOR_STUB, names)
    assert set(figures) == set(names), run.stdout + run.stderr
    assert figures["onset_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["first_edge_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["hyst_mv"] == pytest.approx(6.0, abs=0.2)
    assert figures["gain_16m"] == pytest.approx(10.0, rel=0.01)
    assert figures["idd_rest_ua"] == pytest.approx(20.0, rel=0.01)
    # kT/C of the 660 ohm source on the 2 pF pin, referred back through the gain
    expected = 1e3 * math.sqrt(1.380649e-23 * 300.15 / 2e-12)
    assert figures["noise_mv"] == pytest.approx(expected, rel=0.05)


def test_deck_error_fails(tmp_path):
    broken = ".subckt xo_squarer xi clk_out vdd vss\nrbad xi\n.ends\n"
    run, figures = run_bench(tmp_path, "squarer", broken, ["duty_pct"])
    assert run.returncode != 0
    assert not figures
