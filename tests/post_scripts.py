"""Writes stand-in wrdata files and runs a bench's post script on them, as signoff does."""
import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def write_wrdata(path, names, state, stop, step):
    """One line a time step, each vector as a time, value pair, as ngspice's wrdata writes them."""
    lines = []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        values = state(t)
        lines.append(" ".join(f"{t:.10e} {values[name]:.10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder, **environment):
    """Exit code and the figures that the post script prints, from its 'name = number' lines."""
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), **{key: str(value) for key, value in environment.items()})
    done = subprocess.run([sys.executable, os.path.join(BENCHES, script)], capture_output=True, text=True,
                          env=settings)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures
