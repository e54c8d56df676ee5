v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=xi}
C {opin.sym} -300 -400 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -400 -370 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=xi}
T {C1 26u x 26u, 1.0 pF: Rf*Cc = 3 cycles at 16 MHz;
bottom plate on xi, whose pin load hides its parasitic} -370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 200 0 0 {name=R1 w=0.5e-6 l=62e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 170 0 0 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -400 230 0 0 {name=l4 sig_type=std_logic lab=sb}
T {R1 0.5u x 62u, 185 kohm: self-bias of the first stage} -370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=1u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP1 7.6u/1u: 20 uA at VSG = vdd/2, gm/ID 7.5} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MN1 0.9u/1u: 20 uA at VGS = vdd/2, gm/ID 5.4,
long L for gain and low current} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MP2 l=1u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l13 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 420 -280 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MP2, MP3 3.7u/1u: window centred on the
first stage's rest level (size_squarer.py)} 470 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3 l=1u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l17 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -130 0 1 {name=l18 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 380 -100 0 0 {name=l19 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MP3 as MP2} 470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP4 l=3u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -430 0 1 {name=l22 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 380 -400 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MP4 0.95u/3u: feedback 4.7 uA, sets the width} 470 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 130 0 1 {name=l26 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 100 0 0 {name=l27 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MN3 as MN2} 470 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 420 280 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l31 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MN2, MN3 0.45u/1u: stack 6 uA at VGS = vdd/2} 470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN4 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l34 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 400 0 0 {name=l35 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MN4 0.15u/3u: feedback 5.1 uA, sets the width} 470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP5 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l37 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 -130 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l39 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 -100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {MP5 0.35u: matches MN5} 870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l41 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l43 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MN5 0.15u: minimum, drives MN6/MP6 in 0.1 ns} 870 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP6 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l45 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1220 -130 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l47 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {MP6 0.35u: matches MN6} 1270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l49 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1220 130 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l51 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MN6 0.15u: minimum, one buf_1 input
plus 5 fF wire in 0.1 ns} 1270 80 0 0 0.2 0.2 {}
C {capa.sym} -400 600 0 0 {name=Cw_sb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 570 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} -400 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} -370 580 0 0 0.2 0.2 {}
C {capa.sym} -100 600 0 0 {name=Cw_stage1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 570 0 0 {name=l55 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -100 630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} -70 580 0 0 0.2 0.2 {}
C {capa.sym} 200 600 0 0 {name=Cw_stage2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 0 {name=l57 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 200 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 230 580 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=Cw_drive m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 0 {name=l59 sig_type=std_logic lab=drive}
C {lab_pin.sym} 500 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 530 580 0 0 0.2 0.2 {}
C {capa.sym} 800 600 0 0 {name=Cw_clk_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=l61 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 800 630 0 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load} 830 580 0 0 0.2 0.2 {}
T {xo_squarer: self-biased inverter, Schmitt trigger and output buffer} -400 -500 0 0 0.2 0.2 {}
