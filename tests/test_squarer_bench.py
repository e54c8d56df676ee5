import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import run_squarer  # noqa: E402
from run_squarer import BenchError  # noqa: E402

DUTY_DECK = ROOT / "benches/squarer.sp"
HYST_DECK = ROOT / "benches/squarer_hyst.sp"

# Stand-ins for the cell with known answers. The clock crosses vdd/2 in the
# middle of its 0.2 ns edges, so the high time at vdd/2 is width + 0.2 ns.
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


def stub(tmp_path, text, **values):
    path = tmp_path / "stub.spice"
    path.write_text(text.format(**values) if values else text)
    return path


def pulse_stub(tmp_path, duty, period=62.5e-9):
    width = duty * period - 0.2e-9
    return stub(tmp_path, PULSE_STUB.replace("{width}", f"{width:.6e}").replace("{period}", f"{period:.6e}"))


# deck preparation

def test_prepare_keeps_title_and_adds_corner(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("")
    text = run_squarer.prepare_deck(DUTY_DECK.read_text(), "ss_cold", cell, amp=0.25)
    lines = text.splitlines()
    assert lines[0] == DUTY_DECK.read_text().splitlines()[0]
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_wcs") for line in lines)
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert ".param amp=0.25" in lines
    assert ".param amp=0.3" not in lines
    assert f".include {cell.resolve()}" in lines
    assert any("sg13g2_stdcell.spice" in line for line in lines)


def test_prepare_drops_the_deck_own_models_and_cell(tmp_path):
    deck = "* title\n.lib /x/cornerMOSlv.lib mos_ff\n.include old/xo_squarer.spice\n.param amp=0.3\n.end\n"
    text = run_squarer.prepare_deck(deck, "tt", tmp_path / "cell.spice", amp=0.4)
    assert "mos_ff" not in text
    assert "old/xo_squarer.spice" not in text
    assert "mos_tt" in text


def test_prepare_needs_amp_line(tmp_path):
    with pytest.raises(BenchError, match="amp"):
        run_squarer.prepare_deck("* title\n.end\n", "tt", tmp_path / "cell.spice", amp=0.3)


def test_prepare_rejects_unknown_corner(tmp_path):
    with pytest.raises(BenchError, match="nokit"):
        run_squarer.prepare_deck(DUTY_DECK.read_text(), "nokit", tmp_path / "cell.spice", amp=0.3)


def test_prepare_needs_title():
    with pytest.raises(BenchError, match="title"):
        run_squarer.prepare_deck("", "tt", "cell.spice")


# figure parsing

def test_parse_figures():
    text = "noise\nduty_pct = 49.5\nidd_ua = 12.25\nperiod_ns = 62.5\n"
    figures = run_squarer.parse_figures(text, run_squarer.DUTY_FIGURES)
    assert figures == {"duty_pct": 49.5, "idd_ua": 12.25, "period_ns": 62.5}


@pytest.mark.parametrize("text, message", [
    ("duty_pct = 49.5\nidd_ua = 12.25\n", "missing"),
    ("duty_pct = abc\nidd_ua = 12.25\nperiod_ns = 62.5\n", "not a number"),
    ("duty_pct = 49.5\nduty_pct = 50.5\nidd_ua = 1\nperiod_ns = 62.5\n", "twice"),
    ("squarer measurement failed\nduty_pct = 49.5\nidd_ua = 1\nperiod_ns = 62.5\n", "failed"),
    ("", "missing"),
])
def test_parse_figures_rejects(text, message):
    with pytest.raises(BenchError, match=message):
        run_squarer.parse_figures(text, run_squarer.DUTY_FIGURES)


# worst cases and limits

def duty_row(corner, amp, duty, idd=10.0):
    return {"corner": corner, "amp": amp, "duty_pct": duty, "idd_ua": idd}


def hyst_row(corner, hyst, first, noise):
    return {"corner": corner, "hyst_mv": hyst, "first_edge_mv": first, "noise_mv": noise}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_extremes_in_either_order(order):
    rows = [duty_row("tt", 0.25, 47.0), duty_row("ss_cold", 0.4, 53.5), duty_row("ff_hot", 0.25, 50.0)][::order]
    assert run_squarer.worst(rows, "duty_pct", min)["corner"] == "tt"
    assert run_squarer.worst(rows, "duty_pct", max)["corner"] == "ss_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        run_squarer.worst([], "duty_pct", min)


def test_check_passes_good_results():
    assert run_squarer.check([duty_row("tt", 0.25, 50.0)], [hyst_row("tt", 5.0, 2.5, 0.06)]) == []


@pytest.mark.parametrize("duty_rows, hyst_rows", [
    ([duty_row("tt", 0.25, 44.9)], [hyst_row("tt", 5.0, 2.5, 0.06)]),
    ([duty_row("ff_hot", 0.4, 55.1)], [hyst_row("tt", 5.0, 2.5, 0.06)]),
    ([duty_row("tt", 0.25, 50.0, idd=41.0)], [hyst_row("tt", 5.0, 2.5, 0.06)]),
    ([duty_row("tt", 0.25, 50.0)], [hyst_row("ss_cold", 10.5, 5.0, 0.06)]),
    ([duty_row("tt", 0.25, 50.0)], [hyst_row("tt", 5.0, 0.5, 0.06)]),
    ([], [hyst_row("tt", 5.0, 2.5, 0.06)]),
    ([duty_row("tt", 0.25, 50.0)], []),
])
def test_check_flags_violations(duty_rows, hyst_rows):
    assert run_squarer.check(duty_rows, hyst_rows)


def test_idd_limit_applies_at_tt_only():
    assert run_squarer.check([duty_row("ff_hot", 0.25, 50.0, idd=45.0)], [hyst_row("tt", 5.0, 2.5, 0.06)]) == []


# the decks themselves, on stand-ins with known answers

@pytest.mark.parametrize("duty", [0.30, 0.70])
def test_duty_deck_measures_a_known_clock(tmp_path, duty):
    figures = run_squarer.run_deck(DUTY_DECK, "tt", pulse_stub(tmp_path, duty), tmp_path / "run",
                                   run_squarer.DUTY_FIGURES, amp=0.3)
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=0.01)
    assert figures["period_ns"] == pytest.approx(62.5, abs=0.01)


def test_duty_deck_rejects_a_wrong_frequency(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        run_squarer.run_deck(DUTY_DECK, "tt", pulse_stub(tmp_path, 0.5, period=125e-9), tmp_path / "run",
                             run_squarer.DUTY_FIGURES, amp=0.3)


def test_hyst_deck_measures_a_known_threshold(tmp_path):
    figures = run_squarer.run_deck(HYST_DECK, "tt", stub(tmp_path, COMPARATOR_STUB), tmp_path / "run",
                                   run_squarer.HYST_FIGURES)
    assert figures["onset_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["first_edge_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["hyst_mv"] == pytest.approx(6.0, abs=0.2)
    assert figures["gain_16m"] == pytest.approx(10.0, rel=0.01)
    assert figures["idd_rest_ua"] == pytest.approx(20.0, rel=0.01)
    # kT/C of the 660 ohm source on the 2 pF pin, referred back through the gain
    expected = 1e3 * math.sqrt(1.380649e-23 * 300.15 / 2e-12)
    assert figures["noise_mv"] == pytest.approx(expected, rel=0.05)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="netlist"):
        run_squarer.run_deck(DUTY_DECK, "tt", tmp_path / "absent.spice", tmp_path / "run",
                             run_squarer.DUTY_FIGURES, amp=0.3)


def test_deck_error_fails(tmp_path):
    broken = stub(tmp_path, ".subckt xo_squarer xi clk_out vdd vss\nrbad xi\n.ends\n")
    with pytest.raises(BenchError):
        run_squarer.run_deck(DUTY_DECK, "tt", broken, tmp_path / "run", run_squarer.DUTY_FIGURES, amp=0.3)
