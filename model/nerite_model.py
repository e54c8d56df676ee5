"""Model of errors and noise of NERITE-CLOCK, fitted to block runs at one corner or sample."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import envelope  # noqa: E402
import search  # noqa: E402
from blocks import BlockError  # noqa: E402

# Rneg runs: codes and motional current levels (A peak)
# around each code's settled amplitude (about 0.12, 0.31 and 0.49 V at tt), at full drive
# up to its own
NOMINAL_LEVELS = {0: [0.1e-3, 0.2e-3, 0.35e-3, 0.5e-3],
                  16: [0.3e-3, 0.5e-3, 0.65e-3, 0.8e-3],
                  31: [0.5e-3, 0.7e-3, 0.9e-3, 1.1e-3]}
# full drive starts at 50 uA, which swings xi by about 24 mV, so the squarer already clocks
# the rail's pump as it does in a starting crystal
FULL_LEVELS = [50e-6, 0.3e-3, 0.8e-3, 1.3e-3, 1.8e-3]
SAMPLE_CODES = [14, 24]
SAMPLE_LEVELS = [0.5e-3, 0.75e-3]
# the first level settles the bias from rest; later steps are smaller and settle sooner
HOLD = 4e-6
SAMPLE_HOLDS = [4e-6, 2.5e-6]
# Every ramp spans whole cycles and every break falls on a cycle boundary, so the sine
# leaves no net charge on the pins, which would otherwise take microseconds to leave
# through the bias resistors.
EDGE = 5 * blocks.PERIOD
READ_CYCLES = 8
SMALL_AMPLITUDE = 1e-3

# trip run: frames of 10 cycles, 3.3 mV apart at a corner and 5 mV apart in a sample
# The corner ramp spans 0.20 to 0.41 V so that a trip well outside the window is still found
# and judged (a ramp of 0.26 to 0.38 V turned the planted comparator fault's trip near 0.23 V
# into an error instead of a failed row); a sample's ramp spans the window's neighbourhood.
TRIP = {"cycles": 10, "measures": 63, "t_start": 2e-6, "amp_start": 0.20, "amp_stop": 0.41}
SAMPLE_TRIP = dict(TRIP, measures=24, amp_start=0.26, amp_stop=0.38)

WAIT_SEL = 11
# the logic counts once the squarer gives clean edges: twice its 10 mV hysteresis limit
CLOCK_LEVEL = 0.02
PEAK_WINDOW = (0.25, 0.40)
OFFSET = 1e3
Q30_STOP = 20e-6


class ModelError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by a command bench: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} {os.environ[name]} missing")
    return {
        "folder": folder,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "kelvin": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        "corner": os.environ["SIGNOFF_CORNER"],
        "sample": bool(os.environ.get("SIGNOFF_SEED")),
    }


def simulate(env, name, deck, tokens=None, params=None, expect=()):
    return blocks.run_deck(name, deck, env["folder"], env["header"], env["netlist"],
                           tokens, params, expect)


# Block runs

def dac_currents(figures):
    """Current of every code with the leg off, then full drive (index 32)."""
    currents = [figures[f"dac_{k}"] for k in range(33)]
    if min(currents) <= 0:
        raise ModelError(f"DAC current not positive: {min(currents):.3g} A")
    if not currents[0] < currents[31] < currents[32]:
        raise ModelError("DAC current does not rise from code 0 to 31 and full drive")
    return currents


def staircase(levels, holds=None):
    """PWL text of a current envelope holding each level, and the read windows."""
    points = ["0 0"]
    ends = []
    time = 0.0
    for level, hold in zip(levels, holds or [HOLD] * len(levels)):
        points.append(f"{time + EDGE:.7g} {level:.6g}")
        time += hold
        points.append(f"{time:.7g} {level:.6g}")
        ends.append(time)
    return " ".join(points), ends, time


def rneg_levels(path, ends, levels):
    """(amplitude at xi, Rneg, motional current) over the last cycles of each level."""
    time, (xi, xi_pin, xo_pin, current) = blocks.read_wrdata(path, 4)
    points = []
    for end, level in zip(ends, levels):
        start = end - READ_CYCLES * blocks.PERIOD
        grid, (gate, pin_a, pin_b, arm) = blocks.on_grid(time, [xi, xi_pin, xo_pin, current],
                                                         start, READ_CYCLES)
        drive = arm * np.sin(2 * np.pi * grid / blocks.PERIOD)
        impedance = blocks.fundamental(grid, pin_a - pin_b) / blocks.fundamental(grid, drive)
        points.append((blocks.peak_above_mean(gate), -impedance.real, level))
    return points


def rneg_curve(env, name, code, leg, levels, holds=None, sweep=False):
    """Small-signal Rneg at the operating point and large-signal Rneg at each level.

    With `sweep` the run first reads the DAC current of every code, in the same netlist so
    that a mismatch sample's DAC is the one of its Rneg runs."""
    tokens = {"ENVELOPE": "0 0", "TRAN": "",
              "SWEEP": (blocks.DECKS / "sweep.inc").read_text() if sweep else "",
              "CODE": code, "LEG": leg}
    ends = []
    if levels:
        pwl, ends, stop = staircase(levels, holds)
        data = f"{name}.dat"
        tokens.update({"ENVELOPE": pwl,
                       "TRAN": (f"save v(xi_die) v(xi_pin) v(xo_pin) v(envelope)\n"
                           f"tran 1n {stop:.7g} 0 1n\n"
                           f"wrdata {data} v(xi_die) v(xi_pin) v(xo_pin) v(envelope)")})
    expect = ["rneg_small_ohm"] + ([f"dac_{k}" for k in range(33)] if sweep else [])
    figures = simulate(env, name, "rneg.sp", tokens, {"code": code, "leg": leg}, expect)
    points = rneg_levels(env["folder"] / f"{name}.dat", ends, levels) if levels else []
    return figures["rneg_small_ohm"], points, figures


