"""Amplitude and headroom at one fixed code, over the last microsecond of the run."""
import os
import measure


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ampcode.dat")
    time, nodes = measure.load_wrdata(path, ["vdd", "xi", "xo", "nfloor", "idd"])
    stop = time[-1]
    start = stop - 16 * 62.5e-9
    floor_top = max(v for _, v in measure.window(time, nodes["nfloor"], start, stop))
    return {
        "peak_v": measure.peak_above_mean(time, nodes["xi"], start, stop),
        "xi_mean_v": measure.mean(time, nodes["xi"], start, stop),
        "xo_mean_v": measure.mean(time, nodes["xo"], start, stop),
        "mn_vds_min": min(v for _, v in measure.window(time, nodes["xo"], start, stop)),
        "dac_vsd_min": nodes["vdd"][-1] - floor_top,
        "idd_ua": -1e6 * measure.mean(time, nodes["idd"], start, stop),
    }


if __name__ == "__main__":
    measure.run(main)
