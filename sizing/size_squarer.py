#!/usr/bin/env python3
"""Device sizes of xo_squarer from the gm/ID tables at the typical corner."""

import math

import numpy as np

from gmid import Table

VDD = 1.2
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
F_CLOCK = 16e6
HALF = VDD / 2

# coupling and self-bias
COUPLING_PERIODS = 3
CMIM_DENSITY = 1.5e-3  # F/m2
CC_TARGET = 1e-12
RHIGH_SHEET = 1360.0
RHIGH_WIDTH = 0.5e-6

# first stage
I_STAGE1 = 20e-6
L_STAGE1 = 1e-6

# Schmitt trigger
I_STAGE2 = 6e-6
L_STAGE2 = 1e-6
L_FEEDBACK = 3e-6
FEEDBACK_RATIO = 0.8
FEEDBACK_SOURCE = 0.2
HYSTERESIS_AT_XI = 5e-3
VDS_FLOOR = 0.01

# output buffer
C_STDCELL_INPUT = 2e-15
C_WIRE_OUT = 5e-15
C_WIRE_INNER = 1e-15
BUFFER_DELAY = 0.1e-9
L_MIN = 0.13e-6
W_MIN = 0.15e-6


def bisect(function, low, high, steps):
    """Root of an increasing function, elementwise over arrays."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        positive = function(middle) > 0
        high = np.where(positive, middle, high)
        low = np.where(positive, low, middle)
    return 0.5 * (low + high)


def stack_current(table, w_main, w_feedback, vdd, vin, vout):
    """Current of one half of the Schmitt trigger, voltages taken from its own rail.

    The middle node is solved from the bottom device against the top and the
    feedback device. It is kept inside the table's VDS and VSB range (10 to
    400 mV), which only clips points far from the switching thresholds.
    """
    def excess(middle):
        bottom = w_main * table.id_w(vin, L_STAGE2, middle)
        top = w_main * table.id_w(np.maximum(vin - middle, 0), L_STAGE2, np.maximum(vout - middle, VDS_FLOOR), middle)
        feedback = w_feedback * table.id_w(np.maximum(vout - middle, 0), L_FEEDBACK, vdd - middle, middle)
        return bottom - top - feedback

    upper = np.clip(np.minimum(vout, vin) - VDS_FLOOR, VDS_FLOOR, 0.4)
    middle = bisect(excess, np.full(vin.shape, VDS_FLOOR), upper, steps=20)
    return w_main * table.id_w(np.maximum(vin - middle, 0), L_STAGE2, np.maximum(vout - middle, VDS_FLOOR), middle)


def schmitt_thresholds(nmos, pmos, w2n, w2p, w4n, w4p, vdd):
    """Switching thresholds as the turning points of the DC curve, walked from the output."""
    output = np.linspace(vdd - 0.03, 0.03, 91)

    def net(vin):
        down = stack_current(nmos, w2n, w4n, vdd, vin, output)
        up = stack_current(pmos, w2p, w4p, vdd, vdd - vin, vdd - output)
        return down - up

    vin = bisect(net, np.full(output.shape, 0.2), np.full(output.shape, vdd - 0.2), steps=24)
    # The rising threshold is the turning point in the upper half of the
    # output range and the falling one the turning point in the lower half.
    upper = output > vdd / 2
    high = float(np.max(vin[upper]))
    low = float(np.min(vin[~upper]))
    edges = (vin[upper][0], vin[upper][-1], vin[~upper][0], vin[~upper][-1])
    if high in edges[:1] or low in edges[3:]:
        raise RuntimeError("Schmitt trigger thresholds not found inside the output range")
    return high, low


def inverter_trip(nmos, pmos, wn, wp, length, vdd):
    def net(v):
        return wn * nmos.id_w(v, length, v) - wp * pmos.id_w(vdd - v, length, vdd - v)
    return float(bisect(net, np.array(0.2), np.array(vdd - 0.2), steps=30))


def snap(width, grid=0.05e-6):
    return max(W_MIN, grid * round(width / grid))


def report(name, device, w, l, target):
    print(f"{name:5s} {device:4s} W={w * 1e6:6.2f}u L={l * 1e6:5.2f}u  {target}")


def main():
    nmos = Table.load("nmos", "tt")
    pmos = Table.load("pmos", "tt")

    print("coupling and self-bias")
    side = math.sqrt(CC_TARGET / CMIM_DENSITY)
    side = 1e-6 * round(side * 1e6)
    cc = side * side * CMIM_DENSITY
    tau = COUPLING_PERIODS / F_CLOCK
    rf = tau / cc
    # rhigh length from the kit symbol's formula (head resistance plus body)
    rf_length = (rf - 1.6e-4 / RHIGH_WIDTH) * (RHIGH_WIDTH - 0.04e-6) / RHIGH_SHEET
    rf_length = 1e-6 * round(rf_length * 1e6)
    print(f"C1    cmim W={side * 1e6:.0f}u L={side * 1e6:.0f}u  Cc={cc * 1e12:.2f} pF")
    print(f"R1    rhigh W={RHIGH_WIDTH * 1e6:.1f}u L={rf_length * 1e6:.0f}u  Rf={rf / 1e3:.0f} kohm, "
          f"Rf*Cc={tau * 1e9:.0f} ns ({COUPLING_PERIODS} cycles)")

    print("first stage, self-biased at vdd/2")
    n1 = nmos.lookup_vgs(vgs=HALF, l=L_STAGE1, vds=HALF)
    p1 = pmos.lookup_vgs(vgs=HALF, l=L_STAGE1, vds=HALF)
    w1n = snap(I_STAGE1 / n1["id_w"])
    w1p = snap(I_STAGE1 / p1["id_w"])
    report("MN1", "nmos", w1n, L_STAGE1,
           f"{I_STAGE1 * 1e6:.0f} uA at VGS=vdd/2, gm/ID={n1['gm_id']:.1f}, gm/gds={n1['gm_gds']:.0f}")
    report("MP1", "pmos", w1p, L_STAGE1,
           f"{I_STAGE1 * 1e6:.0f} uA at VSG=vdd/2, gm/ID={p1['gm_id']:.1f}, gm/gds={p1['gm_gds']:.0f}")
    gm1 = I_STAGE1 * (n1["gm_id"] + p1["gm_id"])
    gds1 = I_STAGE1 * (n1["gm_id"] / n1["gm_gds"] + p1["gm_id"] / p1["gm_gds"]) + 1 / rf
    c_in = n1["cgg_w"] * w1n + p1["cgg_w"] * w1p
    gain = gm1 / gds1
    omega_tau = 2 * math.pi * F_CLOCK * rf * cc
    # sb is loaded by Rf/(1 + gain), so the gain from xi at 16 MHz is close to omega*Rf*Cc
    gain_xi = gain * omega_tau / math.hypot(1 + gain, omega_tau) * cc / (cc + c_in)
    print(f"      gain {gain:.0f}, input {c_in * 1e15:.0f} fF, gain from xi at 16 MHz {gain_xi:.1f}")

    print("Schmitt trigger")
    hysteresis = HYSTERESIS_AT_XI * gain_xi
    # the two stacked devices are treated as one of twice the length
    n2 = nmos.lookup_vgs(vgs=HALF, l=2 * L_STAGE2, vds=HALF)
    p2 = pmos.lookup_vgs(vgs=HALF, l=2 * L_STAGE2, vds=HALF)
    w2n = snap(I_STAGE2 / n2["id_w"])
    w2p_first = I_STAGE2 / p2["id_w"]

    drive = VDD - FEEDBACK_SOURCE
    i_feedback = FEEDBACK_RATIO * I_STAGE2
    n4 = nmos.lookup_vgs(vgs=drive, l=L_FEEDBACK, vds=drive, vsb=FEEDBACK_SOURCE)
    p4 = pmos.lookup_vgs(vgs=drive, l=L_FEEDBACK, vds=drive, vsb=FEEDBACK_SOURCE)
    w4n = snap(i_feedback / n4["id_w"])
    w4p = snap(i_feedback / p4["id_w"])

    # The PMOS stack is trimmed so that the window is centred on the rest
    # level of the first stage, where noise before start-up would act.
    trip1 = inverter_trip(nmos, pmos, w1n, w1p, L_STAGE1, VDD)

    def offset(w2p):
        high, low = schmitt_thresholds(nmos, pmos, w2n, w2p, w4n, w4p, VDD)
        return 0.5 * (high + low) - trip1

    widths = [w2p_first, 0.8 * w2p_first]
    offsets = [offset(width) for width in widths]
    for _ in range(2):
        slope = (offsets[-1] - offsets[-2]) / (math.log(widths[-1]) - math.log(widths[-2]))
        widths.append(widths[-1] * math.exp(-offsets[-1] / slope))
        offsets.append(offset(widths[-1]))
    w2p = snap(widths[-1])

    report("MN2/3", "nmos", w2n, L_STAGE2, f"stack {I_STAGE2 * 1e6:.0f} uA at VGS=vdd/2, gm/ID={n2['gm_id']:.1f}")
    report("MP2/3", "pmos", w2p, L_STAGE2,
           f"window centred on the first stage (plain {I_STAGE2 * 1e6:.0f} uA sizing gives {w2p_first * 1e6:.2f}u)")
    report("MN4", "nmos", w4n, L_FEEDBACK,
           f"feedback {w4n * n4['id_w'] * 1e6:.1f} uA at VGS={drive:.1f} (target {i_feedback * 1e6:.0f} uA)")
    report("MP4", "pmos", w4p, L_FEEDBACK,
           f"feedback {w4p * p4['id_w'] * 1e6:.1f} uA at VSG={drive:.1f} (target {i_feedback * 1e6:.0f} uA)")
    print(f"      hysteresis target {HYSTERESIS_AT_XI * 1e3:.0f} mV at xi, {hysteresis * 1e3:.0f} mV at the trigger input")

    print("predicted thresholds")
    for corner, vdd in CORNERS.items():
        nmos_corner = Table.load("nmos", corner)
        pmos_corner = Table.load("pmos", corner)
        trip = inverter_trip(nmos_corner, pmos_corner, w1n, w1p, L_STAGE1, vdd)
        high, low = schmitt_thresholds(nmos_corner, pmos_corner, w2n, w2p, w4n, w4p, vdd)
        print(f"      {corner:8s} first stage {trip:.3f} V, trigger {low:.3f} to {high:.3f} V "
              f"(width {(high - low) * 1e3:.0f} mV, centre {(0.5 * (high + low) - trip) * 1e3:+.0f} mV)")

    print("output buffer")
    n6 = nmos.lookup_vgs(vgs=VDD, l=L_MIN, vds=HALF)
    p6 = pmos.lookup_vgs(vgs=VDD, l=L_MIN, vds=HALF)
    load = C_STDCELL_INPUT + C_WIRE_OUT
    i6 = load * HALF / BUFFER_DELAY
    w6n = snap(i6 / n6["id_w"])
    w6p = snap(w6n * n6["id_w"] / p6["id_w"])
    report("MN6", "nmos", w6n, L_MIN, f"{i6 * 1e6:.0f} uA into {load * 1e15:.0f} fF for {BUFFER_DELAY * 1e9:.1f} ns")
    report("MP6", "pmos", w6p, L_MIN, "matches MN6 drive")
    load5 = (w6n * n6["cgg_w"] + w6p * p6["cgg_w"]) + C_WIRE_INNER
    i5 = load5 * HALF / BUFFER_DELAY
    w5n = snap(i5 / n6["id_w"])
    w5p = snap(w5n * n6["id_w"] / p6["id_w"])
    report("MN5", "nmos", w5n, L_MIN, f"{i5 * 1e6:.0f} uA into {load5 * 1e15:.1f} fF for {BUFFER_DELAY * 1e9:.1f} ns")
    report("MP5", "pmos", w5p, L_MIN, "matches MN5 drive")


if __name__ == "__main__":
    main()