def curve_from(small, points):
    amplitudes = [SMALL_AMPLITUDE] + [a for a, _, _ in points]
    if any(a <= SMALL_AMPLITUDE for a, _, _ in points):
        raise ModelError("a drive level gave no amplitude above the small-signal point")
    return envelope.Curve(amplitudes, [small] + [r for _, r, _ in points])


def start_curve(idle, points):
    """Full-drive Rneg: the idle figure below the clock level, the clocked levels from it up."""
    if len(points) < 2:
        raise ModelError(f"full drive needs two or more clocked levels, got {len(points)}")
    values = [idle] + [value for point in points for value in point]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("full-drive Rneg or amplitude is not a number")
    if points[0][0] < CLOCK_LEVEL:
        raise ModelError(f"the smallest full-drive level swings xi by {1e3 * points[0][0]:.1f} mV, "
                         f"below the {1e3 * CLOCK_LEVEL:.0f} mV clock level")
    clocked = envelope.Curve([a for a, _, _ in points], [r for _, r, _ in points])
    return envelope.Clocked(idle, CLOCK_LEVEL, clocked)


def start_time(start, full, limit=0.1):
    """Time from the thermal amplitude to 90% of the settled one at full drive.

    The run is split at the clock level, where Rneg steps, as the calibration's is."""
    target = 0.9 * envelope.settled(full)
    if start >= target:
        raise ModelError(f"the start amplitude {start:.3g} V is above 90% of the settled one")
    to_clock = envelope.time_to(start, CLOCK_LEVEL, full, limit) if start < CLOCK_LEVEL else 0.0
    if to_clock is None:
        return None
    rest = envelope.time_to(max(start, CLOCK_LEVEL), target, full, limit - to_clock)
    return None if rest is None else to_clock + rest


