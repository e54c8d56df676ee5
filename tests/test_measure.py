import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 62.5e-9


def sampled(function, stop, step=PERIOD / 200):
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    return time, [function(t) for t in time]


def sine(amplitude, offset):
    return lambda t: offset + amplitude * math.sin(2 * math.pi * t / PERIOD)


def test_peak_above_mean_known_sine():
    time, values = sampled(sine(0.31, -0.05), 40 * PERIOD)
    assert measure.peak_above_mean(time, values, 20 * PERIOD, 36 * PERIOD) == pytest.approx(0.31, abs=1e-3)


def test_peak_above_mean_ignores_offset_sign():
    time, values = sampled(sine(0.2, 0.4), 40 * PERIOD)
    assert measure.peak_above_mean(time, values, 4 * PERIOD, 20 * PERIOD) == pytest.approx(0.2, abs=1e-3)


def test_mean_is_time_weighted():
    time = [0.0, 1.0, 1.1, 10.0]
    values = [1.0, 1.0, 0.0, 0.0]
    assert measure.mean(time, values, 0.0, 10.0) == pytest.approx(0.105, rel=1e-6)


def test_peak_of_sine():
    time, values = sampled(sine(0.31, 0.1), 20 * PERIOD)
    assert measure.peak(time, values, 4 * PERIOD, 20 * PERIOD) == pytest.approx(0.41, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_peak_takes_the_larger_pulse(first, second):
    def pulses(t):
        return first if 2 * PERIOD <= t < 3 * PERIOD else second if 6 * PERIOD <= t < 7 * PERIOD else 0.0
    time, values = sampled(pulses, 10 * PERIOD)
    assert measure.peak(time, values, 0, 10 * PERIOD) == 3.0


def test_peak_ignores_what_lies_outside_the_window():
    time, values = sampled(lambda t: 5.0 if t < PERIOD else 1.0, 10 * PERIOD)
    assert measure.peak(time, values, 2 * PERIOD, 10 * PERIOD) == 1.0


def test_resistor_power_of_sine():
    # 2 mA peak in 80 ohm: I^2 R / 2 = 160 uW
    time, current = sampled(sine(2e-3, 0.0), 40 * PERIOD)
    assert measure.resistor_power(time, current, 80.0, 8 * PERIOD, 24 * PERIOD) == pytest.approx(160e-6, rel=1e-3)


def test_resistor_power_of_direct_current_either_sign():
    time, current = sampled(lambda t: -1e-3, 10 * PERIOD)
    assert measure.resistor_power(time, current, 50.0, 0, 10 * PERIOD) == pytest.approx(50e-6, rel=1e-9)


def test_value_at_interpolates():
    time, values = [0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0]
    assert measure.value_at(time, values, 0.25e-9) == pytest.approx(0.25)
    assert measure.value_at(time, values, 2.5e-9) == pytest.approx(0.25)
    assert measure.value_at(time, values, 0.0) == 0.0


def test_value_at_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


@pytest.mark.parametrize("volts, vdd, expected", [(0.1, 1.2, 0), (1.1, 1.2, 1), (0.2, 1.08, 0), (0.9, 1.08, 1)])
def test_logic_level(volts, vdd, expected):
    assert measure.logic_level(volts, vdd) == expected


@pytest.mark.parametrize("volts", [0.6, 0.3, 0.9])
def test_logic_level_between_rails_fails(volts):
    with pytest.raises(measure.MeasureError):
        measure.logic_level(volts, 1.2)


def test_crossings_tell_edges_apart():
    duty = 0.3

    def square(t):
        return 1.2 if (t / PERIOD) % 1 < duty else 0.0
    time, values = sampled(square, 10 * PERIOD)
    rises = measure.crossings(time, values, 0.6, "rise")
    falls = measure.crossings(time, values, 0.6, "fall")
    first_fall = [t for t in falls if t > rises[0]][0]
    assert (first_fall - rises[0]) / PERIOD == pytest.approx(duty, abs=0.01)
    assert rises[1] - rises[0] == pytest.approx(PERIOD, rel=1e-3)


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_ripple_of_modulated_sine():
    def modulated(t):
        return (0.3 + 0.01 * math.sin(2 * math.pi * t / (16 * PERIOD))) * math.sin(2 * math.pi * t / PERIOD)
    time, values = sampled(modulated, 48 * PERIOD)
    assert measure.ripple(time, values, 16 * PERIOD, 48 * PERIOD, PERIOD) == pytest.approx(0.02, abs=2e-3)


def test_ripple_of_steady_sine_is_small():
    time, values = sampled(sine(0.3, 0.0), 48 * PERIOD)
    assert measure.ripple(time, values, 16 * PERIOD, 48 * PERIOD, PERIOD) < 1e-4


def test_ripple_leaves_out_a_part_period():
    # a crystal slightly fast of 16 MHz, so the window holds 32.6 of its periods, with the
    # crest late in each one: a part period at the end would hold no crest
    fast = PERIOD * 32 / 32.6
    start, stop = 16 * PERIOD, 48 * PERIOD
    time, values = sampled(lambda t: 0.3 * math.cos(2 * math.pi * ((t - start) / fast - 0.8)), stop)
    assert measure.ripple(time, values, start, stop, fast) < 1e-3


def test_settle_time_of_exponential():
    tau = 3e-6
    time, values = sampled(lambda t: 0.5 * (1 - math.exp(-t / tau)), 60e-6, step=10e-9)
    # 0.5 exp(-t/tau) = 0.01 at t = tau ln 50
    assert measure.settle_time(time, values, 0.01) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_time_of_falling_exponential():
    tau = 2e-6
    time, values = sampled(lambda t: 0.2 + 0.3 * math.exp(-t / tau), 60e-6, step=10e-9)
    assert measure.settle_time(time, values, 0.01) == pytest.approx(tau * math.log(30), rel=0.01)


def test_period_of_sine():
    time, values = sampled(sine(0.3, 0.1), 20 * PERIOD)
    assert measure.period(time, values, 0.1, 0, 20 * PERIOD) == pytest.approx(PERIOD, rel=1e-3)


def test_empty_window_fails():
    time, values = sampled(sine(0.3, 0.0), 4 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.peak_above_mean(time, values, 10 * PERIOD, 12 * PERIOD)


def test_load_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, columns = measure.load_wrdata(str(path), ["a", "b"])
    assert time == [0.0, 1e-9]
    assert columns["b"] == [2.0, 2.5]


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "1 1 1 1\n0 2 0 2\n",
                                  "0 nan 0 1\n1 1 1 1\n", "0 1 0 1\n"])
