"""Lock figures: start state, whether and where the search locked, the logic's clock gate, the settled peak,
current, ripple and drive."""
import os
import measure

CYCLE = 62.5e-9
# motional resistance of xtal_q30 on the bench board
RM = 80.0
# the rail counts as settled once its mean over each cycle stays this close to its level at
# the end of the first trial
RAIL_BAND = 0.01
NAMES = ["xi", "idd", "locked", "amp_low", "sample", "clk", "c0", "c1", "c2", "c3", "c4", "leg", "diode", "diode_cap",
         "motional", "vneg", "clk_gated", "gate_latch", "xo", "mid"]


def level(values, vdd):
    return 1 if values[-1] > vdd / 2 else 0


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "lock.dat")
    time, nodes = measure.load_wrdata(path, NAMES)
    stop = time[-1]
    conduction = [whole - cap for whole, cap in zip(nodes["diode"], nodes["diode_cap"])]
    figures = {"run_s": measure.elapsed_seconds(os.path.join(os.path.dirname(path), "run.sp"), path)}

    # operating point
    figures["code_start"] = sum(measure.logic_level(nodes[f"c{bit}"][0], vdd) << bit for bit in range(5))
    figures["leg_on_start"] = measure.logic_level(nodes["leg"][0], vdd)
    figures["gate_open_start"] = measure.logic_level(nodes["gate_latch"][0], vdd)

    # full drive over the last cycles before the leg switches off
    leg_off = measure.crossings(time, nodes["leg"], vdd / 2, "fall")
    if not leg_off:
        raise measure.MeasureError("the leg never switches off")
    full = (leg_off[0] - 16 * CYCLE, leg_off[0])
    figures["diode_full_ua"] = 1e6 * measure.peak(time, conduction, *full)
    figures["diode_full_total_ua"] = 1e6 * measure.peak(time, nodes["diode"], *full)
    figures["drive_full_uw"] = 1e6 * measure.resistor_power(time, nodes["motional"], RM, *full)

    # wait length from two successive falls of sample, in clock periods
    falls = measure.crossings(time, nodes["sample"], vdd / 2, "fall")
    if len(falls) < 3:
        raise measure.MeasureError("fewer than three waits ended before the run stopped")
    clock = measure.period(time, nodes["clk"], vdd / 2, falls[0], falls[2])
    figures["wait_cycles"] = round((falls[2] - falls[1]) / clock)
    figures["clock_mhz"] = 1e-6 / clock

    # first trial: the pump starts with the leg off, and the rail and the amplitude must have
    # settled before the hold capacitor is cleared at 3/4 of the wait
    wait = figures["wait_cycles"] * clock
    trial_end = leg_off[0] + wait
    if trial_end > stop:
        raise measure.MeasureError("the run stops inside the first trial")
    rail_end = measure.mean(time, nodes["vneg"], trial_end - 16 * CYCLE, trial_end)
    cycles = int(wait / clock)
    cycle_means = [measure.mean(time, nodes["vneg"], leg_off[0] + k * clock, leg_off[0] + (k + 1) * clock)
                   for k in range(cycles)]
    outside = [k for k, value in enumerate(cycle_means) if abs(value - rail_end) > RAIL_BAND]
    figures["rail_settle_cycles"] = outside[-1] + 1 if outside else 0
    figures["rail_trial1_v"] = rail_end
    figures["trial1_drift_mv"] = 1e3 * (measure.peak_above_mean(time, nodes["xi"], trial_end - 16 * CYCLE, trial_end)
                                        - measure.peak_above_mean(time, nodes["xi"], trial_end - 32 * CYCLE,
                                                                  trial_end - 16 * CYCLE))

    lock_edges = measure.crossings(time, nodes["locked"], vdd / 2, "rise")
    figures["locked"] = 1 if lock_edges and level(nodes["locked"], vdd) else 0
    if not figures["locked"]:
        return figures
    figures["lock_us"] = lock_edges[0] * 1e6
    figures["code"] = sum(level(nodes[f"c{bit}"], vdd) << bit for bit in range(5))
    figures["amp_low"] = level(nodes["amp_low"], vdd)

    # logic clock: every clk_out edge up to the lock, none after it
    clock_rises = measure.crossings(time, nodes["clk"], vdd / 2, "rise")
    gated_rises = measure.crossings(time, nodes["clk_gated"], vdd / 2, "rise")
    figures["logic_edges_missed"] = (len([t for t in clock_rises if t < lock_edges[0]])
                                     - len([t for t in gated_rises if t < lock_edges[0]]))
    figures["logic_edges_locked"] = len([t for t in gated_rises if t > lock_edges[0]])

    # settled figures over the last cycles, at least 3 us after the lock, which is over
    # fifteen time constants of the negative rail (2.4 pF on its 65 kohm path to vss)
    start = stop - 16 * CYCLE
    if start < lock_edges[0] + 3e-6:
        raise measure.MeasureError("run stops too soon after the lock")
    figures["peak_v"] = measure.peak_above_mean(time, nodes["xi"], start, stop)
    figures["idd_ua"] = -1e6 * measure.mean(time, nodes["idd"], lock_edges[0] + CYCLE, lock_edges[0] + 17 * CYCLE)
    figures["idd_late_ua"] = -1e6 * measure.mean(time, nodes["idd"], start, stop)
    figures["vneg_v"] = measure.mean(time, nodes["vneg"], start, stop)
    figures["xi_mean_v"] = measure.mean(time, nodes["xi"], start, stop)
    figures["xo_mean_v"] = measure.mean(time, nodes["xo"], start, stop)
    figures["mid_mean_v"] = measure.mean(time, nodes["mid"], start, stop)
    figures["shift_v"] = figures["xo_mean_v"] - figures["mid_mean_v"]
    figures["ripple_mv"] = 1e3 * measure.ripple(time, nodes["xi"], stop - 32 * clock, stop, clock)
    figures["diode_locked_ua"] = 1e6 * measure.peak(time, conduction, start, stop)
    figures["diode_locked_total_ua"] = 1e6 * measure.peak(time, nodes["diode"], start, stop)
    figures["drive_locked_uw"] = 1e6 * measure.resistor_power(time, nodes["motional"], RM, start, stop)
    return figures


if __name__ == "__main__":
    measure.run(main)