def trip_frames(path, trip):
    """Per frame: amplitude, det - rep before the strobe, and the latched decision."""
    time, (xi, det, rep, decision, supply) = blocks.read_wrdata(path, 5)
    vdd = float(np.mean(supply))
    period = blocks.PERIOD
    frames = []
    for n in range(trip["measures"]):
        start = trip["t_start"] + n * trip["cycles"] * period
        _, (gate,) = blocks.on_grid(time, [xi], start + 6 * period, 2)
        _, (high, low) = blocks.on_grid(time, [det, rep], start + 7 * period, 1)
        read = np.interp(start + 9.75 * period, time, decision)
        cleared = np.interp(start + 3.5 * period, time, decision)
        if cleared > vdd / 2:
            raise ModelError(f"trip frame {n}: cmp_out high while sample was high")
        frames.append((float(np.ptp(gate) / 2), float(np.mean(high - low)), read > vdd / 2))
    return frames


def trip_point(frames, band=2):
    """Amplitude and det - rep half way across the frames where the decision turns to 1.

    Near the trip the latch can read 1 and then 0 once more, so the decisions may mix over
    up to `band` frames, and the trip is taken in the middle of them."""
    ones = [n for n, (_, _, one) in enumerate(frames) if one]
    zeros = [n for n, (_, _, one) in enumerate(frames) if not one]
    if not ones or not zeros or ones[0] == 0 or zeros[-1] == len(frames) - 1:
        raise ModelError("the trip lies outside the amplitude ramp")
    first, last = ones[0], zeros[-1] + 1
    if last - first > band:
        raise ModelError(f"decisions flip from frame {first} to frame {last - 1}")
    # between the last frame below the band and the first above it
    low, high = frames[first - 1], frames[last]
    return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2


def trip_run(env, trip):
    simulate(env, "trip", "trip.sp", {"DATA": "trip.dat"}, trip)
    frames = trip_frames(env["folder"] / "trip.dat", trip)
    amplitude, difference = trip_point(frames)
    return amplitude, difference, frames


def noise_run(env, code):
    """Noise across the pins at one code, leg off: frequency, total and the core's parts (V^2/Hz)."""
    simulate(env, "noise", "noise.sp", {"DATA": "noise.dat"}, {"code": code, "leg": 0})
    frequency, parts = blocks.read_wrdata(env["folder"] / "noise.dat", 4)
    total, upper, lower, device = (part ** 2 for part in parts)
    return frequency, {"total": total, "rhigh": upper + lower, "device": device}


def core_device(netlist):
    """Size of the core's NMOS (the one whose gate is xi) in the netlist the model runs."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "xo_core"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == "xi":
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if all(key in sizes for key in ("w", "l", "ng")):
                return f"w={sizes['w']} l={sizes['l']} ng={sizes['ng']}"
    raise ModelError(f"no NMOS with its gate on xi in xo_core of {netlist}")


def flicker_corner(env, current):
    """Frequency where the core device's drain noise is twice its white floor."""
    simulate(env, "flicker", "flicker.sp",
             {"DEVICE": core_device(env["netlist"]), "CURRENT": f"{current:.6g}",
              "DATA": "flicker.dat"}, expect=["gate_v"])
    frequency, (density,) = blocks.read_wrdata(env["folder"] / "flicker.dat", 1)
    return corner_of(frequency, density ** 2)


def corner_of(frequency, power):
    """Frequency where a noise power falls to twice its floor at 10 MHz (0 if it starts below)."""
    floor = float(np.interp(math.log(1e7), np.log(frequency), power))
    if not frequency[0] < 1e7 < frequency[-1]:
        raise ModelError("the noise sweep does not reach 10 MHz")
    k = int(np.flatnonzero(power <= 2 * floor)[0])
    if k == 0:
        return 0.0
    # log-log between the last point above and the first below
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(power[k - 1]), math.log(power[k])
    return math.exp(x0 + (math.log(2 * floor) - y0) * (x1 - x0) / (y1 - y0))


def q30_peak(env, code):
    """Settled peak at xi with the Q = 30 crystal, and its drift over the last two windows."""
    simulate(env, "q30", "q30.sp", {"DATA": "q30.dat", "TSTOP": f"{Q30_STOP:.4g}"},
             {"code": code, "leg": 0})
    time, (xi,) = blocks.read_wrdata(env["folder"] / "q30.dat", 1)
    window = 16
    last = Q30_STOP - window * blocks.PERIOD
    earlier = last - window * blocks.PERIOD
    _, (late,) = blocks.on_grid(time, [xi], last, window)
    _, (early,) = blocks.on_grid(time, [xi], earlier, window)
    return blocks.peak_above_mean(late), blocks.peak_above_mean(late) - blocks.peak_above_mean(early)


