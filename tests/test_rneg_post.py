import math

import pytest

from post_scripts import run_post, write_wrdata

PERIOD = 62.5e-9
STOP = 40 * PERIOD
STEP = PERIOD / 200
NAMES = ["xi", "xo", "arm", "clk", "xo_die", "vneg", "vdd", "nfloor", "nleg", "nb0", "nb1", "nb2", "nb3", "nb4"]
ARM = 50e-6


def state(rneg, reactance=-1000.0, rail=0.11, drains=None, rail_slope=0.0):
    """Pins whose voltage across them is -rneg times the drive current, plus a part in
    quadrature that must not leak into the figure."""
    drains = drains or {}

    def values(t):
        w = 2 * math.pi * t / PERIOD
        current = ARM * math.sin(w)
        across = -rneg * current - reactance * ARM * math.cos(w)
        result = {"xi": 0.4 + across / 2, "xo": 0.7 - across / 2, "arm": current,
                  "clk": 1.2 if (t / PERIOD) % 1 < 0.5 else 0.0, "xo_die": 0.7, "vneg": rail + rail_slope * t,
                  "vdd": 1.2}
        for name in ["nfloor", "nleg", "nb0", "nb1", "nb2", "nb3", "nb4"]:
            result[name] = drains.get(name, 0.5)
        return result
    return values


def write(folder, values, idle_rneg=700.0, idle_dac=0.35):
    write_wrdata(folder / "rneg.dat", NAMES, values, STOP, STEP)
    (folder / "idle.txt").write_text(f"dac_vsd_idle_v = {idle_dac}\nrneg_idle_ohm = {idle_rneg}\n")


def test_known_negative_resistance(tmp_path):
    write(tmp_path, state(600.0))
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["rneg_clocked_ohm"] == pytest.approx(600.0, rel=1e-3)
    assert figures["arm_ua"] == pytest.approx(50.0, rel=1e-3)
    assert figures["clock_edges"] == 16
    assert figures["vneg_clocked_v"] == pytest.approx(0.11, abs=1e-6)


def test_swapped_sign_reads_positive_resistance(tmp_path):
    # a lossy core: the voltage in phase with the drive reads as negative Rneg
    write(tmp_path, state(-300.0))
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["rneg_clocked_ohm"] == pytest.approx(-300.0, rel=1e-3)


@pytest.mark.parametrize("clocked, idle", [(450.0, 700.0), (700.0, 450.0)])
def test_lesser_of_idle_and_clocked(tmp_path, clocked, idle):
    write(tmp_path, state(clocked), idle_rneg=idle)
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["rneg_ohm"] == pytest.approx(min(clocked, idle), rel=1e-3)


@pytest.mark.parametrize("high, other", [("nleg", "nb4"), ("nb4", "nleg")])
def test_dac_headroom_takes_the_highest_drain(tmp_path, high, other):
    write(tmp_path, state(600.0, drains={high: 0.95, other: 0.9}), idle_dac=0.4)
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["dac_vsd_clocked_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["dac_vsd_min_v"] == pytest.approx(0.25, abs=1e-6)


def test_idle_headroom_when_lower(tmp_path):
    write(tmp_path, state(600.0), idle_dac=0.2)
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["dac_vsd_min_v"] == pytest.approx(0.2, abs=1e-6)


def test_missing_idle_figures_fail(tmp_path):
    write(tmp_path, state(600.0))
    (tmp_path / "idle.txt").unlink()
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_idle_figures_fail(tmp_path):
    write(tmp_path, state(600.0))
    (tmp_path / "idle.txt").write_text("rneg_idle_ohm = lots\n")
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code != 0 and not figures


def test_missing_data_fails(tmp_path):
    write(tmp_path, state(600.0))
    (tmp_path / "rneg.dat").unlink()
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("slope", [1e4, -1e4])
def test_moving_rail_fails(tmp_path, slope):
    # 10 mV a microsecond: the two last windows of 16 cycles differ by 10 mV
    write(tmp_path, state(600.0, rail_slope=slope))
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code != 0 and not figures


def test_slow_rail_drift_is_read(tmp_path):
    write(tmp_path, state(600.0, rail_slope=2e3))
    code, figures = run_post("post_rneg.py", tmp_path)
    assert code == 0
    assert figures["rail_drift_mv"] == pytest.approx(2.0, rel=1e-2)
