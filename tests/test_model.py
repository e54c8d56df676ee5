"""Known answers of the model of errors and noise, and its block-result readers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402
import envelope  # noqa: E402
import nerite_model  # noqa: E402
import search  # noqa: E402


def constant(value):
    return envelope.Curve([0.01, 1.0], [value, value])


def limiting(scale):
    """Rneg = scale / A, which settles at A = scale / Rm."""
    amplitudes = np.logspace(-3, 0.5, 40)
    return envelope.Curve(amplitudes, scale / amplitudes)


# Envelope

@pytest.mark.parametrize("rneg", [480.0, 130.0])
def test_constant_rneg_grows_at_the_analytic_rate(rneg):
    duration = 200e-6
    expected = 1e-6 * math.exp((rneg - envelope.RM) * duration / (2 * envelope.LM))
    assert envelope.grow(1e-6, constant(rneg), duration) == pytest.approx(expected, rel=1e-6)


def test_lm_follows_from_16_mhz_and_5_ff():
    assert envelope.LM == pytest.approx(19.79e-3, rel=1e-3)
    assert envelope.Q == pytest.approx(24870, rel=1e-3)


def test_rneg_below_rm_never_starts():
    weak = constant(60.0)
    assert envelope.settled(weak) == 0.0
    assert envelope.grow(1e-6, weak, 1e-3) < 1e-6
    assert envelope.time_to(1e-6, 0.02, weak, limit=5e-3) is None
    run = envelope.calibrate(None, weak, 0.3, 11, 1e-6, 0.02)
    assert run["code"] is None


def test_settled_amplitude_meets_rm():
    assert envelope.settled(limiting(80.0 * 0.3)) == pytest.approx(0.3, rel=1e-4)
    assert envelope.settled(limiting(80.0 * 0.45)) == pytest.approx(0.45, rel=1e-4)


def test_surface_interpolates_linearly_in_current():
    surface = envelope.Surface({1e-4: constant(100.0), 2e-4: constant(300.0)}, [1.5e-4] * 32)
    assert surface.at_code(5)(0.2) == pytest.approx(200.0)
    # beyond the last curve the amplitude scales with the current
    scaled = envelope.Surface({1e-4: limiting(8.0), 2e-4: limiting(16.0)}, [0.0] * 32)
    assert envelope.settled(scaled.at_current(4e-4)) == pytest.approx(0.4, rel=1e-3)
    assert envelope.settled(scaled.at_current(0.5e-4)) == pytest.approx(0.05, rel=1e-3)
    assert envelope.settled(scaled.at_current(1.5e-4)) == pytest.approx(0.15, rel=2e-2)


def test_curve_extrapolates_as_a_power_above_the_last_level():
    curve = envelope.Curve([0.1, 0.2], [200.0, 100.0])
    assert curve(0.4) == pytest.approx(50.0, rel=1e-6)
    assert curve(0.05) == pytest.approx(200.0)


def test_reading_takes_the_crest_held_from_three_quarters():
    falling = limiting(80.0 * 0.3)
    cycles = 2 ** 9
    end, read = envelope.reading(0.6, falling, cycles)
    assert read > end
    assert read == pytest.approx(envelope.grow(0.6, falling, 0.75 * cycles * envelope.PERIOD))
    end, read = envelope.reading(0.1, falling, cycles)
    assert read == end


def synthetic_surface(peaks_at_31, peaks_at_0=0.15):
    """Curves whose settled peaks rise linearly with code, DAC linear in code."""
    currents = [50e-6 + 4e-6 * code for code in range(32)]
    low, high = currents[0], currents[31]
    curves = {low: limiting(envelope.RM * peaks_at_0), high: limiting(envelope.RM * peaks_at_31)}
    return envelope.Surface(curves, currents)


def test_settled_search_gives_the_table_code():
    surface = synthetic_surface(0.49)
    peaks = [envelope.settled(surface.at_code(code)) for code in range(32)]
    assert all(b > a for a, b in zip(peaks, peaks[1:]))
    full = limiting(envelope.RM * 0.7)
    for trip in [0.2, 0.3137, 0.41]:
        expected = search.expected_lock(peaks, trip)
        run = envelope.calibrate(surface, full, trip, 11, 1e-6, 0.02)
        assert (run["code"], run["amp_low"]) == expected
        assert peaks[run["code"]] >= trip > peaks[run["code"] - 1]


def test_search_edges_lowest_code_and_amp_low():
    amplitudes = [0.15 + 0.01 * code for code in range(32)]
    assert search.expected_lock(amplitudes, 0.1) == (1, False)
    assert search.expected_lock(amplitudes, 0.9) == (31, True)
    assert search.expected_lock(amplitudes, 0.305) == (16, False)
    trials, _, _ = search.run_search(lambda code: True)
    assert trials == [16, 8, 4, 2, 1]


def test_short_wait_reads_an_unsettled_trial():
    surface = synthetic_surface(0.49)
    full = limiting(envelope.RM * 0.7)
    peaks = [envelope.settled(surface.at_code(code)) for code in range(32)]
    trip = (peaks[16] + peaks[17]) / 2
    assert envelope.calibrate(surface, full, trip, 11, 1e-6, 0.02)["code"] == 17
    # 32-cycle waits end before the full crystal has grown, so every trial fails
    run = envelope.calibrate(surface, full, trip, 0, 1e-6, 0.02)
    assert (run["code"], run["amp_low"]) == (31, True)


def test_leeson_known_answer():
    noise = 1e-17
    current = 1e-3
    expected = 10 * math.log10((noise + 4 * envelope.BOLTZMANN * 300 * 80) / (current * 80) ** 2
                               * (1 + (16e6 / (2 * envelope.Q * 1e3)) ** 2) * (1 + 10e3 / 1e3))
    assert envelope.leeson_dbc(1e3, noise, current, 10e3, 300) == pytest.approx(expected)
    # the motional current squared: twice the current lowers the noise by 6 dB
    assert (envelope.leeson_dbc(1e3, noise, current, 0, 300)
            - envelope.leeson_dbc(1e3, noise, 2 * current, 0, 300)) == pytest.approx(6.0206, abs=1e-3)


# Block results

def write_wrdata(path, time, vectors):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {vector[k]:.12e}" for vector in vectors) + "\n")


@pytest.mark.parametrize("rneg,amplitude", [(150.0, 0.3), (-40.0, 0.12)])
def test_rneg_levels_reads_a_known_impedance(tmp_path, rneg, amplitude):
    period = blocks.PERIOD
    time = np.arange(0, 16 * period, period / 200)
    omega = 2 * np.pi / period
    level = 0.6e-3
    arm = level * np.sin(omega * time)
    # across the pins: -Rneg in phase with the arm current plus a reactive part
    across = -rneg * arm + 500 * level * np.cos(omega * time)
    xi = 0.1 + amplitude * np.sin(omega * time + 0.3)
    path = tmp_path / "rneg.dat"
    write_wrdata(path, time, [xi, across, np.zeros_like(time), np.full_like(time, level)])
    (found,) = nerite_model.rneg_levels(path, [16 * period - period / 200], [level])
    assert found[0] == pytest.approx(amplitude, rel=2e-3)
    assert found[1] == pytest.approx(rneg, rel=1e-3)


def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        nerite_model.rneg_levels(tmp_path / "none.dat", [1e-6], [1e-3])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(short, 4)


def test_trip_point_between_the_last_zero_and_the_first_one():
    frames = [(0.30, 0.30, False), (0.31, 0.31, False), (0.32, 0.33, True), (0.33, 0.34, True)]
    assert nerite_model.trip_point(frames) == pytest.approx((0.315, 0.32))
    with pytest.raises(nerite_model.ModelError):
        nerite_model.trip_point([(0.3, 0.3, False), (0.31, 0.31, False)])
    with pytest.raises(nerite_model.ModelError):
        nerite_model.trip_point([(0.3, 0.3, True), (0.31, 0.31, True)])
    with pytest.raises(nerite_model.ModelError):
        nerite_model.trip_point([(0.3, 0.3, False), (0.31, 0.31, True), (0.32, 0.32, False)])
    # a 1 and then a 0 once more near the trip: the middle of the mixed frames
    mixed = [(0.30, 0.29, False), (0.31, 0.30, True), (0.32, 0.31, False), (0.33, 0.32, True),
             (0.34, 0.33, True)]
    assert nerite_model.trip_point(mixed) == pytest.approx((0.315, 0.305))
    spread = [(0.30, 0.3, False), (0.31, 0.3, True), (0.32, 0.3, False), (0.33, 0.3, False),
              (0.34, 0.3, True), (0.35, 0.3, True)]
    with pytest.raises(nerite_model.ModelError):
        nerite_model.trip_point(spread)


def test_deck_tokens_and_params_must_all_be_set(tmp_path):
    tokens = {"ENVELOPE": "0 0", "TRAN": "", "SWEEP": "", "OPTIONS": "reltol=1e-3"}
    text = blocks.deck_text("rneg.sp", "h.spice", "c.spice", tokens, {"code": 7})
    assert ".param code=7 leg=0" in text
    assert "xcore xi_die xo_die mid 0 xo_core" in text
    assert "@" not in text
    swept = dict(tokens, SWEEP=(blocks.DECKS / "sweep.inc").read_text(), CODE=7, LEG=0)
    assert "alter vd4 dc = supply * floor(7 / 16)" in blocks.deck_text("rneg.sp", "h", "c", swept)
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("rneg.sp", "h.spice", "c.spice", dict(tokens, SWEEP=swept["SWEEP"]))
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("rneg.sp", "h.spice", "c.spice", {"TRAN": ""})
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("rneg.sp", "h.spice", "c.spice", tokens, {"nothing": 1})


def test_model_fails_outside_a_command_bench(monkeypatch, capsys):
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.delenv(name, raising=False)
    assert nerite_model.main([]) == 1
    assert "unset" in capsys.readouterr().err


def test_table_round_trip_and_garbled_table(tmp_path):
    path = tmp_path / "table.txt"
    peaks = [0.1 + 0.01 * code for code in range(32)]
    search.write_table(path, peaks, 0.314, "test")
    read, trip = search.read_table(path)
    assert trip == pytest.approx(0.314)
    assert read == pytest.approx(peaks, abs=1e-6)
    path.write_text(path.read_text().replace("code 7 ", "code x "))
    with pytest.raises(ValueError):
        search.read_table(path)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(1, 8, 71)
    for corner in [1e3, 50e3]:
        power = 1e-20 * (1 + corner / frequency)
        # twice the floor where corner / f = 1
        assert nerite_model.corner_of(frequency, power) == pytest.approx(corner, rel=0.02)
    assert nerite_model.corner_of(frequency, np.full_like(frequency, 1e-20)) == 0.0
    with pytest.raises(nerite_model.ModelError):
        nerite_model.corner_of(frequency[:40], 1e-20 * (1 + 1e3 / frequency[:40]))


def test_core_device_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt xo_dac a b\nXM0 a xi b b sg13_lv_nmos w=1u l=1u ng=1\n.ends\n"
                       ".subckt xo_core xi xo mid vss\nX1 xo vss cap_cmim l=63u w=63u\n"
                       "XM0 vss xi xo vss sg13_lv_nmos w=0.0001 l=3.5e-07 ng=10 ad=1e-11\n.ends\n")
    assert nerite_model.core_device(netlist) == "w=0.0001 l=3.5e-07 ng=10"
    netlist.write_text(".subckt xo_core xi xo mid vss\nX1 xo vss cap_cmim l=63u w=63u\n.ends\n")
    with pytest.raises(nerite_model.ModelError):
        nerite_model.core_device(netlist)


# Full-drive curve

def clocked_points(rneg, settle=0.3):
    """Clocked levels at a constant Rneg up to `settle`, falling steeply above it."""
    return [(0.025, rneg, 50e-6), (settle, rneg, 0.8e-3),
            (1.05 * settle, rneg / 1.05 ** 20, 0.9e-3)]


@pytest.mark.parametrize("idle,clocked", [(400.0, 250.0), (250.0, 400.0)])
def test_start_curve_steps_at_the_clock_level(idle, clocked):
    curve = nerite_model.start_curve(idle, clocked_points(clocked))
    level = nerite_model.CLOCK_LEVEL
    assert curve(1e-6) == idle
    assert curve(0.99 * level) == idle
    assert curve(level) == pytest.approx(clocked)
    assert curve(0.1) == pytest.approx(clocked)


def test_lower_clocked_rneg_delays_the_start():
    idle, clocked, start = 400.0, 250.0, 1e-6
    slow = nerite_model.start_curve(idle, clocked_points(clocked))
    fast = nerite_model.start_curve(idle, clocked_points(idle))
    t_slow = nerite_model.start_time(start, slow)
    t_fast = nerite_model.start_time(start, fast)
    assert t_slow > t_fast
    # constant Rneg on both sides of the step: ln A grows linearly in each part
    level = nerite_model.CLOCK_LEVEL
    target = 0.9 * envelope.settled(slow)
    assert target < 0.3
    expected = 2 * envelope.LM * (math.log(level / start) / (idle - envelope.RM)
                                  + math.log(target / level) / (clocked - envelope.RM))
    assert t_slow == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("idle,points", [
    (400.0, []),
    (400.0, clocked_points(250.0)[:1]),
    (400.0, [(0.015, 250.0, 30e-6)] + clocked_points(250.0)[1:]),
    (400.0, [(0.025, math.nan, 50e-6)] + clocked_points(250.0)[1:]),
    (math.nan, clocked_points(250.0)),
])
def test_start_curve_rejects_missing_or_garbled_levels(idle, points):
    with pytest.raises(nerite_model.ModelError):
        nerite_model.start_curve(idle, points)


def test_staircase_leaves_no_charge_on_the_pins():
    levels = nerite_model.FULL_LEVELS
    pwl, ends, stop = nerite_model.staircase(levels)
    values = [float(word) for word in pwl.split()]
    omega = 2 * np.pi / blocks.PERIOD
    time = np.arange(0, stop, blocks.PERIOD / 400)
    current = np.interp(time, values[0::2], values[1::2]) * np.sin(omega * time)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    for end, level in zip(ends, levels):
        window = (time >= end - 8 * blocks.PERIOD) & (time < end)
        # a full sine moves level / omega either way; its mean must stay near zero
        assert abs(np.mean(charge[window])) < 2e-3 * level / omega
    assert ends[-1] == pytest.approx(stop)
