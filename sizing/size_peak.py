#!/usr/bin/env python3
"""Device sizes of xo_peak from the gm/ID tables at the typical corner."""

import math

from gmid import Table, TableError

F_CLOCK = 16e6
PERIOD = 1 / F_CLOCK
CORNERS = ("tt", "ss_cold", "ff_hot")

# kit passives
CMIM_DENSITY = 1.506e-3  # F/m2, from a 26 um square cap_cmim at cap_typ
RHIGH_SHEET = 1360.0
RHIGH_WIDTH = 0.5e-6
# The kit model narrows the strip by 0.04 um twice (weff and xw), so a 0.5 um
# strip conducts as 0.42 um. A 38 um strip reads 123 kohm in ngspice.
RHIGH_NARROWING = 0.08e-6
RHIGH_HEADS = 320.0

# bias, shared units from pbias and the NMOS sink unit
UNIT_PMOS = {"w": 1e-6, "l": 2e-6, "i": 1e-6}
I_UNIT = 0.2e-6
BLEED_UNITS = 2
I_BLEED = BLEED_UNITS * I_UNIT
L_SINK = 2e-6
GM_ID_SINK = 23
VDS_SINK = 0.3
NMOS_REFERENCE_UNITS = 5

# followers
L_FOLLOWER = 1e-6
GM_ID_FOLLOWER = 17.5
VDS_FOLLOWER = 0.6
# The detector conducts only near the crest, where its current runs about 11
# times the bleed on the bench (a sine with a constant source would give the
# Bessel ratio printed below). The replica carries the ratio that centres the
# crest error over the three corners, as sink units of two fingers each.
REPLICA_UNITS = 22
AMPLITUDE = 0.31

# capacitors and resistors
# After a 0.25 V rise of xi's mean the detector overshoots by about 0.15 V and
# can only fall at the droop rate, so the droop must reach about 25 mV a cycle
# to read within 5 mV 16 cycles later.
DROOP_TARGET = 25e-3
BIAS_PERIODS = 2
FILTER_RATIO = 20
REP_TARGET = 0.28
VB_DIODE_CURRENT = UNIT_PMOS["i"]

# discharge switch
L_SWITCH = 0.13e-6
AMPLITUDE_MAX = 0.40
DET_RESET = 0.1
GRID = 0.5e-6


def snap(value, grid=GRID):
    return max(grid, round(value / grid) * grid)


def cmim_side(capacitance):
    return math.ceil(math.sqrt(capacitance / CMIM_DENSITY) * 1e6) * 1e-6


def cmim_value(side):
    return CMIM_DENSITY * side * side


def rhigh_length(resistance):
    length = (resistance - RHIGH_HEADS) * (RHIGH_WIDTH - RHIGH_NARROWING) / RHIGH_SHEET
    return math.ceil(length * 1e6) * 1e-6


def rhigh_value(length):
    return RHIGH_SHEET * length / (RHIGH_WIDTH - RHIGH_NARROWING) + RHIGH_HEADS


def gm_id_at_width(table, current, width, l, vds):
    """gm/ID at which a device of this width carries the current."""
    low, high = 3.0, 40.0
    for _ in range(40):
        middle = 0.5 * (low + high)
        try:
            needed = current / table.lookup(gm_id=middle, l=l, vds=vds)["id_w"]
        except TableError:
            # above the largest gm/ID this corner reaches
            high = middle
            continue
        if needed > width:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def row(name, w, l, count, target):
    print(f"{name:<10} w={w * 1e6:5.2f}u l={l * 1e6:4.2f}u x{count:<3} {target}")


