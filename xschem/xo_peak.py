"""Writes xschem/xo_peak.sch (generated: edit this script, not the schematic)."""
import sys
from schematic import Schematic

sch = Schematic([("xi", "in"), ("det", "out"), ("rep", "out"), ("det_rst", "in"), ("pbias", "in"),
             ("vdd", "io"), ("vss", "io")],
            "xo_peak: crest detector and replica followers, typed out by xschem/xo_peak.py")

# gate coupling and bias
sch.cmim("Cc", "det_gate", "xi", "26u", "26u", "1 pF, gate loss under 2 %, bottom plate on xi")
sch.rhigh("Rb", "vb", "det_gate", "vss", "0.5u", "38u", "123 kohm, tau 2 cycles with Cc")
sch.cmim("Cvb", "vb", "vss", "26u", "26u", "1 pF, holds vb against the AC current of Rb")

# detector follower
sch.mos("nmos", "Md", "vdd", "det_gate", "det", "det", "4u", "1u", 1,
        "gm/ID 21 at 2.4 uA, bulk on source in its own p-well")
sch.isolbox("Id", "det", "vdd", "vss", "8u", "5u", "p-well of Md, deep n-well on vdd")
sch.cmim("Ch", "det", "vss", "26u", "26u", "1 pF hold, 12 mV bleed ripple a cycle")
sch.mos("nmos", "Mbl", "det", "nbias", "vss", "vss", "1u", "2u", 1, "bleed, one 0.2 uA sink unit")
sch.mos("nmos", "Mrst", "det", "det_rst", "vss", "vss", "1.5u", "0.13u", 1,
        "holds det under 0.1 V against the follower at the crest")

# replica follower, gate on filtered vb
sch.rhigh("Rflt", "vb", "vb_rep", "vss", "0.5u", "113u", "366 kohm with Cflt, vb ripple down 20x")
sch.cmim("Cflt", "vb_rep", "vss", "19u", "19u", "0.54 pF filter cap")
sch.mos("nmos", "Mr", "vdd", "vb_rep", "rep", "rep", "4u", "1u", 1, "copy of Md at the crest current")
sch.isolbox("Ir", "rep", "vdd", "vss", "8u", "5u", "p-well of Mr, copy of Id")
sch.cmim("Chr", "rep", "vss", "26u", "26u", "copy of the hold cap, takes the flying cap charge")
for unit in range(12):
    sch.mos("nmos", f"Ms{unit}", "rep", "nbias", "vss", "vss", "1u", "2u", 1,
            "sink unit, 12 of them carry 2.4 uA")
sch.mos("nmos", "Mrd", "rep", "vss", "vss", "vss", "1.5u", "0.13u", 1,
        "dummy of Mrst held off, same leakage on rep")

# vb, one follower copy on an rhigh drop
sch.mos("pmos", "Pv", "vb", "pbias", "vdd", "vdd", "1u", "2u", 1, "pbias unit, 1 uA")
sch.mos("nmos", "Mv", "vb", "vb", "vb_source", "vb_source", "4u", "1u", 1, "copy of Md as a diode")
sch.isolbox("Iv", "vb_source", "vdd", "vss", "8u", "5u", "p-well of Mv, copy of Id")
sch.rhigh("Rv", "vb_source", "vss", "vss", "0.5u", "95u", "308 kohm, rep near 0.29 V at tt")

# NMOS sink reference
sch.mos("pmos", "Pn", "nbias", "pbias", "vdd", "vdd", "1u", "2u", 1, "pbias unit, 1 uA")
for unit in range(5):
    sch.mos("nmos", f"Mn{unit}", "nbias", "nbias", "vss", "vss", "1u", "2u", 1,
            "sink unit as diode, 5 share 1 uA")

sch.wire_load("Cw_det_gate", "det_gate", "2f")
sch.wire_load("Cw_det", "det", "5f")
sch.wire_load("Cw_rep", "rep", "5f")
sch.write(sys.argv[1])
