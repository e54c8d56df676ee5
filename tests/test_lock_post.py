import math
import os

import pytest

from post_scripts import run_post, write_wrdata

VDD = 1.2
PERIOD = 62.5e-9
WAIT = 64 * PERIOD
RELEASE = 0.5e-6
LOCK = RELEASE + 6 * WAIT
STOP = LOCK + 4.5e-6
STEP = 1e-9
NAMES = ["xi", "idd", "locked", "amp_low", "sample", "clk", "c0", "c1", "c2", "c3", "c4", "leg", "diode", "diode_cap",
         "motional", "vneg", "clk_gated", "gate_latch", "xo", "mid"]
LEG_OFF = RELEASE + WAIT


def run_state(t, code=17, lock=LOCK, motional_locked=1e-3):
    waiting = t > RELEASE and (t - RELEASE) % WAIT > WAIT - 6 * PERIOD
    locked = t >= lock
    clock = VDD if (t / PERIOD) % 1 < 0.5 else 0.0
    # the gate closes in the low phase after the lock
    gate_open = t < lock + PERIOD / 2
    values = {
        "xi": 0.1 + (0.3 if locked else 0.5) * math.sin(2 * math.pi * t / PERIOD),
        "idd": -150e-6 if locked else -400e-6,
        "locked": VDD if locked else 0.0,
        "amp_low": 0.0,
        "sample": 0.0 if waiting and not locked else VDD,
        "clk": clock,
        "leg": VDD if t < RELEASE + WAIT else 0.0,
        "diode": 0.0,
        "diode_cap": 0.0,
        "motional": (motional_locked if locked else 2e-3) * math.sin(2 * math.pi * t / PERIOD),
        "vneg": -0.3,
        "clk_gated": clock if gate_open else 0.0,
        "gate_latch": VDD if gate_open else 0.0,
        "xo": 0.65 + 0.15 * math.sin(2 * math.pi * t / PERIOD),
        "mid": 0.06,
    }
    final = code if locked else 31
    values.update({f"c{bit}": VDD * (final >> bit & 1) for bit in range(5)})
    return values


def write(folder, state=run_state, names=NAMES, stop=STOP):
    write_wrdata(folder / "lock.dat", names, state, stop, STEP)
    (folder / "run.sp").write_text("* stand-in deck\n")
    os.utime(folder / "run.sp", (0, 0))


def post(folder):
    return run_post("post_lock.py", folder, SIGNOFF_VDD=VDD)


def test_known_lock(tmp_path):
    write(tmp_path)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["code"] == 17
    assert figures["lock_us"] == pytest.approx(LOCK * 1e6, abs=0.01)
    assert figures["wait_cycles"] == 64
    assert figures["peak_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["idd_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["idd_late_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["vneg_v"] == pytest.approx(-0.3, abs=1e-4)
    # 1 mA peak in 80 ohm: 40 uW; 2 mA at full drive: 160 uW
    assert figures["drive_locked_uw"] == pytest.approx(40, rel=0.01)
    assert figures["drive_full_uw"] == pytest.approx(160, rel=0.01)
    assert (figures["code_start"], figures["leg_on_start"]) == (31, 1)
    assert figures["gate_open_start"] == 1
    assert figures["logic_edges_missed"] == 0
    assert figures["logic_edges_locked"] == 0
    assert figures["shift_v"] == pytest.approx(0.59, abs=1e-3)
    assert figures["xo_mean_v"] == pytest.approx(0.65, abs=1e-3)
    assert figures["mid_mean_v"] == pytest.approx(0.06, abs=1e-6)
    assert figures["rail_settle_cycles"] == 0
    assert figures["rail_trial1_v"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["trial1_drift_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("idle, pumped", [(0.11, -0.3), (-0.3, 0.11)])
def test_rail_settling_after_the_leg_switches_off(tmp_path, idle, pumped):
    # 2-cycle time constant: a cycle's mean lies 0.41 V x 2 (1 - exp(-1/2)) exp(-k/2) from the end,
    # under 10 mV from cycle 7 on
    def state(t):
        values = run_state(t)
        if t < LEG_OFF:
            values["vneg"] = idle
        else:
            values["vneg"] = pumped + (idle - pumped) * math.exp(-(t - LEG_OFF) / (2 * PERIOD))
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["rail_settle_cycles"] == 7
    assert figures["rail_trial1_v"] == pytest.approx(pumped, abs=1e-4)


@pytest.mark.parametrize("slope", [-1e-3, 2e-3])
def test_first_trial_drift(tmp_path, slope):
    # the amplitude in the first trial moves by `slope` volts every 16 cycles
    def state(t):
        values = run_state(t)
        if LEG_OFF <= t < LEG_OFF + WAIT:
            amplitude = 0.35 + slope * (t - LEG_OFF) / (16 * PERIOD)
            values["xi"] = 0.1 + amplitude * math.sin(2 * math.pi * t / PERIOD)
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["trial1_drift_mv"] == pytest.approx(1e3 * slope, rel=0.05)


def test_missing_midpoint_column_fails(tmp_path):
    write(tmp_path, names=[name for name in NAMES if name != "mid"])
    code, figures = post(tmp_path)
    assert code != 0


def test_late_current_read_late(tmp_path):
    # a current that drops 2 us after the lock shows in the late window only
    def state(t):
        values = run_state(t)
        if t > LOCK + 2e-6:
            values["idd"] = -100e-6
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["idd_late_ua"] == pytest.approx(100, rel=1e-3)


def test_no_lock(tmp_path):
    write(tmp_path, lambda t: run_state(t, lock=2 * STOP))
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["locked"] == 0
    assert "peak_v" not in figures


def test_run_ending_too_soon_after_lock_fails(tmp_path):
    write(tmp_path, stop=LOCK + 1e-6)
    code, figures = post(tmp_path)
    assert code != 0


def test_missing_rail_column_fails(tmp_path):
    write(tmp_path, names=[name for name in NAMES if name != "vneg"])
    code, figures = post(tmp_path)
    assert code != 0


def test_missing_gated_clock_column_fails(tmp_path):
    write(tmp_path, names=[name for name in NAMES if name != "clk_gated"])
    code, figures = post(tmp_path)
    assert code != 0


def test_gate_left_open_after_lock(tmp_path):
    def state(t):
        values = run_state(t)
        values["clk_gated"] = values["clk"]
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    # 4.5 us after the lock is 72 clock periods
    assert figures["logic_edges_locked"] == pytest.approx(72, abs=1)


def test_logic_clock_at_half_rate(tmp_path):
    def state(t):
        values = run_state(t)
        if (t / PERIOD) % 2 >= 1:
            values["clk_gated"] = 0.0
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    # half of the 392 edges up to the lock
    assert figures["logic_edges_missed"] == pytest.approx(LOCK / PERIOD / 2, abs=1)


def test_gate_closed_at_start(tmp_path):
    def state(t):
        values = run_state(t)
        if t < PERIOD:
            values["gate_latch"] = 0.0
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["gate_open_start"] == 0


def test_gate_latch_undecided_at_start_fails(tmp_path):
    def state(t):
        values = run_state(t)
        if t < PERIOD:
            values["gate_latch"] = VDD / 2
        return values
    write(tmp_path, state)
    code, figures = post(tmp_path)
    assert code != 0