def test_load_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(path), ["a", "b"])


def test_load_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(tmp_path / "none.dat"), ["a"])


def test_elapsed_seconds(tmp_path):
    deck, data = tmp_path / "run.sp", tmp_path / "lock.dat"
    deck.write_text("* deck\n")
    data.write_text("0 0\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(data, (1412.5, 1412.5))
    assert measure.elapsed_seconds(str(deck), str(data)) == pytest.approx(412.5)


def test_elapsed_seconds_swapped_fails(tmp_path):
    deck, data = tmp_path / "run.sp", tmp_path / "lock.dat"
    deck.write_text("* deck\n")
    data.write_text("0 0\n")
    os.utime(deck, (1412.5, 1412.5))
    os.utime(data, (1000.0, 1000.0))
    with pytest.raises(measure.MeasureError):
        measure.elapsed_seconds(str(deck), str(data))


def test_elapsed_seconds_missing_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n")
    with pytest.raises(measure.MeasureError):
        measure.elapsed_seconds(str(tmp_path / "run.sp"), str(tmp_path / "lock.dat"))


@pytest.mark.parametrize("a, b", [(0.3, 0.1), (-0.1, 0.25)])
def test_fundamental_of_known_phase(a, b):
    # a cos + b sin reads a - jb; an offset and the second harmonic drop out over whole cycles
    def signal(t):
        w = 2 * math.pi * t / PERIOD
        return 0.4 + a * math.cos(w) + b * math.sin(w) + 0.2 * math.sin(2 * w)
    time, values = sampled(signal, 20 * PERIOD)
    found = measure.fundamental(time, values, 4 * PERIOD, 8, PERIOD)
    assert found.real == pytest.approx(a, abs=1e-4)
    assert found.imag == pytest.approx(-b, abs=1e-4)


def test_fundamental_reads_the_named_frequency():
    # a sine at twice the frequency gives no fundamental
    time, values = sampled(lambda t: math.sin(4 * math.pi * t / PERIOD), 20 * PERIOD)
    assert abs(measure.fundamental(time, values, 0, 16, PERIOD)) < 1e-4


def test_fundamental_needs_the_whole_window():
    time, values = sampled(sine(0.3, 0.0), 10 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, values, 4 * PERIOD, 8, PERIOD)
