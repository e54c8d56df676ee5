"""Amplitude and headroom at one fixed code, over the last 16 cycles of the run."""
import os
import measure

NAMES = ["vdd", "xi", "xo", "nfloor", "idd", "nb0", "nb1", "nb2", "nb3", "nb4"]


def sources_in_use(code):
    """The floor and the bit sources that the code switches on; the leg is off."""
    if not 0 <= code <= 31:
        raise measure.MeasureError(f"code {code} outside 0 to 31")
    return ["nfloor"] + [f"nb{bit}" for bit in range(5) if code >> bit & 1]


def main():
    code = os.environ.get("SIGNOFF_CODE")
    if code is None:
        raise measure.MeasureError("SIGNOFF_CODE is not set")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ampcode.dat")
    time, nodes = measure.load_wrdata(path, NAMES)
    stop = time[-1]
    start = stop - 16 * 62.5e-9
    # a source's drain is the node between it and its switch, highest at the top of xo's swing
    top = max(measure.peak(time, nodes[name], start, stop) for name in sources_in_use(round(float(code))))
    return {
        "peak_v": measure.peak_above_mean(time, nodes["xi"], start, stop),
        "xi_mean_v": measure.mean(time, nodes["xi"], start, stop),
        "xo_mean_v": measure.mean(time, nodes["xo"], start, stop),
        "mn_vds_min": min(v for _, v in measure.window(time, nodes["xo"], start, stop)),
        "dac_vsd_min": nodes["vdd"][-1] - top,
        "idd_ua": -1e6 * measure.mean(time, nodes["idd"], start, stop),
        # what xo's mean still moves over the saved record, as a check of the settling
        "xo_drift_mv": 1e3 * (measure.mean(time, nodes["xo"], start, stop)
                              - measure.mean(time, nodes["xo"], time[0], time[0] + 16 * 62.5e-9)),
    }


if __name__ == "__main__":
    measure.run(main)
