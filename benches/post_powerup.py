"""Power-up figures: bias settling and ringing at xi with the motional arm removed, and the negative rail."""
import os
import measure


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.dat")
    time, nodes = measure.load_wrdata(path, ["xi", "vb", "sb", "vneg"])
    stop = time[-1]
    figures = {
        "vneg_v": measure.mean(time, nodes["vneg"], stop - 2e-6, stop),
        "vneg_high_v": max(nodes["vneg"]),
    }

    # with the crystal fitted the squarer clocks the pump, and xi oscillates
    if os.environ.get("SIGNOFF_CLOCK", "0") not in ("0", "0.0"):
        falls = measure.crossings(time, nodes["vneg"], 0.8 * figures["vneg_v"], "fall")
        if figures["vneg_v"] >= 0 or not falls:
            raise measure.MeasureError("the rail never went below vss with the clock running")
        figures["rail_us"] = 1e6 * falls[0]
        return figures

    settle = max(measure.settle_time(time, nodes[name], 0.01) for name in ("xi", "vb", "sb", "vneg"))
    points = measure.window(time, nodes["xi"], stop - 2e-6, stop)
    figures["settle_us"] = settle * 1e6
    figures["ring_mv"] = (max(v for _, v in points) - min(v for _, v in points)) * 1e3
    return figures


if __name__ == "__main__":
    measure.run(main)
