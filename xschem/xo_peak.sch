v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_peak: crest detector and replica followers, typed out by xschem/xo_peak.py} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 -150 0 0 {name=p0 lab=xi}
C {opin.sym} -400 -130 0 0 {name=p1 lab=det}
C {opin.sym} -400 -110 0 0 {name=p2 lab=rep}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=det_rst}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l8 sig_type=std_logic lab=det_gate}
C {lab_pin.sym} 0 30 0 1 {name=l9 sig_type=std_logic lab=xi}
T {1 pF, gate loss under 2 %, bottom plate on xi} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rb w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 300 30 0 1 {name=l11 sig_type=std_logic lab=det_gate}
T {123 kohm, tau 2 cycles with Cc} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cvb model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 30 0 1 {name=l13 sig_type=std_logic lab=vss}
T {1 pF, holds vb against the AC current of Rb} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Md l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=det_gate}
C {lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=det}
C {lab_pin.sym} 920 0 0 1 {name=l17 sig_type=std_logic lab=det}
T {gm/ID 21 at 2.4 uA, bulk on source in its own p-well} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 0 0 0 {name=Id model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} 1200 -60 0 1 {name=l18 sig_type=std_logic lab=det}
C {lab_pin.sym} 1200 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {p-well of Md, deep n-well on vdd} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Ch model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 sig_type=std_logic lab=det}
C {lab_pin.sym} 1500 30 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1 pF hold, 12 mV bleed ripple a cycle} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mbl l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=det}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {bleed, one 0.2 uA sink unit} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mrst l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 sig_type=std_logic lab=det}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 2120 30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {holds det under 0.1 V against the follower at the crest} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=Rflt w=0.5u l=113u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l31 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 280 0 1 {name=l32 sig_type=std_logic lab=vb_rep}
T {366 kohm with Cflt, vb ripple down 20x} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=Cflt model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l33 sig_type=std_logic lab=vb_rep}
C {lab_pin.sym} 300 280 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.54 pF filter cap} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l36 sig_type=std_logic lab=vb_rep}
C {lab_pin.sym} 620 280 0 1 {name=l37 sig_type=std_logic lab=rep}
C {lab_pin.sym} 620 250 0 1 {name=l38 sig_type=std_logic lab=rep}
T {copy of Md at the crest current} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 900 250 0 0 {name=Ir model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l39 sig_type=std_logic lab=rep}
C {lab_pin.sym} 900 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 310 0 1 {name=l41 sig_type=std_logic lab=vss}
T {p-well of Mr, copy of Id} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=Chr model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l42 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1200 280 0 1 {name=l43 sig_type=std_logic lab=vss}
T {copy of the hold cap, takes the flying cap charge} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Ms0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l44 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1480 250 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 280 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l47 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=Ms1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l48 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1780 250 0 0 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l51 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=Ms2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l52 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2080 250 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 250 0 1 {name=l55 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Ms3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l56 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 500 0 0 {name=l57 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Ms4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l60 sig_type=std_logic lab=rep}
C {lab_pin.sym} 280 500 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 530 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l63 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Ms5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l64 sig_type=std_logic lab=rep}
C {lab_pin.sym} 580 500 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 530 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l67 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Ms6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l68 sig_type=std_logic lab=rep}
C {lab_pin.sym} 880 500 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 530 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l71 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Ms7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l72 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1180 500 0 0 {name=l73 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 530 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l75 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Ms8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l76 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1480 500 0 0 {name=l77 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 530 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l79 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=Ms9 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l80 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1780 500 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 530 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l83 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=Ms10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l84 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2080 500 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 530 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l87 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Ms11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l88 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 750 0 0 {name=l89 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 780 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l91 sig_type=std_logic lab=vss}
T {sink unit, 12 of them carry 2.4 uA} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=Mrd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l92 sig_type=std_logic lab=rep}
C {lab_pin.sym} 280 750 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l95 sig_type=std_logic lab=vss}
T {dummy of Mrst held off, same leakage on rep} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Pv l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 780 0 1 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 750 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {pbias unit, 1 uA} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Mv l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l100 sig_type=std_logic lab=vb}
C {lab_pin.sym} 880 750 0 0 {name=l101 sig_type=std_logic lab=vb}
C {lab_pin.sym} 920 780 0 1 {name=l102 sig_type=std_logic lab=vb_source}
C {lab_pin.sym} 920 750 0 1 {name=l103 sig_type=std_logic lab=vb_source}
T {copy of Md as a diode} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 750 0 0 {name=Iv model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} 1200 690 0 1 {name=l104 sig_type=std_logic lab=vb_source}
C {lab_pin.sym} 1200 750 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 810 0 1 {name=l106 sig_type=std_logic lab=vss}
T {p-well of Mv, copy of Id} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 750 0 0 {name=Rv w=0.5u l=95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 720 0 1 {name=l107 sig_type=std_logic lab=vb_source}
C {lab_pin.sym} 1500 780 0 1 {name=l108 sig_type=std_logic lab=vss}
T {308 kohm, rep near 0.29 V at tt} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=Pn l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 750 0 0 {name=l110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 780 0 1 {name=l111 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 750 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {pbias unit, 1 uA} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=Mn0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l113 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2080 750 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 780 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l116 sig_type=std_logic lab=vss}
T {sink unit as diode, 5 share 1 uA} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mn1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l117 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 1000 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {sink unit as diode, 5 share 1 uA} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mn2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l121 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 1000 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 1030 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
T {sink unit as diode, 5 share 1 uA} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mn3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l125 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 1000 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {sink unit as diode, 5 share 1 uA} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mn4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l129 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 1000 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 1030 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
T {sink unit as diode, 5 share 1 uA} 940 1040 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=Cw_det_gate m=1 value=2f footprint=none device=capacitor}
C {lab_pin.sym} 1200 970 0 1 {name=l133 sig_type=std_logic lab=det_gate}
C {lab_pin.sym} 1200 1030 0 1 {name=l134 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 1040 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=Cw_det m=1 value=5f footprint=none device=capacitor}
C {lab_pin.sym} 1500 970 0 1 {name=l135 sig_type=std_logic lab=det}
C {lab_pin.sym} 1500 1030 0 1 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 1040 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=Cw_rep m=1 value=5f footprint=none device=capacitor}
C {lab_pin.sym} 1800 970 0 1 {name=l137 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1800 1030 0 1 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 1040 0 0 0.2 0.2 {}
