"""Power-up figures: bias settling and ringing at xi with the motional arm removed."""
import os
import measure


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.dat")
    time, nodes = measure.load_wrdata(path, ["xi", "vb", "sb"])
    stop = time[-1]
    settle = max(measure.settle_time(time, nodes[name], 0.01) for name in ("xi", "vb", "sb"))
    points = measure.window(time, nodes["xi"], stop - 2e-6, stop)
    ring = max(v for _, v in points) - min(v for _, v in points)
    return {"settle_us": settle * 1e6, "ring_mv": ring * 1e3}


if __name__ == "__main__":
    measure.run(main)
