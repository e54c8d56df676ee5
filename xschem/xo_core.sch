v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_core: NMOS Pierce core with its gate bias and load capacitors} 80 -360 0 0 0.3 0.3 {}
T {Rb1 and the level-shift sink at mid (xo_shift) hold xo above xi,
so Mn keeps its drain voltage at the current peak} 80 -320 0 0 0.2 0.2 {}
N 100 100 220 100 {lab=xi}
N 220 100 280 100 {lab=xi}
N 280 100 300 100 {lab=xi}
N 300 100 440 100 {lab=xi}
N 220 100 220 130 {lab=xi}
N 280 100 280 130 {lab=xi}
N 300 -70 300 100 {lab=xi}
N 480 70 480 -20 {lab=xo}
N 480 -20 560 -20 {lab=xo}
N 560 -20 620 -20 {lab=xo}
N 620 -20 680 -20 {lab=xo}
N 680 -20 740 -20 {lab=xo}
N 740 -20 800 -20 {lab=xo}
N 800 -20 860 -20 {lab=xo}
N 860 -20 940 -20 {lab=xo}
N 560 -70 560 -20 {lab=xo}
N 620 -20 620 130 {lab=xo}
N 680 -20 680 130 {lab=xo}
N 740 -20 740 130 {lab=xo}
N 800 -20 800 130 {lab=xo}
N 860 -20 860 130 {lab=xo}
N 300 -130 300 -160 {lab=mid}
N 300 -160 430 -160 {lab=mid}
N 430 -160 560 -160 {lab=mid}
N 560 -160 700 -160 {lab=mid}
N 430 -130 430 -160 {lab=mid}
N 560 -130 560 -160 {lab=mid}
N 100 220 220 220 {lab=vss}
N 220 220 280 220 {lab=vss}
N 280 220 480 220 {lab=vss}
N 480 220 510 220 {lab=vss}
N 510 220 620 220 {lab=vss}
N 620 220 680 220 {lab=vss}
N 680 220 740 220 {lab=vss}
N 740 220 800 220 {lab=vss}
N 800 220 860 220 {lab=vss}
N 220 190 220 220 {lab=vss}
N 280 190 280 220 {lab=vss}
N 480 130 480 220 {lab=vss}
N 480 100 510 100 {lab=vss}
N 510 100 510 220 {lab=vss}
N 620 190 620 220 {lab=vss}
N 680 190 680 220 {lab=vss}
N 740 190 740 220 {lab=vss}
N 800 190 800 220 {lab=vss}
N 860 190 860 220 {lab=vss}
C {iopin.sym} 100 100 0 1 {name=p1 lab=xi}
C {iopin.sym} 940 -20 0 0 {name=p2 lab=xo}
C {iopin.sym} 700 -160 0 0 {name=p3 lab=mid}
C {iopin.sym} 100 220 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=Mn l=0.35u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mn 100u/0.35u, 10 fingers: gm/ID 15 at 412 uA (tt), 6 mS;
slow and hot still near 5 mS, so Rneg stays above 500 ohm} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=Rb2 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rb2 250 kohm: gate bias settles in a few us} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 560 -100 2 0 {name=Rb1 w=0.5u l=85u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Rb1 250 kohm, unit of the sink's reference;
the 2.2 uA sink puts xo near 0.55 V above xi} 590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 430 -100 0 0 {name=Cmid model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 430 -70 0 0 {name=l1 sig_type=std_logic lab=vss}
T {Cmid 0.6 pF damps the bias loop
against the Q = 30 envelope} 330 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 160 0 0 {name=C1_0 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 160 0 0 {name=C1_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
T {C1: 2 units of 5.95 pF;
with pad and Mn near 15 pF} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 160 0 0 {name=C2_0 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 160 0 0 {name=C2_1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 160 0 0 {name=C2_2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=C2_3 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 160 0 0 {name=C2_4 model=cap_cmim w=63u l=31.5u m=1 spiceprefix=X}
T {C2: 4 units of 5.95 pF and a 3 pF trim;
with pad and DAC near 30 pF, twice C1,
so xo swings less than xi} 600 250 0 0 0.2 0.2 {}