# Model

def fit(env, light):
    """Block runs and the fitted model; `light` takes the short runs of a mismatch sample."""
    levels = {code: SAMPLE_LEVELS for code in SAMPLE_CODES} if light else NOMINAL_LEVELS
    holds = SAMPLE_HOLDS if light else None
    points = {}
    currents = None
    for code in levels:
        small, found, figures = rneg_curve(env, f"rneg_{code}", code, 0, levels[code], holds,
                                           sweep=currents is None)
        currents = currents or dac_currents(figures)
        points[code] = (small, found)
    curves = {currents[code]: curve_from(*points[code]) for code in levels}
    surface = envelope.Surface(curves, currents[:32])
    full_small, full_points, _ = rneg_curve(env, "rneg_full", 31, 1, [] if light else FULL_LEVELS)
    if light:
        # no large-signal run at full drive: its curve follows the leg-off ones in current,
        # which only sets where the first trial starts
        full = surface.at_current(currents[32])
    else:
        full = start_curve(full_small, full_points)
    trip, comparator, frames = trip_run(env, SAMPLE_TRIP if light else TRIP)
    return {"currents": currents, "surface": surface, "full": full, "full_small": full_small,
            "points": points, "full_points": full_points, "trip": trip,
            "comparator": comparator, "frames": frames}


def start_amplitude(fitted, kelvin):
    """Thermal motional current of the crystal, seen at xi through the smallest level's ratio."""
    pairs = [(a, i) for _, found in fitted["points"].values() for a, _, i in found]
    ratio = min(pairs, key=lambda pair: pair[1])
    current = math.sqrt(2 * envelope.BOLTZMANN * kelvin / envelope.LM)
    return ratio[0] / ratio[1] * current, ratio[0] / ratio[1]


