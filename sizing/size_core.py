"""Sizes of xo_core and xo_dac from the gm/ID tables; the schematic scripts carry these sizes."""
import math
from gmid import Table

W0 = 2 * math.pi * 16e6
C1, C2, C0 = 15e-12, 30e-12, 3e-12
FULL_DRIVE = 412e-6


def rneg(gm, c1=C1, c2=C2, c0=C0):
    core = 1 / (1j * W0 * c1) + 1 / (1j * W0 * c2) + gm / ((1j * W0) ** 2 * c1 * c2)
    shunt = 1 / (1j * W0 * c0)
    return -(core * shunt / (core + shunt)).real


def report(name, device, corner, current, gm_id, l, vds):
    p = Table.load(device, corner).size(current, gm_id, l, vds)
    print(f"{name:8s} {corner:8s} I={current * 1e6:7.1f} uA gm/ID={gm_id:5.1f} L={l * 1e6:5.2f} um"
          f" W={p['w'] * 1e6:7.2f} um VGS={p['vgs']:.3f} V Vdsat={p['vdsat']:.3f} V"
          f" gm={p['gm'] * 1e3:.2f} mS ft={p['ft'] / 1e9:.1f} GHz")
    return p


def main():
    # Mn: gm/ID 15 at tt, so gm stays near 5 mS at full drive when slow and hot
    mn = report("Mn", "nmos", "tt", FULL_DRIVE, 15, 0.35e-6, 0.5)
    hot = Table.load("nmos", "ff_hot").lookup_vgs(mn["vgs"], 0.35e-6, 0.5)
    print(f"Mn at the same W, ff_hot: gm/ID={hot['gm_id']:.1f}")
    for gm in (3.5e-3, 4.5e-3, mn["gm"]):
        print(f"Rneg at gm {gm * 1e3:.1f} mS: {rneg(gm):.0f} ohm (nominal caps),"
              f" {rneg(gm, 1.1 * C1, 1.1 * C2):.0f} ohm (caps 10% high)")

    # level-shift sink: weak inversion keeps it a current source down to about 0.1 V
    report("Mnk", "nmos", "tt", 1e-6, 17, 4e-6, 0.2)
    report("Mnk", "nmos", "ff_hot", 1e-6, 17, 4e-6, 0.2)

    # DAC unit and reference: 1 uA per um at L = 2 um, moderate inversion for matching
    for corner in ("tt", "ss_cold", "ff_hot"):
        report("unit", "pmos", corner, 1e-6, 9, 2e-6, 0.4)


if __name__ == "__main__":
    main()
