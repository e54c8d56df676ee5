v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_dac: floor, 5-bit binary DAC and start-up leg, typed out by xschem/xo_dac.py} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -150 0 0 {name=p0 lab=ibias}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=leg_en}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=d0}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=d1}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=d2}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=d3}
C {ipin.sym} -400 -30 0 0 {name=p6 lab=d4}
C {opin.sym} -400 -10 0 0 {name=p7 lab=out}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mref l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {10 fingers of the 1 uA unit, gm/ID 9, VSG near 0.55 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mfloor l=2u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=nfloor}
C {lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {12 LSB, 48 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Msfloor l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=nfloor}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {switch held on, 60 mV drop at tt, so the floor sees a switch like the bits} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mu0_0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 920 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Ms0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=en_n0}
C {lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l32 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1520 30 0 1 {name=l33 sig_type=std_logic lab=en_n0}
C {lab_pin.sym} 1520 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {bit inverter} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Min0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 sig_type=std_logic lab=en_n0}
C {lab_pin.sym} 1780 0 0 0 {name=l36 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1820 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l38 sig_type=std_logic lab=vss}
T {bit inverter} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mu1_0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l41 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2120 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mu1_1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 280 0 1 {name=l45 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 250 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=Ms1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l47 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 280 250 0 0 {name=l48 sig_type=std_logic lab=en_n1}
C {lab_pin.sym} 320 280 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 250 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l52 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 280 0 1 {name=l53 sig_type=std_logic lab=en_n1}
C {lab_pin.sym} 620 250 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {bit inverter} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=Min1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l55 sig_type=std_logic lab=en_n1}
C {lab_pin.sym} 880 250 0 0 {name=l56 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 280 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l58 sig_type=std_logic lab=vss}
T {bit inverter} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mu2_0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 280 0 1 {name=l61 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1220 250 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mu2_1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 280 0 1 {name=l65 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1520 250 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Mu2_2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 250 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 280 0 1 {name=l69 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1820 250 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=Mu2_3 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 250 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 280 0 1 {name=l73 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 2120 250 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l75 sig_type=std_logic lab=nb2}
C {lab_pin.sym} -20 500 0 0 {name=l76 sig_type=std_logic lab=en_n2}
C {lab_pin.sym} 20 530 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 500 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l80 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 530 0 1 {name=l81 sig_type=std_logic lab=en_n2}
C {lab_pin.sym} 320 500 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {bit inverter} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Min2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l83 sig_type=std_logic lab=en_n2}
C {lab_pin.sym} 580 500 0 0 {name=l84 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 530 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l86 sig_type=std_logic lab=vss}
T {bit inverter} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mu3_0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 530 0 1 {name=l89 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 920 500 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=Mu3_1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 530 0 1 {name=l93 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1220 500 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mu3_2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 530 0 1 {name=l97 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1520 500 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=Mu3_3 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 530 0 1 {name=l101 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 1820 500 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=Mu3_4 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 500 0 0 {name=l104 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 530 0 1 {name=l105 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2120 500 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=Mu3_5 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l108 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 780 0 1 {name=l109 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 20 750 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=Mu3_6 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l112 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 780 0 1 {name=l113 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 320 750 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Mu3_7 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l116 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 780 0 1 {name=l117 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 620 750 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=Ms3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l119 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 880 750 0 0 {name=l120 sig_type=std_logic lab=en_n3}
C {lab_pin.sym} 920 780 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 750 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=Mip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 750 0 0 {name=l124 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 780 0 1 {name=l125 sig_type=std_logic lab=en_n3}
C {lab_pin.sym} 1220 750 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {bit inverter} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=Min3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l127 sig_type=std_logic lab=en_n3}
C {lab_pin.sym} 1480 750 0 0 {name=l128 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1520 780 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l130 sig_type=std_logic lab=vss}
T {bit inverter} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=Mu4_0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l132 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 780 0 1 {name=l133 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1820 750 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=Mu4_1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 750 0 0 {name=l136 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 780 0 1 {name=l137 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 2120 750 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mu4_2 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l140 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l141 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 20 1000 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mu4_3 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l144 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1030 0 1 {name=l145 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 320 1000 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mu4_4 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l148 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1030 0 1 {name=l149 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 620 1000 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mu4_5 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1030 0 1 {name=l153 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 920 1000 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mu4_6 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l156 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1030 0 1 {name=l157 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1220 1000 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mu4_7 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l160 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1030 0 1 {name=l161 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1520 1000 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=Mu4_8 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l164 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 1030 0 1 {name=l165 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1820 1000 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mu4_9 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l168 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1030 0 1 {name=l169 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 2120 1000 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=Mu4_10 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l172 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1280 0 1 {name=l173 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 20 1250 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=Mu4_11 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1250 0 0 {name=l176 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1280 0 1 {name=l177 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 320 1250 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=Mu4_12 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1250 0 0 {name=l180 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1280 0 1 {name=l181 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 620 1250 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=Mu4_13 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1250 0 0 {name=l184 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 1280 0 1 {name=l185 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 920 1250 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 940 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=Mu4_14 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1250 0 0 {name=l188 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1280 0 1 {name=l189 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1220 1250 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=Mu4_15 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1250 0 0 {name=l192 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 1280 0 1 {name=l193 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1520 1250 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {unit cell 4 uA, L 2 um for matching, VSD above 0.25 V} 1540 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=Ms4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l195 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 1780 1250 0 0 {name=l196 sig_type=std_logic lab=en_n4}
C {lab_pin.sym} 1820 1280 0 1 {name=l197 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 1250 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {switch, W in step with the bit current: 0.1 V drop at tt, 0.15 V at ss_cold, equal in every bit} 1840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=Mip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1250 0 0 {name=l200 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2120 1280 0 1 {name=l201 sig_type=std_logic lab=en_n4}
C {lab_pin.sym} 2120 1250 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {bit inverter} 2140 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Min4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l203 sig_type=std_logic lab=en_n4}
C {lab_pin.sym} -20 1500 0 0 {name=l204 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 1530 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l206 sig_type=std_logic lab=vss}
T {bit inverter} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Mleg l=2u w=240u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l208 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1530 0 1 {name=l209 sig_type=std_logic lab=nleg}
C {lab_pin.sym} 320 1500 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {60 LSB, 240 uA} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Msleg l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l211 sig_type=std_logic lab=nleg}
C {lab_pin.sym} 580 1500 0 0 {name=l212 sig_type=std_logic lab=leg_n}
C {lab_pin.sym} 620 1530 0 1 {name=l213 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 1500 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {leg switch, 60 mV drop at tt} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mipleg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l216 sig_type=std_logic lab=leg_en}
C {lab_pin.sym} 920 1530 0 1 {name=l217 sig_type=std_logic lab=leg_n}
C {lab_pin.sym} 920 1500 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {leg inverter} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Minleg l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l219 sig_type=std_logic lab=leg_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l220 sig_type=std_logic lab=leg_en}
C {lab_pin.sym} 1220 1530 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l222 sig_type=std_logic lab=vss}
T {leg inverter} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Mdummy0 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1530 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1500 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {dummy unit} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=Mdummy1 l=2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1530 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1500 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {dummy unit} 1840 1540 0 0 0.2 0.2 {}
C {capa.sym} 2100 1500 0 0 {name=Cw_out m=1 value=60f footprint=none device=capacitor}
C {lab_pin.sym} 2100 1470 0 1 {name=l231 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 1530 0 1 {name=l232 sig_type=std_logic lab=vss}
T {estimated wire load} 2140 1540 0 0 0.2 0.2 {}
C {capa.sym} 0 1750 0 0 {name=Cw_ibias m=1 value=30f footprint=none device=capacitor}
C {lab_pin.sym} 0 1720 0 1 {name=l233 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 1780 0 1 {name=l234 sig_type=std_logic lab=vss}
T {estimated wire load} 40 1790 0 0 0.2 0.2 {}
