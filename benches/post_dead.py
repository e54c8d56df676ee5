"""Dead-crystal figures: the state the logic holds with no clock, and the swing left at xi."""
import os
import measure

CYCLE = 62.5e-9
NAMES = ["xi", "rst_n", "leg", "locked", "clk", "c0", "c1", "c2", "c3", "c4"]


def state(nodes, index, vdd):
    code = sum(measure.logic_level(nodes[f"c{bit}"][index], vdd) << bit for bit in range(5))
    return code, measure.logic_level(nodes["leg"][index], vdd), measure.logic_level(nodes["locked"][index], vdd)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dead.dat")
    time, nodes = measure.load_wrdata(path, NAMES)
    stop = time[-1]

    releases = measure.crossings(time, nodes["rst_n"], vdd / 2, "rise")
    if not releases:
        raise measure.MeasureError("reset is never released")
    release = releases[0]
    if stop - release < 2e-6:
        raise measure.MeasureError("run stops less than 2 us after the reset release")

    # operating point and the whole reset
    figures = {}
    figures["code_start"], figures["leg_on_start"], figures["locked_start"] = state(nodes, 0, vdd)
    held = [state(nodes, index, vdd) for index, t in enumerate(time) if t < release]
    figures["reset_code_min"] = min(code for code, _, _ in held)
    figures["reset_code_max"] = max(code for code, _, _ in held)
    figures["reset_leg_on_min"] = min(leg for _, leg, _ in held)

    # end of the run
    figures["code"], figures["leg_on"], figures["locked"] = state(nodes, len(time) - 1, vdd)
    figures["locked"] = max(figures["locked"], 1 if measure.crossings(time, nodes["locked"], vdd / 2, "rise") else 0)
    figures["clock_edges"] = len([t for t in measure.crossings(time, nodes["clk"], vdd / 2, "rise") if t > release])
    figures["peak_v"] = measure.peak_above_mean(time, nodes["xi"], stop - 16 * CYCLE, stop)
    return figures


if __name__ == "__main__":
    measure.run(main)