def main():
    nmos = Table.load("nmos", "tt")
    pmos = Table.load("pmos", "tt")
    print("xo_peak sizes, tables at tt")

    # sink unit, bleed and replica sink
    sink = nmos.size(I_UNIT, GM_ID_SINK, L_SINK, VDS_SINK)
    w_sink = snap(sink["w"])
    row("Mn", w_sink, L_SINK, NMOS_REFERENCE_UNITS,
        f"reference diode, {NMOS_REFERENCE_UNITS} units take one pbias unit, gm/ID {GM_ID_SINK}, "
        f"vdsat {sink['vdsat'] * 1e3:.0f} mV")
    row("Mbl", BLEED_UNITS * w_sink, L_SINK, 1, f"bleed {I_BLEED * 1e6:.1f} uA, {BLEED_UNITS} unit fingers")
    replica_current = REPLICA_UNITS * I_UNIT
    row("Ms", 2 * w_sink, L_SINK, REPLICA_UNITS // 2,
        f"replica sink {replica_current * 1e6:.1f} uA, {REPLICA_UNITS} unit fingers")

    # followers
    follower = nmos.size(replica_current, GM_ID_FOLLOWER, L_FOLLOWER, VDS_FOLLOWER)
    w_follower = snap(follower["w"])
    gate = follower["cgg_w"] * w_follower
    row("Md Mr Mv", w_follower, L_FOLLOWER, 3,
        f"gm/ID {GM_ID_FOLLOWER} at {replica_current * 1e6:.1f} uA, VGS {follower['vgs']:.3f} V, "
        f"Cgg {gate * 1e15:.1f} fF")
    bessel = math.sqrt(2 * math.pi * AMPLITUDE * GM_ID_FOLLOWER)
    print(f"{'':10} crest to mean current: Bessel {bessel:.1f}, replica carries "
          f"{replica_current / I_BLEED:.0f}")
    for corner in CORNERS:
        table = Table.load("nmos", corner)
        value = gm_id_at_width(table, replica_current, w_follower, L_FOLLOWER, VDS_FOLLOWER)
        print(f"{'':10} {corner}: follower gm/ID {value:.1f}, "
              f"sink gm/ID {gm_id_at_width(table, I_UNIT, w_sink, L_SINK, VDS_SINK):.1f}")

    # hold caps and recharge
    side_hold = cmim_side(I_BLEED * PERIOD / DROOP_TARGET)
    hold = cmim_value(side_hold)
    recharge = hold / (GM_ID_FOLLOWER * I_BLEED)
    row("Ch Chr", side_hold, side_hold, 2,
        f"{hold * 1e12:.2f} pF, droop {I_BLEED * PERIOD / hold * 1e3:.1f} mV a cycle, "
        f"recharge tail {recharge / PERIOD:.1f} cycles")

    # coupling and gate bias
    coupling = hold
    loss = gate / (coupling + gate)
    row("Cc", side_hold, side_hold, 1, f"{coupling * 1e12:.2f} pF, gate loss under {loss * 100:.1f} %")
    l_bias = rhigh_length(BIAS_PERIODS * PERIOD / coupling)
    row("Rb", RHIGH_WIDTH, l_bias, 1, f"{rhigh_value(l_bias) / 1e3:.0f} kohm, "
        f"tau {rhigh_value(l_bias) * coupling / PERIOD:.1f} cycles")
    row("Cvb", side_hold, side_hold, 1, "holds vb against the AC current of Rb")
    side_filter = cmim_side(hold / 2)
    filter_tau = FILTER_RATIO / (2 * math.pi * F_CLOCK)
    l_filter = rhigh_length(filter_tau / cmim_value(side_filter))
    row("Rflt", RHIGH_WIDTH, l_filter, 1, f"{rhigh_value(l_filter) / 1e3:.0f} kohm")
    row("Cflt", side_filter, side_filter, 1,
        f"{cmim_value(side_filter) * 1e12:.2f} pF, vb ripple down {FILTER_RATIO}x at the replica")

    # rep level, from the VGS of the vb diode at its unit current against the replica's
    def vgs_at(current, vds):
        gm_id = gm_id_at_width(nmos, current, w_follower, L_FOLLOWER, vds)
        return nmos.lookup(gm_id=gm_id, l=L_FOLLOWER, vds=vds)["vgs"]

    shift = vgs_at(replica_current, VDS_FOLLOWER) - vgs_at(VB_DIODE_CURRENT, 0.3)
    l_level = rhigh_length((REP_TARGET + shift) / VB_DIODE_CURRENT)
    row("Rv", RHIGH_WIDTH, l_level, 1, f"{rhigh_value(l_level) / 1e3:.0f} kohm, rep near "
        f"{REP_TARGET:.2f} V, diode at {VB_DIODE_CURRENT * 1e6:.0f} uA sits {shift * 1e3:.0f} mV low")

    # discharge switch, which must hold det low against the follower at the crest
    crest_gate = REP_TARGET + follower["vgs"] + AMPLITUDE_MAX
    pull = nmos.lookup_vgs(crest_gate - DET_RESET, L_FOLLOWER, 1.2 - DET_RESET)["id_w"] * w_follower
    on = nmos.lookup_vgs(1.2, L_SWITCH, DET_RESET)["id_w"]
    w_switch = snap(pull / on)
    row("Mrst Mrd", w_switch, L_SWITCH, 2, f"sinks the follower's {pull * 1e6:.0f} uA with det at "
        f"{DET_RESET * 1e3:.0f} mV")

    # pbias units
    unit = gm_id_at_width(pmos, UNIT_PMOS["i"], UNIT_PMOS["w"], UNIT_PMOS["l"], 0.3)
    row("Pn Pv", UNIT_PMOS["w"], UNIT_PMOS["l"], 2, f"pbias unit, 1 uA, gm/ID {unit:.1f}")


if __name__ == "__main__":
    main()
