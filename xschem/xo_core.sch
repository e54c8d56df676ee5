v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_core: NMOS Pierce core, typed out by xschem/xo_core.py} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=xi}
C {iopin.sym} -400 -130 0 0 {name=p1 lab=xo}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=pbias}
C {iopin.sym} -400 -90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn l=0.35u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=xo}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=xi}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {gm/ID 15 at 412 uA (tt), 6 mS; slow and hot still near 5 mS, Rneg above 500 ohm} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rb1 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l10 sig_type=std_logic lab=xo}
C {lab_pin.sym} 300 30 0 1 {name=l11 sig_type=std_logic lab=mid}
T {250 kohm: 1 uA sink drops 0.25 V, xo above xi} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rb2 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 30 0 1 {name=l13 sig_type=std_logic lab=xi}
T {250 kohm: gate bias settles in a few us} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cmid model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 900 30 0 1 {name=l15 sig_type=std_logic lab=vss}
T {0.6 pF damps the bias loop against the envelope} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mps l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1220 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {one bias unit, 1 uA} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mnd l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {gm/ID 17 at 1 uA, Vdsat near 0.14 V, so the sink holds its current at a low midpoint} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mnk l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1780 0 0 0 {name=l25 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1820 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {level-shift sink, copy of Mnd} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1_0 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l28 sig_type=std_logic lab=xi}
C {lab_pin.sym} 2100 30 0 1 {name=l29 sig_type=std_logic lab=vss}
T {C1 unit 5.95 pF; C1 with pad and Mn near 15 pF} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l30 sig_type=std_logic lab=xi}
C {lab_pin.sym} 0 280 0 1 {name=l31 sig_type=std_logic lab=vss}
T {C1 unit 5.95 pF; C1 with pad and Mn near 15 pF} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C2_0 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l32 sig_type=std_logic lab=xo}
C {lab_pin.sym} 300 280 0 1 {name=l33 sig_type=std_logic lab=vss}
T {C2 unit 5.95 pF} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C2_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l34 sig_type=std_logic lab=xo}
C {lab_pin.sym} 600 280 0 1 {name=l35 sig_type=std_logic lab=vss}
T {C2 unit 5.95 pF} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C2_2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l36 sig_type=std_logic lab=xo}
C {lab_pin.sym} 900 280 0 1 {name=l37 sig_type=std_logic lab=vss}
T {C2 unit 5.95 pF} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C2_3 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l38 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1200 280 0 1 {name=l39 sig_type=std_logic lab=vss}
T {C2 unit 5.95 pF} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C2_4 model=cap_cmim w=63u l=31.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l40 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1500 280 0 1 {name=l41 sig_type=std_logic lab=vss}
T {C2 trim 3 pF; C2 with pad and DAC near 30 pF} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 1800 250 0 0 {name=Cw_xi m=1 value=50f footprint=none device=capacitor}
C {lab_pin.sym} 1800 220 0 1 {name=l42 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1800 280 0 1 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 290 0 0 0.2 0.2 {}
C {capa.sym} 2100 250 0 0 {name=Cw_xo m=1 value=80f footprint=none device=capacitor}
C {lab_pin.sym} 2100 220 0 1 {name=l44 sig_type=std_logic lab=xo}
C {lab_pin.sym} 2100 280 0 1 {name=l45 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cw_mid m=1 value=10f footprint=none device=capacitor}
C {lab_pin.sym} 0 470 0 1 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 530 0 1 {name=l47 sig_type=std_logic lab=vss}
T {estimated wire load} 40 540 0 0 0.2 0.2 {}
