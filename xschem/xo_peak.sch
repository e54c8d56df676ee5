v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_peak: crest detector and replica followers} -920 -240 0 0 0.4 0.4 {}
C {ipin.sym} -860 0 0 0 {name=p1 lab=xi}
C {opin.sym} 580 60 0 0 {name=p2 lab=det}
C {opin.sym} 1320 400 0 0 {name=p3 lab=rep}
C {ipin.sym} 270 90 0 0 {name=p4 lab=det_rst}
C {ipin.sym} -920 270 0 0 {name=p5 lab=pbias}
C {iopin.sym} -920 -170 0 0 {name=p6 lab=vdd}
C {iopin.sym} -920 -140 0 0 {name=p7 lab=vss}

T {coupling and gate bias} -860 -110 0 0 0.3 0.3 {}
N -860 0 -790 0 {lab=xi}
C {sg13g2_pr/cap_cmim.sym} -760 0 1 0 {name=Cc model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, gate loss 2.2 %,
bottom plate on xi} -830 -70 0 0 0.2 0.2 {}
N -730 0 -660 0 {lab=#net1}
N -660 0 -540 0 {lab=#net1}
N -540 0 -320 0 {lab=#net1}
C {capa.sym} -660 60 0 0 {name=Cw_det_gate m=1 value=2f footprint=none device=capacitor}
N -660 0 -660 30 {lab=#net1}
C {lab_pin.sym} -660 90 0 1 {name=l1 sig_type=std_logic lab=vss}
T {estimated
wire load} -710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -540 60 2 0 {name=Rb w=0.5u l=38u model=rhigh body=vss spiceprefix=X b=0 m=1}
N -540 0 -540 30 {lab=#net1}
T {123 kohm, tau 2
cycles with Cc} -520 40 0 0 0.2 0.2 {}
N -540 90 -540 330 {lab=vb}

T {detector follower and hold} -420 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=Md l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm/ID 17.5 at 4.4 uA, bulk on
source in its own p-well} -420 -110 0 0 0.2 0.2 {}
N -280 -30 -280 -60 {lab=vdd}
C {lab_pin.sym} -280 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -280 0 -280 30 {lab=det}
N -280 30 -280 60 {lab=det}
N -280 60 -180 60 {lab=det}
N -180 60 -40 60 {lab=det}
N -40 60 140 60 {lab=det}
N 140 60 380 60 {lab=det}
N 380 60 500 60 {lab=det}
N 500 60 580 60 {lab=det}
C {sg13g2_pr/isolbox.sym} -180 120 0 0 {name=Id model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 180 0 1 {name=l4 sig_type=std_logic lab=vss}
T {p-well of Md,
deep n-well on vdd} -230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 90 0 0 {name=Ch model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -40 120 0 1 {name=l5 sig_type=std_logic lab=vss}
T {1 pF hold, droops
25 mV a cycle} -90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 90 0 0 {name=Mbl l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 90 70 90 {lab=nbias}
C {lab_pin.sym} 70 90 0 0 {name=l6 sig_type=std_logic lab=nbias}
N 140 90 140 120 {lab=vss}
N 140 120 140 140 {lab=vss}
C {lab_pin.sym} 140 140 0 1 {name=l7 sig_type=std_logic lab=vss}
T {bleed, two 0.2 uA unit
fingers, so det falls
back within 16 cycles
after a mean step} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 90 0 0 {name=Mrst l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 270 90 340 90 {lab=det_rst}
N 380 90 380 120 {lab=vss}
N 380 120 380 140 {lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {holds det under 0.1 V
against the follower
at the crest} 290 200 0 0 0.2 0.2 {}
C {capa.sym} 500 90 0 0 {name=Cw_det m=1 value=5f footprint=none device=capacitor}
C {lab_pin.sym} 500 120 0 1 {name=l9 sig_type=std_logic lab=vss}
T {estimated
wire load} 460 200 0 0 0.2 0.2 {}

T {vb: one follower copy on an rhigh drop} -1000 160 0 0 0.3 0.3 {}
N -920 270 -860 270 {lab=pbias}
N -860 270 -800 270 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 270 0 0 {name=Pv l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias unit, 1 uA} -700 240 0 0 0.2 0.2 {}
N -760 270 -760 240 {lab=vdd}
N -760 240 -760 210 {lab=vdd}
C {lab_pin.sym} -760 210 0 1 {name=l10 sig_type=std_logic lab=vdd}
N -760 300 -760 330 {lab=vb}
N -760 330 -760 360 {lab=vb}
N -760 330 -640 330 {lab=vb}
N -640 330 -540 330 {lab=vb}
C {lab_wire.sym} -640 330 0 0 {name=l11 sig_type=std_logic lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 390 0 0 {name=Mv l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of Md as a diode} -700 370 0 0 0.2 0.2 {}
N -800 390 -820 390 {lab=vb}
N -820 390 -820 360 {lab=vb}
N -820 360 -760 360 {lab=vb}
N -760 390 -760 420 {lab=#net2}
N -760 420 -760 435 {lab=#net2}
N -760 435 -760 450 {lab=#net2}
N -760 435 -660 435 {lab=#net2}
C {sg13g2_pr/isolbox.sym} -660 495 0 0 {name=Iv model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} -660 495 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 555 0 1 {name=l13 sig_type=std_logic lab=vss}
T {p-well of Mv,
copy of Id} -610 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -760 480 0 0 {name=Rv w=0.5u l=105u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 510 0 1 {name=l14 sig_type=std_logic lab=vss}
T {340 kohm, rep near
0.29 V at tt} -800 530 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -480 360 0 0 {name=Cvb model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N -540 330 -480 330 {lab=vb}
C {lab_pin.sym} -480 390 0 1 {name=l15 sig_type=std_logic lab=vss}
T {1 pF, holds vb against
the AC current of Rb} -530 420 0 0 0.2 0.2 {}

T {replica follower, gate on filtered vb} -440 240 0 0 0.3 0.3 {}
N -480 330 -410 330 {lab=vb}
C {sg13g2_pr/rhigh.sym} -380 330 3 0 {name=Rflt w=0.5u l=113u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {366 kohm with Cflt,
vb ripple down 20x} -440 275 0 0 0.2 0.2 {}
N -350 330 -260 330 {lab=#net3}
N -260 330 -180 330 {lab=#net3}
C {sg13g2_pr/cap_cmim.sym} -260 360 0 0 {name=Cflt model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} -260 390 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.54 pF filter cap} -310 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 330 0 0 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of Md at the crest current} -100 290 0 0 0.2 0.2 {}
N -140 300 -140 270 {lab=vdd}
C {lab_pin.sym} -140 270 0 1 {name=l17 sig_type=std_logic lab=vdd}
N -140 330 -140 360 {lab=rep}
N -140 360 -140 400 {lab=rep}
N -140 400 -60 400 {lab=rep}
N -60 400 40 400 {lab=rep}
N 40 400 180 400 {lab=rep}
N 180 400 260 400 {lab=rep}
N 260 400 340 400 {lab=rep}
N 340 400 420 400 {lab=rep}
N 420 400 500 400 {lab=rep}
N 500 400 580 400 {lab=rep}
N 580 400 660 400 {lab=rep}
N 660 400 740 400 {lab=rep}
N 740 400 820 400 {lab=rep}
N 820 400 900 400 {lab=rep}
N 900 400 980 400 {lab=rep}
N 980 400 1160 400 {lab=rep}
N 1160 400 1240 400 {lab=rep}
N 1240 400 1320 400 {lab=rep}
C {sg13g2_pr/isolbox.sym} -60 460 0 0 {name=Ir model=isolbox w=8u l=5u spiceprefix=X}
C {lab_pin.sym} -60 460 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 520 0 1 {name=l19 sig_type=std_logic lab=vss}
T {p-well of Mr,
copy of Id} -110 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 430 0 0 {name=Chr model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 40 460 0 1 {name=l20 sig_type=std_logic lab=vss}
T {copy of the hold cap,
takes the flying
cap charge} 10 570 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 460 0 0 {name=Ms0 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 460 0 0 {name=Ms1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 460 0 0 {name=Ms2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=Ms3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 460 0 0 {name=Ms4 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 460 0 0 {name=Ms5 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=Ms6 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 460 0 0 {name=Ms7 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=Ms8 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 460 0 0 {name=Ms9 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=Ms10 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ms0 to Ms10: two sink unit fingers each, 22 carry 4.4 uA,
which centres the crest error over the corners} 300 570 0 0 0.2 0.2 {}
N 180 430 180 400 {lab=rep}
N 260 430 260 400 {lab=rep}
N 340 430 340 400 {lab=rep}
N 420 430 420 400 {lab=rep}
N 500 430 500 400 {lab=rep}
N 580 430 580 400 {lab=rep}
N 660 430 660 400 {lab=rep}
N 740 430 740 400 {lab=rep}
N 820 430 820 400 {lab=rep}
N 900 430 900 400 {lab=rep}
N 980 430 980 400 {lab=rep}
N 180 460 180 490 {lab=vss}
N 260 460 260 490 {lab=vss}
N 340 460 340 490 {lab=vss}
N 420 460 420 490 {lab=vss}
N 500 460 500 490 {lab=vss}
N 580 460 580 490 {lab=vss}
N 660 460 660 490 {lab=vss}
N 740 460 740 490 {lab=vss}
N 820 460 820 490 {lab=vss}
N 900 460 900 490 {lab=vss}
N 980 460 980 490 {lab=vss}
N 180 490 180 550 {lab=vss}
N 260 490 260 550 {lab=vss}
N 340 490 340 550 {lab=vss}
N 420 490 420 550 {lab=vss}
N 500 490 500 550 {lab=vss}
N 580 490 580 550 {lab=vss}
N 660 490 660 550 {lab=vss}
N 740 490 740 550 {lab=vss}
N 820 490 820 550 {lab=vss}
N 900 490 900 550 {lab=vss}
N 980 490 980 550 {lab=vss}
N 180 550 260 550 {lab=vss}
N 260 550 340 550 {lab=vss}
N 340 550 420 550 {lab=vss}
N 420 550 500 550 {lab=vss}
N 500 550 580 550 {lab=vss}
N 580 550 660 550 {lab=vss}
N 660 550 740 550 {lab=vss}
N 740 550 820 550 {lab=vss}
N 820 550 900 550 {lab=vss}
N 900 550 980 550 {lab=vss}
N 980 550 1100 550 {lab=vss}
N 1100 550 1160 550 {lab=vss}
N 1160 550 1200 550 {lab=vss}
C {lab_pin.sym} 1200 550 0 1 {name=l21 sig_type=std_logic lab=vss}
N 140 460 120 460 {lab=nbias}
N 220 460 200 460 {lab=nbias}
N 300 460 280 460 {lab=nbias}
N 380 460 360 460 {lab=nbias}
N 460 460 440 460 {lab=nbias}
N 540 460 520 460 {lab=nbias}
N 620 460 600 460 {lab=nbias}
N 700 460 680 460 {lab=nbias}
N 780 460 760 460 {lab=nbias}
N 860 460 840 460 {lab=nbias}
N 940 460 920 460 {lab=nbias}
N 120 460 120 520 {lab=nbias}
N 200 460 200 520 {lab=nbias}
N 280 460 280 520 {lab=nbias}
N 360 460 360 520 {lab=nbias}
N 440 460 440 520 {lab=nbias}
N 520 460 520 520 {lab=nbias}
N 600 460 600 520 {lab=nbias}
N 680 460 680 520 {lab=nbias}
N 760 460 760 520 {lab=nbias}
N 840 460 840 520 {lab=nbias}
N 920 460 920 520 {lab=nbias}
N 80 520 120 520 {lab=nbias}
N 120 520 200 520 {lab=nbias}
N 200 520 280 520 {lab=nbias}
N 280 520 360 520 {lab=nbias}
N 360 520 440 520 {lab=nbias}
N 440 520 520 520 {lab=nbias}
N 520 520 600 520 {lab=nbias}
N 600 520 680 520 {lab=nbias}
N 680 520 760 520 {lab=nbias}
N 760 520 840 520 {lab=nbias}
N 840 520 920 520 {lab=nbias}
C {lab_pin.sym} 80 520 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 460 0 0 {name=Mrd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of Mrst held off,
same leakage on rep} 1080 570 0 0 0.2 0.2 {}
N 1160 430 1160 400 {lab=rep}
N 1160 460 1160 490 {lab=vss}
N 1160 490 1160 550 {lab=vss}
N 1120 460 1100 460 {lab=vss}
N 1100 460 1100 550 {lab=vss}
C {capa.sym} 1240 430 0 0 {name=Cw_rep m=1 value=5f footprint=none device=capacitor}
C {lab_pin.sym} 1240 460 0 1 {name=l23 sig_type=std_logic lab=vss}
T {estimated
wire load} 1220 480 0 0 0.2 0.2 {}

T {NMOS sink reference} -1000 620 0 0 0.3 0.3 {}
N -860 270 -860 700 {lab=pbias}
N -860 700 -800 700 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 700 0 0 {name=Pn l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias unit, 1 uA} -720 640 0 0 0.2 0.2 {}
N -760 700 -760 670 {lab=vdd}
N -760 670 -760 640 {lab=vdd}
C {lab_pin.sym} -760 640 0 1 {name=l24 sig_type=std_logic lab=vdd}
N -760 730 -760 750 {lab=nbias}
N -760 750 -670 750 {lab=nbias}
N -670 750 -620 750 {lab=nbias}
N -620 750 -570 750 {lab=nbias}
N -570 750 -520 750 {lab=nbias}
N -520 750 -470 750 {lab=nbias}
N -470 750 -420 750 {lab=nbias}
N -420 750 -370 750 {lab=nbias}
N -370 750 -320 750 {lab=nbias}
N -320 750 -270 750 {lab=nbias}
N -270 750 -220 750 {lab=nbias}
N -220 750 -160 750 {lab=nbias}
C {lab_pin.sym} -160 750 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 800 0 0 {name=Mn0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 800 0 0 {name=Mn1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 800 0 0 {name=Mn2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 800 0 0 {name=Mn3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 800 0 0 {name=Mn4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn0 to Mn4: sink units as diodes, 5 share 1 uA} -660 890 0 0 0.2 0.2 {}
N -620 770 -620 750 {lab=nbias}
N -520 770 -520 750 {lab=nbias}
N -420 770 -420 750 {lab=nbias}
N -320 770 -320 750 {lab=nbias}
N -220 770 -220 750 {lab=nbias}
N -660 800 -670 800 {lab=nbias}
N -560 800 -570 800 {lab=nbias}
N -460 800 -470 800 {lab=nbias}
N -360 800 -370 800 {lab=nbias}
N -260 800 -270 800 {lab=nbias}
N -670 800 -670 750 {lab=nbias}
N -570 800 -570 750 {lab=nbias}
N -470 800 -470 750 {lab=nbias}
N -370 800 -370 750 {lab=nbias}
N -270 800 -270 750 {lab=nbias}
N -620 800 -620 830 {lab=vss}
N -520 800 -520 830 {lab=vss}
N -420 800 -420 830 {lab=vss}
N -320 800 -320 830 {lab=vss}
N -220 800 -220 830 {lab=vss}
N -620 830 -620 860 {lab=vss}
N -520 830 -520 860 {lab=vss}
N -420 830 -420 860 {lab=vss}
N -320 830 -320 860 {lab=vss}
N -220 830 -220 860 {lab=vss}
N -660 860 -620 860 {lab=vss}
N -620 860 -520 860 {lab=vss}
N -520 860 -420 860 {lab=vss}
N -420 860 -320 860 {lab=vss}
N -320 860 -220 860 {lab=vss}
C {lab_pin.sym} -660 860 0 0 {name=l26 sig_type=std_logic lab=vss}
