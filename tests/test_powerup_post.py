import math

import pytest

from post_scripts import run_post, write_wrdata

STOP = 80e-6
STEP = 20e-9
NAMES = ["xi", "vb", "sb", "vneg"]


def settling(t, final, start, tau):
    return final + (start - final) * math.exp(-t / tau)


def write(folder, state, names=NAMES):
    write_wrdata(folder / "powerup.dat", names, state, STOP, STEP)


def post(folder, clock):
    return run_post("post_powerup.py", folder, SIGNOFF_CLOCK=clock)


def idle(t):
    # xi settles last: 0.4 V exp(-t / 4 us) = 10 mV at 4 us x ln 40
    return {"xi": settling(t, 0.5, 0.0, 4e-6), "vb": settling(t, 0.6, 0.0, 1e-6),
            "sb": settling(t, 0.6, 0.0, 2e-6), "vneg": settling(t, 0.1, 0.0, 1e-6)}


def test_idle_rail_and_settling(tmp_path):
    write(tmp_path, idle)
    code, figures = post(tmp_path, 0)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(4 * math.log(50), rel=0.02)
    assert figures["vneg_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["ring_mv"] == pytest.approx(0.0, abs=0.01)
    assert "rail_us" not in figures


def test_rail_settling_counts(tmp_path):
    def state(t):
        values = idle(t)
        values["vneg"] = settling(t, 0.1, 0.0, 10e-6)
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path, 0)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(10 * math.log(10), rel=0.02)


def test_clocked_rail(tmp_path):
    # the rail falls to -0.3 V with a 5 us time constant after a 2 us start: 80% at 2 + 5 ln 5 us
    def state(t):
        values = idle(t)
        values["xi"] = 0.3 + 0.4 * math.sin(2 * math.pi * 16e6 * t)
        values["vneg"] = 0.0 if t < 2e-6 else -0.3 * (1 - math.exp(-(t - 2e-6) / 5e-6))
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path, 1)
    assert code == 0
    assert figures["rail_us"] == pytest.approx(2 + 5 * math.log(5), rel=0.02)
    assert figures["vneg_v"] == pytest.approx(-0.3, abs=1e-3)
    assert "settle_us" not in figures


def test_clocked_rail_that_never_falls_fails(tmp_path):
    write(tmp_path, idle)
    code, figures = post(tmp_path, 1)
    assert code != 0
    assert not figures


def test_missing_rail_column_fails(tmp_path):
    write(tmp_path, idle, names=NAMES[:3])
    code, figures = post(tmp_path, 0)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, figures = post(tmp_path, 0)
    assert code != 0
