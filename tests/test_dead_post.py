import math

import pytest

from post_scripts import run_post, write_wrdata

VDD = 1.2
RELEASE = 0.5e-6
STOP = 3.5e-6
STEP = 5e-9
NAMES = ["xi", "rst_n", "leg", "locked", "clk", "c0", "c1", "c2", "c3", "c4"]


def held(t):
    return {"xi": 0.34, "rst_n": VDD if t > RELEASE else 0.0, "leg": VDD, "locked": 0.0, "clk": 0.0,
            **{f"c{bit}": VDD for bit in range(5)}}


def write(folder, state, stop=STOP):
    write_wrdata(folder / "dead.dat", NAMES, state, stop, STEP)


def post(folder):
    return run_post("post_dead.py", folder, SIGNOFF_VDD=VDD)


def test_held_state(tmp_path):
    write(tmp_path, held)
    code, figures = post(tmp_path)
    assert code == 0
    assert (figures["code"], figures["leg_on"], figures["locked"]) == (31, 1, 0)
    assert (figures["code_start"], figures["leg_on_start"]) == (31, 1)
    assert (figures["reset_code_min"], figures["reset_code_max"], figures["reset_leg_on_min"]) == (31, 31, 1)
    assert figures["clock_edges"] == 0


@pytest.mark.parametrize("early, late", [(31, 0), (0, 31)])
def test_reset_code_range_in_both_orders(tmp_path, early, late):
    def state(t):
        values = held(t)
        code = early if t < 0.2e-6 else late
        values.update({f"c{bit}": VDD * (code >> bit & 1) for bit in range(5)})
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    assert (figures["reset_code_min"], figures["reset_code_max"]) == (0, 31)
    assert figures["code_start"] == early
    assert figures["code"] == late


def test_lock_that_falls_again_counts(tmp_path):
    def state(t):
        values = held(t)
        values["locked"] = VDD if 1e-6 < t < 1.5e-6 else 0.0
        return values
    write(tmp_path, state)
    assert post(tmp_path)[1]["locked"] == 1


def test_clock_and_swing(tmp_path):
    period = 62.5e-9

    def state(t):
        values = held(t)
        values["xi"] = 0.3 + 0.05 * math.sin(2 * math.pi * t / period)
        values["clk"] = VDD if t > RELEASE and (t / period) % 1 < 0.5 else 0.0
        return values
    write(tmp_path, state)
    figures = post(tmp_path)[1]
    assert figures["peak_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["clock_edges"] == pytest.approx((STOP - RELEASE) / period, abs=1)


def test_bit_between_rails_fails(tmp_path):
    def state(t):
        values = held(t)
        values["c2"] = VDD / 2 if 0.1e-6 < t < 0.2e-6 else VDD
        return values
    write(tmp_path, state)
    assert post(tmp_path) == (1, {})


def test_reset_never_released_fails(tmp_path):
    def state(t):
        return held(t) | {"rst_n": 0.0}
    write(tmp_path, state)
    assert post(tmp_path)[0] == 1


def test_short_run_fails(tmp_path):
    write(tmp_path, held, stop=1.5e-6)
    assert post(tmp_path)[0] == 1


def test_missing_and_garbled_data_fail(tmp_path):
    assert post(tmp_path)[0] == 1
    (tmp_path / "dead.dat").write_text("0 1 0 2\n1e-9 x\n")
    assert post(tmp_path)[0] == 1
