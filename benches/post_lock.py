"""Lock figures: whether and where the search locked, the settled peak, current and ripple."""
import os
import measure

CYCLE = 62.5e-9
NAMES = ["xi", "idd", "locked", "amp_low", "sample", "clk", "c0", "c1", "c2", "c3", "c4"]


def level(values, vdd):
    return 1 if values[-1] > vdd / 2 else 0


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lock.dat")
    time, nodes = measure.load_wrdata(path, NAMES)
    stop = time[-1]
    figures = {"run_s": measure.elapsed_seconds(os.path.join(os.path.dirname(path), "run.sp"), path)}

    # wait length from two successive falls of sample, in clock periods
    falls = measure.crossings(time, nodes["sample"], vdd / 2, "fall")
    if len(falls) < 3:
        raise measure.MeasureError("fewer than three waits ended before the run stopped")
    clock = measure.period(time, nodes["clk"], vdd / 2, falls[0], falls[2])
    figures["wait_cycles"] = round((falls[2] - falls[1]) / clock)
    figures["clock_mhz"] = 1e-6 / clock

    lock_edges = measure.crossings(time, nodes["locked"], vdd / 2, "rise")
    figures["locked"] = 1 if lock_edges and level(nodes["locked"], vdd) else 0
    if not figures["locked"]:
        return figures
    figures["lock_us"] = lock_edges[0] * 1e6
    figures["code"] = sum(level(nodes[f"c{bit}"], vdd) << bit for bit in range(5))
    figures["amp_low"] = level(nodes["amp_low"], vdd)

    # settled figures over the last cycles, at least 3 us after the lock
    start = stop - 16 * CYCLE
    if start < lock_edges[0] + 3e-6:
        raise measure.MeasureError("run stops too soon after the lock")
    figures["peak_v"] = measure.peak_above_mean(time, nodes["xi"], start, stop)
    figures["idd_ua"] = -1e6 * measure.mean(time, nodes["idd"], lock_edges[0] + CYCLE, lock_edges[0] + 17 * CYCLE)
    figures["ripple_mv"] = 1e3 * measure.ripple(time, nodes["xi"], stop - 32 * clock, stop, clock)
    return figures


if __name__ == "__main__":
    measure.run(main)