def model_figures(env, table=None):
    sample = env["sample"]
    # the logic bench's table takes the short runs too: it checks the logic, not the model
    fitted = fit(env, sample or bool(table))
    surface, full, trip = fitted["surface"], fitted["full"], fitted["trip"]
    peaks = [envelope.settled(surface.at_code(code)) for code in range(32)]
    full_peak = envelope.settled(full)
    start, volts_per_amp = start_amplitude(fitted, env["kelvin"])

    figures = {"rneg_start_ohm": fitted["full_small"]}
    if fitted["full_points"]:
        figures["rneg_start_clocked_ohm"] = fitted["full_points"][0][1]
    figures.update({"trip_v": trip, "comp_trip_mv": 1e3 * fitted["comparator"]})
    trace = []
    run = envelope.calibrate(surface, full, trip, WAIT_SEL, start, CLOCK_LEVEL, trace)
    if run["code"] is None:
        raise ModelError("the core never reaches the clock level at full drive")
    locked_peak = peaks[run["code"]]
    figures.update({"locked_code": run["code"], "amp_low": int(run["amp_low"]),
                    "cal_ms": 1e3 * run["lock_s"], "locked_peak_v": locked_peak,
                    "peak_ok": int(PEAK_WINDOW[0] <= locked_peak <= PEAK_WINDOW[1])})
    if table:
        search.write_table(table, peaks, trip,
                           f"model table at {env['corner']}: settled peak at xi (V) per code, "
                           "trip amplitude")
    if sample or table:
        # a sample has no large-signal run at full drive, so no start-up time
        return figures, fitted, peaks, trace

    t90 = start_time(start, full)
    if t90 is None:
        raise ModelError("full drive does not reach 90% of its amplitude in 100 ms")
    figures.update({"full_peak_v": full_peak, "t90_ms": 1e3 * t90})

    # settling of one trial against its wait, from full drive to the locked code
    locked_curve = surface.at_code(run["code"])
    least = None
    for wait_sel in range(16):
        _, read = envelope.reading(full_peak, locked_curve, envelope.wait_cycles(wait_sel))
        figures[f"settle_pct_ws{wait_sel}"] = 100 * (read - locked_peak) / locked_peak
    reference = search.expected_lock(peaks, trip)[0]
    for wait_sel in reversed(range(16)):
        if envelope.calibrate(surface, full, trip, wait_sel, start, CLOCK_LEVEL)["code"] != reference:
            break
        least = wait_sel
    figures["least_wait_sel"] = least if least is not None else -1
    if least is None:
        raise ModelError("no wait_sel holds the settled search's code")

    # phase noise: Leeson estimate from the core's noise at the locked code
    frequency, noise = noise_run(env, run["code"])
    at_carrier = float(np.interp(math.log(envelope.F0), np.log(frequency), noise["total"]))
    rhigh = float(np.interp(math.log(envelope.F0), np.log(frequency), noise["rhigh"]))
    if not rhigh > 0:
        raise ModelError("the core's rhigh resistors make no noise in .noise")
    corner = flicker_corner(env, fitted["currents"][run["code"]])
    motional = locked_peak / volts_per_amp
    figures.update({"noise_nv_rthz": 1e9 * math.sqrt(at_carrier),
                    "rhigh_noise_pct": 100 * rhigh / at_carrier,
                    "flicker_corner_khz": corner / 1e3,
                    "pn_1k_dbc": envelope.leeson_dbc(OFFSET, at_carrier, motional, corner,
                                                     env["kelvin"])})
    offsets = np.logspace(1, 6, 26)
    with open(env["folder"] / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz,dbc_hz\n")
        for offset in offsets:
            level = envelope.leeson_dbc(offset, at_carrier, motional, corner, env["kelvin"])
            handle.write(f"{offset:.6g},{level:.3f}\n")

    # start-up and calibration envelope, full crystal, replayed in small steps
    wait = envelope.wait_cycles(WAIT_SEL) * envelope.PERIOD
    clock = trace[0][0]
    segments = [(clock, 32), (wait, 32)] + [(wait, code) for code, _ in run["trials"]]
    segments.append((2 * wait, run["code"]))
    with open(env["folder"] / "envelope.csv", "w") as handle:
        handle.write("time_ms,peak_v,code\n")
        amplitude, elapsed = start, 0.0
        for duration, code in segments:
            rneg = full if code == 32 else surface.at_code(code)
            steps = 40
            for _ in range(steps):
                handle.write(f"{1e3 * elapsed:.6g},{amplitude:.6g},{code}\n")
                amplitude = envelope.grow(amplitude, rneg, duration / steps)
                elapsed += duration / steps
        handle.write(f"{1e3 * elapsed:.6g},{amplitude:.6g},{run['code']}\n")

    if env["corner"] == "tt":
        transistor, drift = q30_peak(env, run["code"])
        figures.update({"q30_peak_v": transistor, "q30_drift_mv": 1e3 * drift,
                        "amp_error_pct": 100 * (locked_peak - transistor) / transistor})
    return figures, fitted, peaks, trace


def report(figures, fitted, peaks):
    for code, (small, found) in sorted(fitted["points"].items()):
        listed = ", ".join(f"{a:.3f} V {r:.1f} ohm" for a, r, _ in found)
        print(f"# rneg at code {code}: small-signal {small:.1f} ohm; {listed}")
    if fitted["full_points"]:
        listed = ", ".join(f"{a:.3f} V {r:.1f} ohm" for a, r, _ in fitted["full_points"])
        print(f"# rneg at full drive: idle {fitted['full_small']:.1f} ohm; clocked {listed}")
    print("# settled peak per code (V): " + " ".join(f"{p:.3f}" for p in peaks))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="also write the amplitude-against-code table here")
    args = parser.parse_args(argv)
    try:
        env = environment()
        figures, fitted, peaks, _ = model_figures(env, args.table)
    except (ModelError, BlockError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures, fitted, peaks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
