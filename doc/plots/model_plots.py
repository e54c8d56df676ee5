"""Datasheet plots of a model run: python3 doc/plots/model_plots.py MODEL_FOLDER [--out FOLDER]."""
import argparse
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = os.path.dirname(os.path.abspath(__file__))
ENVELOPE_HEADER = ("time_ms", "peak_v", "code")
PHASE_NOISE_HEADER = ("offset_hz", "dbc_hz")
LEG_ON = 32
STRETCH_OFFSET_HZ = 1e3
STRETCH_DBC_HZ = -135


class InputError(Exception):
    pass


def read_table(path, header):
    """Rows of floats from a comma-separated file that starts with exactly `header`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise InputError(f"{path}: empty file")
    if tuple(field.strip() for field in lines[0].split(",")) != header:
        raise InputError(f"{path}: header must be {','.join(header)}, got {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields where {len(header)} are needed: {line!r}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: not a finite number: {line!r}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no data below the header")
    return rows


def read_envelope(path):
    """(time_ms, peak_v, code) rows; code 32 stands for the start-up leg on."""
    rows = []
    for number, (time_ms, peak_v, code) in enumerate(read_table(path, ENVELOPE_HEADER), start=2):
        if code != int(code) or not 0 <= code <= LEG_ON:
            raise InputError(f"{path}:{number}: code {code:g} is not a whole number from 0 to {LEG_ON}")
        if peak_v < 0:
            raise InputError(f"{path}:{number}: negative peak {peak_v:g} V")
        if rows and time_ms <= rows[-1][0]:
            raise InputError(f"{path}:{number}: time {time_ms:g} ms does not rise")
        rows.append((time_ms, peak_v, int(code)))
    return rows


def read_phase_noise(path):
    """(offset_hz, dbc_hz) rows with rising, positive offsets."""
    rows = read_table(path, PHASE_NOISE_HEADER)
    for index, (offset_hz, _) in enumerate(rows):
        if offset_hz <= 0:
            raise InputError(f"{path}:{index + 2}: offset {offset_hz:g} Hz is not positive")
        if index and offset_hz <= rows[index - 1][0]:
            raise InputError(f"{path}:{index + 2}: offset {offset_hz:g} Hz does not rise")
    return rows


def envelope_plot(rows, png):
    time_ms = [row[0] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time_ms, [row[1] for row in rows], linewidth=1)
    top.axhspan(0.25, 0.40, color="0.9", label="locked peak window")
    top.set_ylabel("peak at xi (V)")
    top.grid(True)
    top.legend(fontsize=8, loc="upper right")
    bottom.step(time_ms, [row[2] for row in rows], where="post")
    bottom.set_yticks([0, 8, 16, 24, LEG_ON])
    bottom.set_yticklabels(["0", "8", "16", "24", "leg on"])
    bottom.set_ylim(-1, LEG_ON + 2)
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True)
    top.set_title("Start-up envelope, full crystal (model)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def phase_noise_plot(rows, png):
    figure, axis = plt.subplots(figsize=(7, 4.2))
    axis.semilogx([row[0] for row in rows], [row[1] for row in rows], linewidth=1, label="estimate")
    axis.plot([STRETCH_OFFSET_HZ], [STRETCH_DBC_HZ], "kv", label="stretch limit at 1 kHz")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("Phase noise, Leeson estimate from .noise of the core (model)")
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model plots for the datasheet")
    parser.add_argument("folder", help="model run folder with envelope.csv and phase_noise.csv")
    parser.add_argument("--out", default=HERE, help="folder for the PNGs (default: doc/plots)")
    options = parser.parse_args(arguments)

    # read both before drawing, so a bad file leaves no half-updated set of plots
    try:
        envelope = read_envelope(os.path.join(options.folder, "envelope.csv"))
        phase_noise = read_phase_noise(os.path.join(options.folder, "phase_noise.csv"))
    except InputError as error:
        sys.exit(f"model_plots: {error}")

    envelope_plot(envelope, os.path.join(options.out, "model_envelope.png"))
    phase_noise_plot(phase_noise, os.path.join(options.out, "model_phase_noise.png"))


if __name__ == "__main__":
    main()
