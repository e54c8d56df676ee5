"""Known answers for the detector, comparator and trip benches, run on ideal stand-ins of the cells."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# xi reaches the pin through 660 ohm and 2 pF
PIN = 1 / math.sqrt(1 + (2 * math.pi * 16e6 * 660 * 2e-12) ** 2)
# the threshold the comparator deck applies
VREF = float(re.search(r"vref_v=([0-9.]+)", (ROOT / "benches" / "comparator.sp").read_text()).group(1))

# det = rep + gain * crest + bend * (crest - centre)^2, where the crest of xi
# comes from the mean of its rectified value behind three 50 ns poles, which
# leave 0.1 mV of ripple; rep sits at 0.3 V behind 20 kohm
PEAK_STUB = """\
.subckt xo_peak xi det rep det_rst pbias vdd vss
vrep rep_source vss 0.3
rrep rep_source rep 20k
crep rep vss {rep_cap}
brect rect vss v = abs(v(xi) - 0.1)
rpole1 rect pole1 1k
cpole1 pole1 vss 50p
bbuffer1 buffer1 vss v = v(pole1)
rpole2 buffer1 pole2 1k
cpole2 pole2 vss 50p
bbuffer2 buffer2 vss v = v(pole2)
rpole3 buffer2 smooth 1k
cpole3 smooth vss 50p
bdet det vss v = v(rep) + {gain}*1.5707963*v(smooth) + {bend}*(1.5707963*v(smooth) - {centre})^2
isupply vdd vss 4u
.ends
"""

# The decision is taken in the first 7 ns of the strobe, before a step 21 ns
# later kicks rep through kick_cap. The trip sits offset + slope *
# (rep - 0.3) above rep + vref, and sample high clears the output.
COMP_STUB = """\
.subckt xo_comp det rep vref sample strobe cmp_out vdd vss
rfast strobe fast 10k
cfast fast vss 1p
rslow strobe slow 30k
cslow slow vss 1p
bwant want vss v = v(det) - v(rep) - v(vref) - ({offset} + {slope}*(v(rep) - 0.3)) > 0 ? 1 : 0
bopen open vss v = v(strobe) > 0.5*v(vdd) ? (v(fast) < 0.5*v(vdd) ? 1 : 0) : 0
bstate vss state i = v(open) * 1e-2 * (v(want) - v(state))
cstate state vss 0.1p
bout cmp_out vss v = {clear} ? 0 : v(state)*v(vdd)
bkick kick vss v = 0.5*v(vdd)*(1 + tanh((v(slow) - 0.5*v(vdd))/0.005))
ckick kick rep {kick_cap}
.ends
"""

LOAD_STUB = """\
.subckt xo_comp det rep vref sample strobe cmp_out vdd vss
cload det vss 10f
rout cmp_out vss 1meg
.ends
"""


def kit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        pytest.fail("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    sg13g2 = Path(root) / "ihp-sg13g2"
    if not sg13g2.is_dir():
        pytest.fail(f"no ihp-sg13g2 under PDK_ROOT={root}")
    return Path(root), sg13g2


def run_deck(tmp_path, bench, cells, timeout=600):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    pdk_root, sg13g2 = kit()
    models = sg13g2 / "libs.tech/ngspice/models"
    stdcells = sg13g2 / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    header = [lines[0], ".param vdd=1.2", ".temp 27",
              f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
              f".lib {models}/cornerCAP.lib cap_typ", f".include {stdcells}"]
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "deck.sp").write_text("\n".join(header + [".include cells.spice"] + lines[1:]) + "\n")
    shutil.copy(sg13g2 / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path,
                            timeout=timeout, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                                  "PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2",
                                                  "HOME": str(tmp_path)})
    figures = {name: float(value) for name, value in
               re.findall(r"^([a-z_0-9]+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def peak_stub(gain=1.0, bend=0.0, centre=0.31, rep_cap="1p"):
    return PEAK_STUB.format(gain=gain, bend=bend, centre=centre, rep_cap=rep_cap)


def comp_stub(offset=0.0, slope=0.0, kick_cap="10f", clear="v(sample) > 0.5*v(vdd)"):
    return COMP_STUB.format(offset=offset, slope=slope, kick_cap=kick_cap, clear=clear)


def mean_rectified(level, amplitude, points=20000):
    return sum(abs(level + amplitude * math.sin(2 * math.pi * (index + 0.5) / points))
               for index in range(points)) / points


# detector bench

def test_detector_ideal_crest_reads_zero_error(tmp_path):
    result, figures = run_deck(tmp_path, "detector.sp", peak_stub() + LOAD_STUB)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["crest_err_mv"] < 1.0
    assert figures["rep_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(4.0, rel=1e-3)
    # the mean step moves the rectified mean by a known amount, in either direction
    amplitude = 0.31 * PIN
    step = (math.pi / 2 * mean_rectified(0.25, amplitude) - amplitude) * 1000
    assert figures["step_err_16_mv"] == pytest.approx(step, rel=0.02)
    assert figures["step_up_err_16_mv"] == pytest.approx(step, rel=0.02)
    assert figures["step_err_mv"] == pytest.approx(step, rel=0.03)


def test_detector_gain_of_two(tmp_path):
    result, figures = run_deck(tmp_path, "detector.sp", peak_stub(gain=2.0) + LOAD_STUB)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["gain"] == pytest.approx(2.0, abs=0.02)
    assert figures["crest_err_mv"] == pytest.approx(400 * PIN, rel=0.01)
    assert figures["crest_err_025_mv"] == pytest.approx(250 * PIN, rel=0.01)


@pytest.mark.parametrize("centre, worst", [(0.25, "crest_err_040_mv"), (0.40, "crest_err_025_mv")])
def test_detector_worst_crest_error_in_both_orders(tmp_path, centre, worst):
    result, figures = run_deck(tmp_path, "detector.sp", peak_stub(bend=2.0, centre=centre * PIN) + LOAD_STUB)
    assert result.returncode == 0, result.stdout[-2000:]
    expected = 2.0 * (0.15 * PIN) ** 2 * 1000
    assert figures[worst] == pytest.approx(expected, rel=0.02)
    assert figures["crest_err_mv"] == pytest.approx(expected, rel=0.02)


def test_detector_fails_without_the_cell(tmp_path):
    result, figures = run_deck(tmp_path, "detector.sp", LOAD_STUB)
    assert result.returncode != 0
    assert "gain" not in figures


def test_detector_fails_on_a_garbled_cell(tmp_path):
    broken = peak_stub().replace("v = v(rep) + ", "v = v(rep) + + (")
    result, figures = run_deck(tmp_path, "detector.sp", broken + LOAD_STUB)
    assert result.returncode != 0
    assert "crest_err_mv" not in figures


# comparator bench

# a 10 fF kick on rep against the bench's 1 pF hold copy, and against the
# stand-in's own cap in the run with xo_peak; the larger one is kick_mv
BENCH_KICK = 1.2 * 10e-15 / (10e-15 + 1.018e-12) * 1000


@pytest.mark.parametrize("offset, rep_cap, peak_kick", [(0.004, 2e-12, 1.2 * 10 / 2010 * 1000),
                                                        (-0.004, 0.5e-12, 1.2 * 10 / 510 * 1000)])
def test_comparator_trip_and_kick(tmp_path, offset, rep_cap, peak_kick):
    result, figures = run_deck(tmp_path, "comparator.sp", peak_stub(rep_cap=rep_cap) + comp_stub(offset, 0.03))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["trip_err_020_mv"] == pytest.approx(offset * 1000 - 3, abs=0.3)
    assert figures["trip_err_030_mv"] == pytest.approx(offset * 1000, abs=0.3)
    assert figures["trip_err_040_mv"] == pytest.approx(offset * 1000 + 3, abs=0.3)
    # the worst sits at 0.4 V for the positive offset and at 0.2 V for the negative one
    assert figures["trip_err_mv"] == pytest.approx(7.0, abs=0.3)
    assert figures["amp_trip_v"] == pytest.approx(VREF + offset, abs=0.6e-3)
    assert figures["kick_sources_mv"] == pytest.approx(BENCH_KICK, rel=0.05)
    # rep relaxes with 10 ns against the 0.25 ns kick edge at 0.5 pF, so that peak reads a little low
    assert figures["kick_peak_mv"] == pytest.approx(peak_kick, rel=0.1)
    assert figures["kick_mv"] == pytest.approx(max(BENCH_KICK, peak_kick), rel=0.1)
    assert figures["kick_mv"] == max(figures["kick_sources_mv"], figures["kick_peak_mv"])


def test_comparator_fails_outside_the_window(tmp_path):
    result, figures = run_deck(tmp_path, "comparator.sp", peak_stub() + comp_stub(offset=0.06))
    assert result.returncode != 0
    assert "trip_err_mv" not in figures


def test_comparator_fails_when_sample_does_not_clear(tmp_path):
    result, figures = run_deck(tmp_path, "comparator.sp", peak_stub() + comp_stub(clear="0"))
    assert result.returncode != 0
    assert "stayed high" in result.stdout


# trip bench

# the threshold the trip deck applies through its 10 kohm
TRIP_VREF = float(re.search(r"^Vref vref_source 0 ([0-9.]+)$", (ROOT / "benches" / "trip.sp").read_text(),
                            re.M).group(1))


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_trip_reads_the_comparator_threshold(tmp_path, offset):
    result, figures = run_deck(tmp_path, "trip.sp", peak_stub() + comp_stub(offset))
    assert result.returncode == 0, result.stdout[-2000:]
    # the ramp climbs 1 mV a frame and the figure sits between the last 0 and the first 1
    assert figures["amp_trip_v"] == pytest.approx(TRIP_VREF + offset, abs=0.7e-3)


def test_trip_divides_by_the_detector_gain(tmp_path):
    result, figures = run_deck(tmp_path, "trip.sp", peak_stub(gain=1.2) + comp_stub())
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["amp_trip_v"] == pytest.approx(TRIP_VREF / 1.2, abs=0.7e-3)


def test_trip_fails_above_the_ramp(tmp_path):
    result, figures = run_deck(tmp_path, "trip.sp", peak_stub() + comp_stub(offset=0.1))
    assert result.returncode != 0
    assert "amp_trip_v" not in figures


def test_trip_fails_below_the_ramp(tmp_path):
    result, figures = run_deck(tmp_path, "trip.sp", peak_stub() + comp_stub(offset=-0.1))
    assert result.returncode != 0
    assert "amp_trip_v" not in figures


def test_trip_fails_when_sample_does_not_clear(tmp_path):
    result, figures = run_deck(tmp_path, "trip.sp", peak_stub() + comp_stub(clear="0"))
    assert result.returncode != 0
    assert "stayed high" in result.stdout
    assert "amp_trip_v" not in figures


def test_trip_fails_without_the_detector(tmp_path):
    result, figures = run_deck(tmp_path, "trip.sp", comp_stub())
    assert result.returncode != 0
    assert "amp_trip_v" not in figures


# kit

def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit()


def test_wrong_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="no ihp-sg13g2"):
        kit()
