#!/usr/bin/env python3
"""Device sizes of xo_comp from the gm/ID tables and the kit's mismatch constant."""

import math

from gmid import Table

F_CLOCK = 16e6
PERIOD = 1 / F_CLOCK
# corner, supply and input common mode (rep + vref, with rep from xo_peak)
CORNERS = {"tt": (1.2, 0.60), "ss_cold": (1.08, 0.72), "ff_hot": (1.32, 0.50)}
REP_HIGH = 0.44
VREF = 0.31

CMIM_DENSITY = 1.506e-3  # F/m2
GRID = 0.5e-6
L_MIN = 0.13e-6

# sg13g2_lv_nmos_delvto_mm in sg13g2_moslv_mismatch.lib, per device
AVT_NMOS = 3.9e-3 * 1e-6
OFFSET_SIGMA = 4e-3
L_PAIR = 0.5e-6
PAIR_FINGERS = 2

# the tail starts at a drop of TAIL_VDS and carries both halves
TAIL_VDS = 0.2

# flying cap and its bypass to rep
C_FLYING = 1e-12
C_WIRE_TOP = 3e-15
BYPASS_RATIO = 1.5

# switch resistance at ss_cold, rep at its highest
RON_REP = 5e3
SETTLE_PERIODS = 6


def snap(value, grid=GRID):
    return max(grid, round(value / grid) * grid)


def cmim_side(capacitance):
    return math.ceil(math.sqrt(capacitance / CMIM_DENSITY) * 1e6) * 1e-6


def row(name, w, l, count, target):
    print(f"{name:<10} w={w * 1e6:5.2f}u l={l * 1e6:4.2f}u x{count:<3} {target}")


def main():
    nmos = Table.load("nmos", "tt")
    print("xo_comp sizes, tables at tt unless named")

    # input pair, from the offset
    area = 2 * (AVT_NMOS / OFFSET_SIGMA) ** 2
    w_pair = snap(area / L_PAIR)
    sigma = math.sqrt(2) * AVT_NMOS / math.sqrt(w_pair * L_PAIR)
    start = nmos.lookup_vgs(CORNERS["tt"][1], L_PAIR, CORNERS["tt"][0] - 0.1)
    gate = start["cgg_w"] * w_pair
    row("M1 M2", w_pair, L_PAIR, 2, f"offset sigma {sigma * 1e3:.1f} mV, "
        f"{PAIR_FINGERS} fingers, Cgg {gate * 1e15:.1f} fF")
    pair_current = {}
    for corner, (vdd, common) in CORNERS.items():
        table = Table.load("nmos", corner)
        point = table.lookup_vgs(common, L_PAIR, vdd - 0.1)
        pair_current[corner] = point["id_w"] * w_pair
        print(f"{'':10} {corner}: at the strobe edge {pair_current[corner] * 1e6:.0f} uA a side, "
              f"gm/ID {point['gm_id']:.1f}")

    # tail, sized at the slow corner so it never starves the pair
    vdd, _ = CORNERS["ss_cold"]
    slow = Table.load("nmos", "ss_cold")
    tail = slow.lookup_vgs(vdd, L_MIN, TAIL_VDS)["id_w"]
    w_tail = snap(2 * pair_current["ss_cold"] / tail)
    row("Mt", w_tail, L_MIN, 1, f"carries both halves at a {TAIL_VDS * 1e3:.0f} mV drop, ss_cold")

    # latch and precharge, minimum length for regeneration speed
    row("M3 M4", 1e-6, L_MIN, 2, "NMOS latch, one quarter of the pair width")
    row("M5 M6", 1e-6, L_MIN, 2, "PMOS latch, same width as the NMOS latch")
    row("M7-M10", 0.5e-6, L_MIN, 4, "precharge, resets the nodes in well under a cycle")

    # flying cap, bypass and their error
    side = cmim_side(C_FLYING)
    parasitic = gate / 2 + C_WIRE_TOP
    row("Cf", side, side, 1, f"{CMIM_DENSITY * side * side * 1e12:.2f} pF, top plate sharing "
        f"about {0.3 * parasitic / C_FLYING * 1e3:.1f} mV at rep 0.3 V")
    bypass = cmim_side(BYPASS_RATIO * C_FLYING)
    row("Cx", bypass, bypass, 1, f"{CMIM_DENSITY * bypass * bypass * 1e12:.2f} pF, "
        "holds the bottom plate at rep through the strobe")

    # switches at ss_cold with rep at its highest
    on = slow.lookup_vgs(vdd - REP_HIGH, L_MIN, 0.02, vsb=0.4)["id_w"]
    w_rep = snap(0.02 / (on * RON_REP))
    ron = 0.02 / (on * w_rep)
    row("Msr", w_rep, L_MIN, 1, f"Ron {ron / 1e3:.1f} kohm at ss_cold, settles "
        f"{SETTLE_PERIODS * PERIOD / (ron * C_FLYING):.0f} tau before the strobe")
    on = slow.lookup_vgs(vdd - VREF, L_MIN, 0.02, vsb=0.3)["id_w"]
    ron = 0.02 / (on * GRID)
    row("Msv Msg", GRID, L_MIN, 2, f"Ron {ron / 1e3:.1f} kohm at ss_cold, "
        f"tau {ron * C_FLYING * 1e9:.0f} ns against a sample of many cycles")


if __name__ == "__main__":
    main()
