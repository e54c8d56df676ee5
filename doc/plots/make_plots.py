"""Draws the datasheet plots from a lock run and an amplitude-against-code sweep.

    python3 doc/plots/make_plots.py LOCK_DAT AMPCODE_FOLDER

LOCK_DAT is lock.dat of a lock bench run at tt; AMPCODE_FOLDER is the spec/ampcode folder of
`signoff sim signoff/nerite.toml ampcode --corner tt --at code=0,4,8,12,16,20,24,28,31`.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import measure  # noqa: E402
from post_lock import NAMES  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def lock_plot(path):
    time, nodes = measure.load_wrdata(path, NAMES)
    micro = [t * 1e6 for t in time]
    code = [sum((nodes[f"c{bit}"][index] > 0.6) << bit for bit in range(5)) for index in range(len(time))]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    top.plot(micro, nodes["xi"], linewidth=0.3)
    top.set_ylabel("v(xi) (V)")
    top.grid(True)
    bottom.step(micro, code, where="post")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    top.set_title("Lock bench, tt, Q = 30, wait_sel = 2 (extracted core, DAC)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "lock_tt.png"), dpi=90)


def ampcode_plot(base):
    """Peak and Mn's least VDS of every run folder (CORNER_code_N) of an ampcode sweep."""
    points = {}
    for folder in sorted(os.listdir(base)):
        if "_code_" not in folder:
            continue
        code = int(float(folder.split("_code_")[1]))
        with open(os.path.join(base, folder, "post.log")) as log:
            figures = dict(line.split(" = ") for line in log.read().splitlines() if " = " in line)
        points[code] = (float(figures["peak_v"]), float(figures["mn_vds_min"]))
    if not points:
        raise SystemExit(f"no ampcode runs under {base}")
    codes = sorted(points)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(codes, [points[c][0] for c in codes], "o-", label="peak at xi")
    axis.plot(codes, [points[c][1] for c in codes], "s--", label="least v(xo), Mn's VDS")
    axis.axhspan(0.25, 0.40, color="0.9", label="locked peak window")
    axis.set_xlabel("DAC code (leg off)")
    axis.set_ylabel("V")
    axis.set_title("Amplitude against code, tt, Q = 30 (extracted core, DAC)")
    axis.grid(True)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "ampcode_tt.png"), dpi=90)


if __name__ == "__main__":
    lock_plot(sys.argv[1])
    if len(sys.argv) > 2:
        ampcode_plot(sys.argv[2])
