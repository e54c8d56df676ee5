"""Writes xschem/xo_core.sch, the Pierce core (generated: edit this script, not the schematic)."""
import sys
from schematic import Schematic

sch = Schematic([("xi", "io"), ("xo", "io"), ("pbias", "in"), ("vdd", "io"), ("vss", "io")],
                "xo_core: NMOS Pierce core, typed out by xschem/xo_core.py")

sch.mos("nmos", "Mn", "xo", "xi", "vss", "vss", "100u", "0.35u", 10,
        "gm/ID 15 at 412 uA (tt), 6 mS; slow and hot still near 5 mS, Rneg above 500 ohm")

# gate bias with level shift
sch.rhigh("Rb1", "xo", "mid", "vss", "0.5u", "85u", "250 kohm: 1 uA sink drops 0.25 V, xo above xi")
sch.rhigh("Rb2", "mid", "xi", "vss", "0.5u", "85u", "250 kohm: gate bias settles in a few us")
sch.cmim("Cmid", "mid", "vss", "20u", "20u", "0.6 pF damps the bias loop against the envelope")
sch.mos("pmos", "Mps", "nsd", "pbias", "vdd", "vdd", "1u", "2u", 1, "one bias unit, 1 uA")
sch.mos("nmos", "Mnd", "nsd", "nsd", "vss", "vss", "4u", "4u", 1,
        "gm/ID 17 at 1 uA, Vdsat near 0.14 V, so the sink holds its current at a low midpoint")
sch.mos("nmos", "Mnk", "mid", "nsd", "vss", "vss", "4u", "4u", 1, "level-shift sink, copy of Mnd")

# load capacitors, C2 about twice C1
for unit in range(2):
    sch.cmim(f"C1_{unit}", "xi", "vss", "63u", "63u", "C1 unit 5.95 pF; C1 with pad and Mn near 15 pF")
for unit in range(4):
    sch.cmim(f"C2_{unit}", "xo", "vss", "63u", "63u", "C2 unit 5.95 pF")
sch.cmim("C2_4", "xo", "vss", "63u", "31.5u", "C2 trim 3 pF; C2 with pad and DAC near 30 pF")

sch.wire_load("Cw_xi", "xi", "50f")
sch.wire_load("Cw_xo", "xo", "80f")
sch.wire_load("Cw_mid", "mid", "10f")
sch.write(sys.argv[1])
