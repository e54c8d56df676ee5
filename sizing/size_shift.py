"""Sizes of xo_shift, the negative rail and the level-shift sink, from the gm/ID tables."""
from gmid import Table

F_CLOCK = 16e6
CMIM_DENSITY = 1.5e-3  # F/m2
RHIGH_UNIT = 250e3  # the core's Rb1, w 0.5 um, l 85 um, typical

# sink and its reference: 0.45 V across Rb1 at 1.2 V. Read once settled (32 us ampcode runs),
# a ratio of 1.8 left the DAC's sources 0.15 V at code 16 at ss_cold, under their saturation
# voltage; 1.5 leaves them 0.25 V there and Mn 0.22 V at code 16 at ff_hot.
SHIFT = 0.45
I_SINK = SHIFT / RHIGH_UNIT
L_MIRROR = 4e-6
GM_ID_MIRROR = 12
REFERENCE_UNITS = 4
W_REFERENCE = 1.5e-6

# rail
I_CLAMP = 5e-6
R_HOLD = 65e3
I_LOADS = 2 * I_SINK + 0.34 / R_HOLD


def report(name, device, corner, current, gm_id, length, vds):
    point = Table.load(device, corner).size(current, gm_id, length, vds)
    print(f"{name:6s} {corner:8s} I={current * 1e6:6.2f} uA gm/ID={gm_id:4.1f} L={length * 1e6:4.2f} um"
          f" W={point['w'] * 1e6:6.2f} um VGS={point['vgs']:.3f} V Vdsat={point['vdsat']:.3f} V")
    return point


def main():
    # reference and sink: both at the clamp's current density, so that the clamp's VGS
    # below vss and the reference diode's VGS above the rail cancel across the corners
    i_reference = 1.2 / (REFERENCE_UNITS * RHIGH_UNIT)
    print(f"reference: {REFERENCE_UNITS} units of {RHIGH_UNIT / 1e3:.0f} kohm, {i_reference * 1e6:.2f} uA at 1.2 V")
    ratio = I_SINK / i_reference
    print(f"sink {I_SINK * 1e6:.2f} uA, mirror ratio {ratio:.2f}: Mref W={W_REFERENCE * 1e6:.2f} um,"
          f" Msink W={ratio * W_REFERENCE * 1e6:.2f} um")
    for corner in ("tt", "ss_cold", "ff_hot"):
        report("Mref", "nmos", corner, i_reference, GM_ID_MIRROR, L_MIRROR, 0.3)
    reference = Table.load("nmos", "tt").size(i_reference, GM_ID_MIRROR, L_MIRROR, 0.3)
    clamp_width = reference["w"] * I_CLAMP / i_reference
    print(f"Mcl W={clamp_width * 1e6:.2f} um at {I_CLAMP * 1e6:.1f} uA, same density as Mref")
    for corner in ("tt", "ss_cold", "ff_hot"):
        vgs = Table.load("nmos", corner).size(I_CLAMP, GM_ID_MIRROR, L_MIRROR, 0.3)["vgs"]
        print(f"  rail near {-vgs:.3f} V at {corner}")

    # pump: two flying caps, each moving about 0.7 V a cycle
    load = I_LOADS + I_CLAMP
    flying = load / (2 * F_CLOCK * 0.7)
    side = (flying / CMIM_DENSITY) ** 0.5
    print(f"rail load {load * 1e6:.1f} uA: flying caps {flying * 1e12:.2f} pF each, {side * 1e6:.0f} um square")


if __name__ == "__main__":
    main()
