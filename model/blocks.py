"""Block runs of the model: each deck is simulated by ngspice in the run folder."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
PERIOD = 62.5e-9

# Solver settings tried in turn when a run stops with "timestep too small", which the kit's
# p-well diodes do now and then, each time under different settings
ATTEMPTS = ["reltol=1e-3", "reltol=1e-4", "reltol=1e-3 gmin=1e-11", "reltol=1e-3 rshunt=1e12"]
STALL = re.compile(r"[Tt]imestep too small")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"(^|\s)(error|Error|ERROR)\b|simulation\(s\) aborted|"
                     r"no simulations run|doAnalyses: .*(failed|aborted)")


class BlockError(Exception):
    pass


def deck_text(deck, header, netlist, tokens=None, params=None):
    lines = (DECKS / deck).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    tokens = dict(tokens or {})
    if "@DIE@" in body:
        tokens["DIE"] = (DECKS / "die.spice").read_text()
    for key, value in tokens.items():
        body = body.replace(f"@{key}@", str(value))
    for key, value in tokens.items():
        body = body.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", body)
    if left:
        raise BlockError(f"{deck}: no value for {', '.join(sorted(set(left)))}")
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^(\.param\b.*?\b{key}=)\S+", rf"\g<1>{value}", body, flags=re.M)
        if count != 1:
            raise BlockError(f"{deck}: no .param {key}")
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'spice' / 'board.spice'}\n{body}\n")


def run_deck(name, deck, folder, header, netlist, tokens=None, params=None, expect=()):
    """Simulate one deck; return the 'name = number' figures it printed."""
    folder = Path(folder)
    for attempt, options in enumerate(ATTEMPTS, 1):
        text = simulate_once(name, deck, folder, header, netlist,
                             dict(tokens or {}, OPTIONS=options), params)
        if not STALL.search(text):
            break
        (folder / f"{name}.log").rename(folder / f"{name}.attempt{attempt}.log")
        print(f"# {name}: attempt {attempt} ({options}) stopped on timestep too small")
    else:
        raise BlockError(f"{name}: timestep too small with every solver setting")
    log = folder / f"{name}.log"
    trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise BlockError(f"{name}: {trouble[0].strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{name}: unreadable figure '{line.strip()}'") from None
            if not math.isfinite(value):
                raise BlockError(f"{name}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    missing = [key for key in expect if key not in figures]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} printed, see {log}")
    return figures


def simulate_once(name, deck, folder, header, netlist, tokens, params):
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, header, netlist, tokens, params))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 and not STALL.search(text):
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return text


def read_wrdata(path, count):
    """Time and `count` vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BlockError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"expected {2 * count} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise BlockError(f"{path}: nan or time running backwards")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def on_grid(time, values, start, cycles, points=256):
    """Values resampled on a uniform grid of whole cycles from `start`."""
    if start < time[0] - 1e-12 or start + cycles * PERIOD > time[-1] + 1e-12:
        raise BlockError(f"window {start:.4g} s + {cycles} cycles lies outside the run")
    grid = start + np.arange(cycles * points) * PERIOD / points
    return grid, [np.interp(grid, time, value) for value in values]


def fundamental(grid, values):
    """Complex amplitude of the 16 MHz component over whole cycles."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * grid / PERIOD))


def peak_above_mean(values):
    return float(np.max(values) - np.mean(values))
