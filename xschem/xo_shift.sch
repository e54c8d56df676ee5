v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_shift: negative rail pumped from the clock, and the level-shift sink at the core's Rb midpoint} 0 -520 0 0 0.3 0.3 {}
T {The sink's current is vdd across four rhigh units matched to the core's Rb1, so the shift across Rb1
is a ratio of resistors times vdd. The clamp's VGS below vss and Mref's VGS above the rail cancel,
both devices being at the same current density. Every NMOS below vss sits in one isolated p-well.
The pump idles while the start-up leg is on, so at full drive the rail stays near vss and the
shift keeps xo's mean inside the DAC's headroom.} 0 -480 0 0 0.2 0.2 {}
N 0 0 120 0 {lab=clk}
N 0 -120 60 -120 {lab=leg_en}
N 60 -120 120 -120 {lab=leg_en}
N 60 -120 60 140 {lab=leg_en}
N 60 140 180 140 {lab=leg_en}
N 160 -90 160 -70 {lab=s1}
N 220 0 220 110 {lab=a}
N 120 -40 120 0 {lab=clk}
N 120 0 120 40 {lab=clk}
N 160 -10 160 0 {lab=a}
N 160 0 160 10 {lab=a}
N 160 0 220 0 {lab=a}
N 220 0 280 0 {lab=a}
N 280 -40 280 0 {lab=a}
N 280 0 280 40 {lab=a}
N 220 0 220 -200 {lab=a}
N 220 -200 500 -200 {lab=a}
N 320 -10 320 0 {lab=b}
N 320 0 320 10 {lab=b}
N 320 0 380 0 {lab=b}
N 380 0 380 200 {lab=b}
N 380 200 500 200 {lab=b}
N 500 -140 500 -50 {lab=na}
N 500 -50 680 -50 {lab=na}
N 680 -70 680 -50 {lab=na}
N 680 -50 680 -30 {lab=na}
N 500 260 500 300 {lab=nb}
N 500 300 960 300 {lab=nb}
N 960 -50 960 300 {lab=nb}
N 940 -50 960 -50 {lab=nb}
N 940 -70 940 -50 {lab=nb}
N 940 -50 940 -30 {lab=nb}
N 680 30 680 100 {lab=vneg}
N 940 30 940 100 {lab=vneg}
N 680 100 940 100 {lab=vneg}
N 940 100 1060 100 {lab=vneg}
N 1060 100 1180 100 {lab=vneg}
N 1180 100 1260 100 {lab=vneg}
N 1260 100 1340 100 {lab=vneg}
N 1340 100 1440 100 {lab=vneg}
N 1440 100 1580 100 {lab=vneg}
N 1180 90 1180 100 {lab=vneg}
N 1140 30 1140 60 {lab=vss}
N 1140 30 1180 30 {lab=vss}
N 1180 0 1180 30 {lab=vss}
N 1440 -370 1440 -350 {lab=vdd}
N 1440 -290 1440 -270 {lab=r1}
N 1440 -210 1440 -190 {lab=r2}
N 1440 -130 1440 -110 {lab=r3}
N 1440 -50 1440 -20 {lab=g}
N 1440 -20 1440 10 {lab=g}
N 1400 -20 1440 -20 {lab=g}
N 1400 -20 1400 40 {lab=g}
N 1440 -20 1540 -20 {lab=g}
N 1540 -20 1540 40 {lab=g}
N 1440 70 1440 100 {lab=vneg}
N 1580 70 1580 100 {lab=vneg}
N 1580 -60 1580 10 {lab=mid}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=leg_en}
C {iopin.sym} 1580 -60 3 0 {name=p2 lab=mid}
C {iopin.sym} 1440 -370 3 0 {name=p3 lab=vdd}
C {iopin.sym} 1180 0 3 0 {name=p4 lab=vss}
T {two clock phases, held while leg_en is high} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -120 0 0 {name=Mi1q l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -120 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -40 0 0 {name=Mi1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -40 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 40 0 0 {name=Mi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=Mi1m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=Mi2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Mi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NOR and inverter: edges near 1 ns into 0.6 pF;
the NOR's series PMOS pair is twice as wide} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -170 0 0 {name=Ca model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 230 0 0 {name=Cb model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {flying caps 0.6 pF: each moves
about 0.6 pC a cycle, near 13 uA
for the rail's loads and clamp} 520 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=Pa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -100 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l11 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=Ta l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 720 0 0 1 {name=l13 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=Pb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -100 0 0 {name=l16 sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=Tb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 1 {name=l17 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 900 0 0 0 {name=l18 sig_type=std_logic lab=na}
T {cross-coupled switches: each side's gates
swing with the other flying cap, so the
switches see nearly vdd of drive;
PMOS n-well on vdd, so a positive
kick of na or nb finds no junction} 700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 130 0 0 {name=Cr model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 160 0 0 {name=l19 sig_type=std_logic lab=vss}
T {rail cap 2.4 pF} 1000 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 60 0 0 {name=Mcl l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 60 0 1 {name=l20 sig_type=std_logic lab=vneg}
T {clamp: gm/ID 12 at 5 uA,
Mref's density, rail
-0.24 to -0.43 V} 1100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 70 2 0 {name=Rh w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 40 0 0 {name=l21 sig_type=std_logic lab=vss}
T {65 kohm path to vss: holds the rail
near zero while the pump is idle} 1230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1340 160 0 0 {name=Iso model=isolbox w=20u l=20u spiceprefix=X}
C {lab_pin.sym} 1340 160 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 220 0 1 {name=l23 sig_type=std_logic lab=vss}
T {isolated p-well of every
NMOS on the rail} 1300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 -320 0 0 {name=Rr1 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1440 -240 0 0 {name=Rr2 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1440 -160 0 0 {name=Rr3 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1440 -80 0 0 {name=Rr4 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {four units of the core's Rb1:
1.2 uA at 1.2 V} 1470 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 40 0 0 {name=Mref l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 40 0 1 {name=l24 sig_type=std_logic lab=vneg}
T {Mref: gm/ID 12 at 1.2 uA, L 4 um for matching} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 40 0 0 {name=Msink l=4u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 40 0 1 {name=l25 sig_type=std_logic lab=vneg}
T {Msink: 1.5 times Mref, 1.8 uA at 1.2 V, so 0.45 V across Rb1;
Vdsat 0.17 V, so mid may fall to 0.2 V above the rail} 1600 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -50 0 0 {name=l26 sig_type=std_logic lab=na}
C {lab_pin.sym} 960 300 0 1 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 680 100 0 0 {name=l28 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 220 -200 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 1400 -20 0 0 {name=l31 sig_type=std_logic lab=g}
