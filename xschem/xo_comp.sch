v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_comp: flying-cap level shift, StrongARM and latch, typed out by xschem/xo_comp.py} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 -150 0 0 {name=p0 lab=det}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=rep}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=sample}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=strobe}
C {opin.sym} -400 -50 0 0 {name=p5 lab=cmp_out}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cf model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l9 sig_type=std_logic lab=plate_top}
C {lab_pin.sym} 0 30 0 1 {name=l10 sig_type=std_logic lab=plate_bottom}
T {1 pF, top plate sharing about 3 mV} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cx model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l11 sig_type=std_logic lab=plate_bottom}
C {lab_pin.sym} 300 30 0 1 {name=l12 sig_type=std_logic lab=rep}
T {1.5 pF, holds the bottom plate at rep in the strobe} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Msv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=plate_top}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=phase_sample}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Ron 5 kohm at ss_cold, tau 5 ns} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Msg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=plate_bottom}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=phase_sample}
C {lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Ron 5 kohm at ss_cold, tau 5 ns} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Msr l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=plate_bottom}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=phase_rep}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Ron 5 kohm at ss_cold with rep at 0.44 V} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mt l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1520 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {carries both halves at a 0.2 V drop, ss_cold} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=drain_det}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=det}
C {lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {offset sigma 3.9 mV for the pair} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l33 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 2080 0 0 0 {name=l34 sig_type=std_logic lab=plate_top}
C {lab_pin.sym} 2120 30 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matched to M1} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l37 sig_type=std_logic lab=out_det}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 20 280 0 1 {name=l39 sig_type=std_logic lab=drain_det}
C {lab_pin.sym} 20 250 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NMOS latch} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l41 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 280 250 0 0 {name=l42 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 320 280 0 1 {name=l43 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 320 250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NMOS latch} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l46 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 620 280 0 1 {name=l47 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 620 250 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS latch} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l50 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 920 280 0 1 {name=l51 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 920 250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {PMOS latch} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l54 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1220 280 0 1 {name=l55 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 1220 250 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {precharge} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l58 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1520 280 0 1 {name=l59 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 1520 250 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {precharge} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 250 0 0 {name=l62 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1820 280 0 1 {name=l63 sig_type=std_logic lab=drain_det}
C {lab_pin.sym} 1820 250 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {precharge} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 250 0 0 {name=l66 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2120 280 0 1 {name=l67 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 2120 250 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {precharge} 2140 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cw_plate_top m=1 value=3f footprint=none device=capacitor}
C {lab_pin.sym} 0 470 0 1 {name=l69 sig_type=std_logic lab=plate_top}
C {lab_pin.sym} 0 530 0 1 {name=l70 sig_type=std_logic lab=vss}
T {estimated wire load} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cw_plate_bottom m=1 value=10f footprint=none device=capacitor}
C {lab_pin.sym} 300 470 0 1 {name=l71 sig_type=std_logic lab=plate_bottom}
C {lab_pin.sym} 300 530 0 1 {name=l72 sig_type=std_logic lab=vss}
T {estimated wire load} 340 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -700 0 0 {name=l73 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 40 -700 0 1 {name=l74 sig_type=std_logic lab=clock}
T {strobe driver} -40 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -700 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -700 0 0 {name=l75 sig_type=std_logic lab=out_det}
C {lab_pin.sym} 340 -700 0 1 {name=l76 sig_type=std_logic lab=fire_det}
T {equal loads on both outputs} 260 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -700 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 -700 0 0 {name=l77 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 640 -700 0 1 {name=l78 sig_type=std_logic lab=fire_ref}
T {equal loads on both outputs} 560 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 -700 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -740 0 0 {name=l79 sig_type=std_logic lab=sample}
C {lab_pin.sym} 840 -700 0 0 {name=l80 sig_type=std_logic lab=fire_ref}
C {lab_pin.sym} 840 -660 0 0 {name=l81 sig_type=std_logic lab=cmp_out_b}
C {lab_pin.sym} 960 -700 0 1 {name=l82 sig_type=std_logic lab=cmp_out}
T {latch, sample forces 0} 860 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -700 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1140 -720 0 0 {name=l83 sig_type=std_logic lab=fire_det}
C {lab_pin.sym} 1140 -680 0 0 {name=l84 sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 1260 -700 0 1 {name=l85 sig_type=std_logic lab=cmp_out_b}
T {latch} 1160 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -700 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 -700 0 0 {name=l86 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1540 -700 0 1 {name=l87 sig_type=std_logic lab=sample_b}
T {phase generator} 1460 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -900 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -920 0 0 {name=l88 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -60 -880 0 0 {name=l89 sig_type=std_logic lab=phase_rep_late}
C {lab_pin.sym} 60 -900 0 1 {name=l90 sig_type=std_logic lab=phase_sample}
T {break before make} -40 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 -900 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -920 0 0 {name=l91 sig_type=std_logic lab=sample}
C {lab_pin.sym} 240 -880 0 0 {name=l92 sig_type=std_logic lab=phase_sample_late}
C {lab_pin.sym} 360 -900 0 1 {name=l93 sig_type=std_logic lab=phase_rep}
T {break before make} 260 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 -900 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 -900 0 0 {name=l94 sig_type=std_logic lab=phase_sample}
C {lab_pin.sym} 640 -900 0 1 {name=l95 sig_type=std_logic lab=phase_sample_late}
T {non-overlap delay} 560 -850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 -900 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 -900 0 0 {name=l96 sig_type=std_logic lab=phase_rep}
C {lab_pin.sym} 940 -900 0 1 {name=l97 sig_type=std_logic lab=phase_rep_late}
T {non-overlap delay} 860 -850 0 0 0.2 0.2 {}
