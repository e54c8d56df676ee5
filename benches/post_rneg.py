"""Clocked negative resistance: -Re(V/I) of the fundamental over the last cycles of the sine drive,
with the rail, xo's mean and the DAC's least source-drain voltage of the same window."""
import os
import measure

CYCLE = 62.5e-9
READ_CYCLES = 16
RAIL_DRIFT = 0.005
NAMES = ["xi", "xo", "arm", "clk", "xo_die", "vneg", "vdd", "nfloor", "nleg", "nb0", "nb1", "nb2", "nb3", "nb4"]
SOURCES = ["nfloor", "nleg", "nb0", "nb1", "nb2", "nb3", "nb4"]


def idle_figures(path):
    """The operating point's figures that the deck wrote beside its data."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path}: missing")
    figures = {}
    with open(path) as text:
        for line in text:
            name, equals, value = line.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
    for name in ("rneg_idle_ohm", "dac_vsd_idle_v"):
        if name not in figures:
            raise measure.MeasureError(f"{path}: no {name}")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    idle = idle_figures(os.path.join(folder, "idle.txt"))
    time, nodes = measure.load_wrdata(os.path.join(folder, "rneg.dat"), NAMES)
    start = time[-1] - READ_CYCLES * CYCLE
    across = [a - b for a, b in zip(nodes["xi"], nodes["xo"])]
    drive = measure.fundamental(time, nodes["arm"], start, READ_CYCLES, CYCLE)
    if abs(drive) == 0:
        raise measure.MeasureError("no drive current at 16 MHz")
    impedance = measure.fundamental(time, across, start, READ_CYCLES, CYCLE) / drive
    stop = time[-1]

    # the clocked state must have settled: a rail still moving reads a state between the two
    drift = (measure.mean(time, nodes["vneg"], start, stop)
             - measure.mean(time, nodes["vneg"], start - READ_CYCLES * CYCLE, start))
    if abs(drift) > RAIL_DRIFT:
        raise measure.MeasureError(f"the rail moved by {1e3 * drift:.1f} mV over the last cycles")
    vdd = measure.mean(time, nodes["vdd"], start, stop)
    edges = [t for t in measure.crossings(time, nodes["clk"], vdd / 2, "rise") if t >= start]
    top = max(measure.peak(time, nodes[name], start, stop) for name in SOURCES)
    figures = {
        "rneg_clocked_ohm": -impedance.real,
        "arm_ua": 1e6 * abs(drive),
        "xi_swing_mv": 1e3 * measure.peak_above_mean(time, nodes["xi"], start, stop),
        "xo_clocked_v": measure.mean(time, nodes["xo_die"], start, stop),
        "vneg_clocked_v": measure.mean(time, nodes["vneg"], start, stop),
        "rail_drift_mv": 1e3 * drift,
        "dac_vsd_clocked_v": vdd - top,
        "clock_edges": len(edges),
    }
    figures["rneg_ohm"] = min(idle["rneg_idle_ohm"], figures["rneg_clocked_ohm"])
    figures["dac_vsd_min_v"] = min(idle["dac_vsd_idle_v"], figures["dac_vsd_clocked_v"])
    return figures


if __name__ == "__main__":
    measure.run(main)
