"""Waveform measurements for the transient benches, read from ngspice wrdata files."""
import math
import os
import sys


class MeasureError(Exception):
    pass


def load_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name (time, value pairs)."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    time, columns = [], [[] for _ in names]
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan")
            if time and values[0] < time[-1]:
                raise MeasureError(f"{path}:{number}: time runs backwards")
            time.append(values[0])
            for column, value in zip(columns, values[1::2]):
                column.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return time, dict(zip(names, columns))


def window(time, values, start, stop):
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 2 or points[-1][0] - points[0][0] < 0.5 * (stop - start):
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few points")
    return points


def mean(time, values, start, stop):
    """Time-weighted mean over the window (trapezoids)."""
    points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def peak_above_mean(time, values, start, stop):
    points = window(time, values, start, stop)
    return max(v for _, v in points) - mean(time, values, start, stop)


def peak(time, values, start, stop):
    return max(v for _, v in window(time, values, start, stop))


def resistor_power(time, current, resistance, start, stop):
    """Mean power that a current dissipates in a resistance over the window."""
    return resistance * mean(time, [i * i for i in current], start, stop)


def value_at(time, values, at):
    """The signal at one time, by linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (at - t0) * (v1 - v0) / (t1 - t0)


def logic_level(value, vdd):
    """0 or 1 for a voltage within 20% of a rail; anything between is no level."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise MeasureError(f"{value:.3g} V is no logic level at vdd {vdd:g} V")


def crossings(time, values, level, edge):
    """Times where the signal crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r}")
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        rising = v0 < level <= v1
        falling = v0 > level >= v1
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def cycle_peaks(time, values, start, stop, period):
    """Largest value within each whole period of the window; a part period at the end is left out."""
    count = int((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError("window shorter than one period")
    peaks = []
    for index in range(count):
        points = [v for t, v in zip(time, values)
                  if start + index * period <= t < start + (index + 1) * period]
        if not points:
            raise MeasureError(f"cycle {index} holds no point")
        peaks.append(max(points))
    return peaks


def ripple(time, values, start, stop, period):
    peaks = cycle_peaks(time, values, start, stop, period)
    return max(peaks) - min(peaks)


def settle_time(time, values, band):
    """Last time the signal lies more than band from its final value."""
    final = values[-1]
    last = time[0]
    for t, v in zip(time, values):
        if abs(v - final) > band:
            last = t
    return last


def period(time, values, level, start, stop):
    edges = [t for t in crossings(time, values, level, "rise") if start <= t <= stop]
    if len(edges) < 3:
        raise MeasureError("fewer than three rising edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def fundamental(time, values, start, cycles, period):
    """Complex amplitude of the component at 1 / period over whole cycles from start (trapezoids):
    a cos(wt) + b sin(wt) reads a - jb."""
    stop = start + cycles * period
    points = window(time, values, start, stop)
    if points[0][0] > start + 0.01 * period or points[-1][0] < stop - 0.01 * period:
        raise MeasureError(f"window {start:g} to {stop:g} s is not covered by the run")
    w = 2 * math.pi / period
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (t1 - t0) * (v0 * complex(math.cos(w * t0), -math.sin(w * t0))
                              + v1 * complex(math.cos(w * t1), -math.sin(w * t1))) / 2
    return 2 * total / (points[-1][0] - points[0][0])


def elapsed_seconds(deck_path, data_path):
    """Wall time of a run, from its deck being written to its data file being written."""
    for path in (deck_path, data_path):
        if not os.path.exists(path):
            raise MeasureError(f"{path}: missing")
    seconds = os.path.getmtime(data_path) - os.path.getmtime(deck_path)
    if seconds < 0:
        raise MeasureError(f"{data_path} is older than {deck_path}")
    return seconds


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a bench's post step: a measurement that fails exits non-zero and prints no figure."""
    try:
        figures = main()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)
