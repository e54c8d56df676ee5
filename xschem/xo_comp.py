"""Writes xschem/xo_comp.sch (generated: edit this script, not the schematic)."""
import sys
from schematic import Schematic

sch = Schematic([("det", "in"), ("rep", "in"), ("vref", "in"), ("sample", "in"), ("strobe", "in"),
             ("cmp_out", "out"), ("vdd", "io"), ("vss", "io")],
            "xo_comp: flying-cap level shift, StrongARM and latch, typed out by xschem/xo_comp.py")

# flying cap and its switches
sch.cmim("Cf", "plate_top", "plate_bottom", "26u", "26u", "1 pF, top plate sharing about 3 mV")
sch.cmim("Cx", "plate_bottom", "rep", "32u", "32u", "1.5 pF, holds the bottom plate at rep in the strobe")
sch.mos("nmos", "Msv", "plate_top", "phase_sample", "vref", "vss", "0.5u", "0.13u", 1,
        "Ron 5 kohm at ss_cold, tau 5 ns")
sch.mos("nmos", "Msg", "plate_bottom", "phase_sample", "vss", "vss", "0.5u", "0.13u", 1,
        "Ron 5 kohm at ss_cold, tau 5 ns")
sch.mos("nmos", "Msr", "plate_bottom", "phase_rep", "rep", "vss", "2u", "0.13u", 1,
        "Ron 5 kohm at ss_cold with rep at 0.44 V")

# StrongARM
sch.mos("nmos", "Mt", "tail", "clock", "vss", "vss", "2.5u", "0.13u", 1,
        "carries both halves at a 0.2 V drop, ss_cold")
sch.mos("nmos", "M1", "drain_det", "det", "tail", "vss", "4u", "0.5u", 2, "offset sigma 3.9 mV for the pair")
sch.mos("nmos", "M2", "drain_ref", "plate_top", "tail", "vss", "4u", "0.5u", 2, "matched to M1")
sch.mos("nmos", "M3", "out_det", "out_ref", "drain_det", "vss", "1u", "0.13u", 1, "NMOS latch")
sch.mos("nmos", "M4", "out_ref", "out_det", "drain_ref", "vss", "1u", "0.13u", 1, "NMOS latch")
sch.mos("pmos", "M5", "out_det", "out_ref", "vdd", "vdd", "1u", "0.13u", 1, "PMOS latch")
sch.mos("pmos", "M6", "out_ref", "out_det", "vdd", "vdd", "1u", "0.13u", 1, "PMOS latch")
sch.mos("pmos", "M7", "out_det", "clock", "vdd", "vdd", "0.5u", "0.13u", 1, "precharge")
sch.mos("pmos", "M8", "out_ref", "clock", "vdd", "vdd", "0.5u", "0.13u", 1, "precharge")
sch.mos("pmos", "M9", "drain_det", "clock", "vdd", "vdd", "0.5u", "0.13u", 1, "precharge")
sch.mos("pmos", "M10", "drain_ref", "clock", "vdd", "vdd", "0.5u", "0.13u", 1, "precharge")

sch.wire_load("Cw_plate_top", "plate_top", "3f")
sch.wire_load("Cw_plate_bottom", "plate_bottom", "10f")

# clock, latch and switch phases
sch.stdcell("buf_2", "x1", {"A": "strobe", "X": "clock"}, "strobe driver")
sch.stdcell("inv_1", "x2", {"A": "out_det", "Y": "fire_det"}, "equal loads on both outputs")
sch.stdcell("inv_1", "x3", {"A": "out_ref", "Y": "fire_ref"}, "equal loads on both outputs")
sch.stdcell("nor3_1", "x4", {"A": "sample", "B": "fire_ref", "C": "cmp_out_b", "Y": "cmp_out"},
            "latch, sample forces 0")
sch.stdcell("nor2_1", "x5", {"A": "fire_det", "B": "cmp_out", "Y": "cmp_out_b"}, "latch")
sch.stdcell("inv_1", "x6", {"A": "sample", "Y": "sample_b"}, "phase generator")
sch.stdcell("nor2_1", "x7", {"A": "sample_b", "B": "phase_rep_late", "Y": "phase_sample"},
            "break before make")
sch.stdcell("nor2_1", "x8", {"A": "sample", "B": "phase_sample_late", "Y": "phase_rep"},
            "break before make")
sch.stdcell("buf_1", "x9", {"A": "phase_sample", "X": "phase_sample_late"}, "non-overlap delay")
sch.stdcell("buf_1", "x10", {"A": "phase_rep", "X": "phase_rep_late"}, "non-overlap delay")
sch.write(sys.argv[1])
