"""Writes xschem/xo_dac.sch, the PMOS current DAC (generated: edit this script, not the schematic)."""
import sys
from schematic import Schematic

BITS = 5

sch = Schematic([("ibias", "io"), ("leg_en", "in")] + [(f"d{bit}", "in") for bit in range(BITS)]
                + [("out", "out"), ("vdd", "io"), ("vss", "io")],
                "xo_dac: floor, 5-bit binary DAC and start-up leg, typed out by xschem/xo_dac.py")

# reference, shared by every block as pbias
sch.mos("pmos", "Mref", "ibias", "ibias", "vdd", "vdd", "10u", "2u", 10,
        "10 fingers of the 1 uA unit, gm/ID 9, VSG near 0.55 V")

# floor, always on
sch.mos("pmos", "Mfloor", "nfloor", "ibias", "vdd", "vdd", "48u", "2u", 48, "12 LSB, 48 uA")
sch.mos("pmos", "Msfloor", "out", "vss", "nfloor", "vdd", "12u", "0.13u", 6,
        "switch held on, 60 mV drop at tt, so the floor sees a switch like the bits")

# binary array of 4 uA unit cells, one instance each
for bit in range(BITS):
    for unit in range(2 ** bit):
        sch.mos("pmos", f"Mu{bit}_{unit}", f"nb{bit}", "ibias", "vdd", "vdd", "4u", "2u", 4,
                "unit cell 4 uA, L 2 um for matching, VSD above 0.25 V")
    width = 0.5 * 2 ** bit
    sch.mos("pmos", f"Ms{bit}", "out", f"en_n{bit}", f"nb{bit}", "vdd", f"{width:g}u", "0.13u",
            max(1, 2 ** bit // 4), "switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit")
    sch.mos("pmos", f"Mip{bit}", f"en_n{bit}", f"d{bit}", "vdd", "vdd", "1u", "0.13u", 1,
            "bit inverter")
    sch.mos("nmos", f"Min{bit}", f"en_n{bit}", f"d{bit}", "vss", "vss", "0.5u", "0.13u", 1,
            "bit inverter")

# start-up leg
sch.mos("pmos", "Mleg", "nleg", "ibias", "vdd", "vdd", "240u", "2u", 240, "60 LSB, 240 uA")
sch.mos("pmos", "Msleg", "out", "leg_n", "nleg", "vdd", "60u", "0.13u", 30, "leg switch, 60 mV drop at tt")
sch.mos("pmos", "Mipleg", "leg_n", "leg_en", "vdd", "vdd", "2u", "0.13u", 1, "leg inverter")
sch.mos("nmos", "Minleg", "leg_n", "leg_en", "vss", "vss", "1u", "0.13u", 1, "leg inverter")

# dummies at the array ends, held off
for side in range(2):
    sch.mos("pmos", f"Mdummy{side}", "vdd", "vdd", "vdd", "vdd", "4u", "2u", 4, "dummy unit")

sch.wire_load("Cw_out", "out", "60f")
sch.wire_load("Cw_ibias", "ibias", "30f")
sch.write(sys.argv[1])
