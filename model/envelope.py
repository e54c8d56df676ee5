"""Envelope model of the crystal and the core, and the search run on it."""
import math

import numpy as np

from search import run_search

F0 = 16e6
PERIOD = 1 / F0
CM = 5e-15
LM = 1 / ((2 * math.pi * F0) ** 2 * CM)
RM = 80.0
Q = 2 * math.pi * F0 * LM / RM
BOLTZMANN = 1.380649e-23


class Curve:
    """Rneg against amplitude at one core current, log-log interpolated between levels."""

    def __init__(self, amplitudes, rneg):
        order = np.argsort(amplitudes)
        self.amplitude = np.asarray(amplitudes, float)[order]
        self.rneg = np.asarray(rneg, float)[order]
        if len(self.amplitude) < 2 or np.any(self.amplitude <= 0) or np.any(np.diff(self.amplitude) <= 0):
            raise ValueError("a curve needs two or more distinct positive amplitudes")

    def __call__(self, amplitude):
        x = math.log(amplitude)
        xs = np.log(self.amplitude)
        if x <= xs[0]:
            return float(self.rneg[0])
        if x <= xs[-1]:
            k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
            weight = (x - xs[k]) / (xs[k + 1] - xs[k])
            low, high = self.rneg[k], self.rneg[k + 1]
            if low > 0 and high > 0:
                return float(low * (high / low) ** weight)
            return float(low + weight * (high - low))
        # above the last level: Rneg falls as a power of the amplitude, as in the last step
        top, below = self.rneg[-1], self.rneg[-2]
        if top > 0 and below > top:
            slope = math.log(top / below) / (xs[-1] - xs[-2])
            return float(top * math.exp(slope * (x - xs[-1])))
        return float(top)


class Clocked:
    """Rneg at full drive: idle below the squarer's clock level, clocked from it upward."""

    def __init__(self, idle, clock_level, clocked):
        self.idle = float(idle)
        self.clock_level = clock_level
        self.clocked = clocked

    def __call__(self, amplitude):
        if amplitude < self.clock_level:
            return self.idle
        return self.clocked(amplitude)


class Surface:
    """Rneg against amplitude and DAC code: curves at a few core currents, linear in current."""

    def __init__(self, curves, code_current):
        self.currents = np.array(sorted(curves))
        if len(self.currents) < 2:
            raise ValueError("need curves at two or more currents")
        self.curves = [curves[current] for current in self.currents]
        self.code_current = list(code_current)

    def at_current(self, current):
        # outside the simulated currents the amplitude scales with the current, as it does
        # once the core is current-limited
        low, high = self.currents[0], self.currents[-1]
        if current < low:
            return lambda amplitude: self.curves[0](amplitude * low / current)
        if current > high:
            return lambda amplitude: self.curves[-1](amplitude * high / current)
        k = int(np.clip(np.searchsorted(self.currents, current) - 1, 0, len(self.currents) - 2))
        low, high = self.currents[k], self.currents[k + 1]
        weight = (current - low) / (high - low)
        return lambda amplitude: ((1 - weight) * self.curves[k](amplitude)
                                  + weight * self.curves[k + 1](amplitude))

    def at_code(self, code):
        return self.at_current(self.code_current[code])


def settled(rneg, low=1e-4, high=2.0):
    """Amplitude where |Rneg| meets Rm; 0 if the core never starts."""
    if rneg(low) <= RM:
        return 0.0
    if rneg(high) >= RM:
        return high
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rneg(middle) > RM:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rate(rneg, amplitude):
    """d(ln A)/dt = (|Rneg| - Rm) / (2 Lm)."""
    return (rneg(amplitude) - RM) / (2 * LM)


def grow(amplitude, rneg, duration, step=5e-6):
    """Amplitude after `duration` seconds, RK4 on ln A."""
    if amplitude <= 0 or duration <= 0:
        return amplitude
    count = max(1, math.ceil(duration / step))
    h = duration / count
    u = math.log(amplitude)
    for _ in range(count):
        k1 = rate(rneg, math.exp(u))
        k2 = rate(rneg, math.exp(u + h * k1 / 2))
        k3 = rate(rneg, math.exp(u + h * k2 / 2))
        k4 = rate(rneg, math.exp(u + h * k3))
        u += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return math.exp(u)


def time_to(amplitude, target, rneg, limit, step=5e-6):
    """Time for a growing envelope to reach `target`, or None within `limit` seconds."""
    elapsed = 0.0
    while elapsed < limit:
        after = grow(amplitude, rneg, step)
        if after >= target:
            # ln A is close to linear over one step
            fraction = math.log(target / amplitude) / math.log(after / amplitude)
            return elapsed + fraction * step
        amplitude, elapsed = after, elapsed + step
    return None


def wait_cycles(wait_sel):
    return 2 ** (wait_sel + 5)


def reading(amplitude, rneg, cycles):
    """Envelope at the end of a wait and the detector's reading of it.

    The hold cap is cleared at 3/4 of the wait and then holds the crest, so a falling
    envelope is read where the hold starts and a rising one at the end."""
    quarter = cycles * PERIOD / 4
    at_hold = grow(amplitude, rneg, 3 * quarter)
    at_end = grow(at_hold, rneg, quarter)
    return at_end, max(at_hold, at_end)


def calibrate(surface, full, trip, wait_sel, start, clock_level, trace=None):
    """Power-up to lock with the full crystal, as the logic runs the search.

    Returns the locked code, amp_low, the time of the lock and the trial readings."""
    cycles = wait_cycles(wait_sel)
    t_clock = time_to(start, clock_level, full, limit=0.1) if start < clock_level else 0.0
    if t_clock is None:
        return {"code": None, "amp_low": None, "lock_s": None, "trials": []}
    amplitude, _ = reading(clock_level if start < clock_level else start, full, cycles)
    if trace is not None:
        trace.append((t_clock, clock_level, 32))
        trace.append((t_clock + cycles * PERIOD, amplitude, 32))
    state = {"amplitude": amplitude, "time": t_clock + cycles * PERIOD}
    readings = []

    def passes(code):
        end, read = reading(state["amplitude"], surface.at_code(code), cycles)
        state["amplitude"] = end
        state["time"] += cycles * PERIOD
        readings.append((code, read))
        if trace is not None:
            trace.append((state["time"], end, code))
        return read >= trip

    _, code, amp_low = run_search(passes)
    return {"code": code, "amp_low": amp_low, "lock_s": state["time"], "trials": readings}


def leeson_dbc(offset, noise_v2, current, corner, kelvin):
    """Leeson estimate of SSB phase noise: noise in series with the arm against its signal."""
    total = noise_v2 + 4 * BOLTZMANN * kelvin * RM
    ratio = total / (current * RM) ** 2
    return 10 * math.log10(ratio * (1 + (F0 / (2 * Q * offset)) ** 2) * (1 + corner / offset))
