v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {xo_comp: flying-cap level shift, StrongARM and SR latch} -420 -560 0 0 0.4 0.4 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=det}
C {ipin.sym} 1080 130 2 0 {name=p2 lab=rep}
C {ipin.sym} 680 -170 2 0 {name=p3 lab=vref}
C {ipin.sym} 360 330 0 0 {name=p4 lab=sample}
C {ipin.sym} -240 50 0 0 {name=p5 lab=strobe}
C {opin.sym} 720 -240 0 0 {name=p6 lab=cmp_out}
C {iopin.sym} -420 -500 0 0 {name=p7 lab=vdd}
C {iopin.sym} -420 -470 0 0 {name=p8 lab=vss}

T {StrongARM} -60 -500 0 0 0.3 0.3 {}
N -280 -340 -240 -340 {lab=vdd}
N -240 -340 -80 -340 {lab=vdd}
N -80 -340 80 -340 {lab=vdd}
N 80 -340 240 -340 {lab=vdd}
C {lab_pin.sym} -280 -340 0 0 {name=l1 sig_type=std_logic lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} -60 -280 0 1 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -280 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS latch} -40 -400 0 0 0.2 0.2 {}
N -80 -310 -80 -340 {lab=vdd}
N -80 -280 -80 -310 {lab=vdd}
N 80 -310 80 -340 {lab=vdd}
N 80 -280 80 -310 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 1 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS latch} -30 -155 0 0 0.2 0.2 {}
N -80 -160 -120 -160 {lab=vss}
N -120 -160 -120 -110 {lab=vss}
C {lab_pin.sym} -120 -110 0 0 {name=l2 sig_type=std_logic lab=vss}
N 80 -160 120 -160 {lab=vss}
N 120 -160 120 -110 {lab=vss}
C {lab_pin.sym} 120 -110 0 1 {name=l3 sig_type=std_logic lab=vss}

N -80 -250 -80 -240 {lab=out_det}
N -80 -240 -80 -200 {lab=out_det}
N -80 -200 -80 -190 {lab=out_det}
N 80 -250 80 -240 {lab=out_ref}
N 80 -240 80 -220 {lab=out_ref}
N 80 -220 80 -190 {lab=out_ref}
N -40 -280 -40 -220 {lab=out_ref}
N -40 -220 -40 -160 {lab=out_ref}
N -40 -220 80 -220 {lab=out_ref}
N 40 -280 40 -200 {lab=out_det}
N 40 -200 40 -160 {lab=out_det}
N 40 -200 -80 -200 {lab=out_det}

C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 1 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {offset sigma 3.9 mV
for the pair} -330 -40 0 0 0.2 0.2 {}
T {matched to M1} 130 -40 0 0 0.2 0.2 {}
N -300 -60 -120 -60 {lab=det}
N -80 -130 -80 -90 {lab=#net1}
N 80 -130 80 -90 {lab=#net2}
N -80 -60 -50 -60 {lab=vss}
N -50 -60 -50 -100 {lab=vss}
C {lab_pin.sym} -50 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
N 80 -60 50 -60 {lab=vss}
N 50 -60 50 -100 {lab=vss}
C {lab_pin.sym} 50 -100 0 0 {name=l5 sig_type=std_logic lab=vss}
N -80 -30 -80 0 {lab=#net3}
N -80 0 0 0 {lab=#net3}
N 0 0 80 0 {lab=#net3}
N 80 0 80 -30 {lab=#net3}
N 0 0 0 20 {lab=#net3}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 50 0 0 {name=Mt l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries both halves at a
0.2 V drop, ss_cold} 60 60 0 0 0.2 0.2 {}
N 0 50 0 80 {lab=vss}
N 0 80 0 100 {lab=vss}
C {lab_pin.sym} 0 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -120 50 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {strobe driver} -160 80 0 0 0.2 0.2 {}
N -240 50 -160 50 {lab=strobe}
N -80 50 -60 50 {lab=clock}
N -60 50 -40 50 {lab=clock}
C {lab_wire.sym} -60 50 0 0 {name=l7 sig_type=std_logic lab=clock}

C {sg13g2_pr/sg13_lv_pmos.sym} -260 -280 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -280 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -120 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} -380 -310 0 0 0.2 0.2 {}
T {precharge} 310 -310 0 0 0.2 0.2 {}
T {precharge} -380 -150 0 0 0.2 0.2 {}
T {precharge} 310 -150 0 0 0.2 0.2 {}
N -240 -310 -240 -340 {lab=vdd}
N -240 -280 -240 -310 {lab=vdd}
N 240 -310 240 -340 {lab=vdd}
N 240 -280 240 -310 {lab=vdd}
N -240 -250 -240 -240 {lab=out_det}
N -240 -240 -80 -240 {lab=out_det}
N 240 -250 240 -240 {lab=out_ref}
N 240 -240 80 -240 {lab=out_ref}
N -280 -280 -300 -280 {lab=clock}
C {lab_pin.sym} -300 -280 0 0 {name=l8 sig_type=std_logic lab=clock}
N 280 -280 300 -280 {lab=clock}
C {lab_pin.sym} 300 -280 0 1 {name=l9 sig_type=std_logic lab=clock}
N -240 -120 -240 -150 {lab=vdd}
N -240 -150 -240 -170 {lab=vdd}
C {lab_pin.sym} -240 -170 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 240 -120 240 -150 {lab=vdd}
N 240 -150 240 -170 {lab=vdd}
C {lab_pin.sym} 240 -170 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -240 -90 -80 -90 {lab=#net1}
N 240 -90 80 -90 {lab=#net2}
N -280 -120 -300 -120 {lab=clock}
C {lab_pin.sym} -300 -120 0 0 {name=l12 sig_type=std_logic lab=clock}
N 280 -120 300 -120 {lab=clock}
C {lab_pin.sym} 300 -120 0 1 {name=l13 sig_type=std_logic lab=clock}

T {output inverters and SR latch} 300 -500 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -380 -240 2 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -240 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
T {x2, x3: equal loads
on both outputs} -480 -210 0 0 0.2 0.2 {}
N -240 -240 -340 -240 {lab=out_det}
N 240 -240 360 -240 {lab=out_ref}
N -420 -240 -440 -240 {lab=#net4}
N -440 -240 -440 -420 {lab=#net4}
N -440 -420 480 -420 {lab=#net4}
N 440 -240 480 -240 {lab=#net5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 540 -400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 540 -240 2 1 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
T {latch} 520 -470 0 0 0.2 0.2 {}
T {latch, sample forces 0} 610 -210 0 0 0.2 0.2 {}
N 600 -400 620 -400 {lab=#net6}
N 620 -400 620 -340 {lab=#net6}
N 620 -340 460 -340 {lab=#net6}
N 460 -340 460 -280 {lab=#net6}
N 460 -280 480 -280 {lab=#net6}
N 600 -240 640 -240 {lab=cmp_out}
N 640 -240 720 -240 {lab=cmp_out}
N 640 -240 640 -320 {lab=cmp_out}
N 640 -320 440 -320 {lab=cmp_out}
N 440 -320 440 -380 {lab=cmp_out}
N 440 -380 480 -380 {lab=cmp_out}
N 480 -200 460 -200 {lab=sample}
C {lab_pin.sym} 460 -200 0 0 {name=l14 sig_type=std_logic lab=sample}

T {flying cap and its switches} 760 -215 0 0 0.3 0.3 {}
N 120 -60 400 -60 {lab=#net7}
N 400 -60 460 -60 {lab=#net7}
N 460 -60 560 -60 {lab=#net7}
N 560 -60 560 -90 {lab=#net7}
C {capa.sym} 400 -30 0 0 {name=Cw_plate_top m=1 value=3f footprint=none device=capacitor}
C {lab_pin.sym} 400 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -30 0 0 {name=Cf model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, top plate
sharing about 3 mV} 340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -120 2 1 {name=Msv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron 5 kohm at ss_cold,
tau 5 ns} 650 -100 0 0 0.2 0.2 {}
N 560 -150 560 -170 {lab=vref}
N 560 -170 680 -170 {lab=vref}
N 520 -120 500 -120 {lab=phase_sample}
C {lab_pin.sym} 500 -120 0 0 {name=l16 sig_type=std_logic lab=phase_sample}
N 560 -120 630 -120 {lab=vss}
C {lab_pin.sym} 630 -120 0 1 {name=l17 sig_type=std_logic lab=vss}
N 460 0 560 0 {lab=#net8}
N 560 0 640 0 {lab=#net8}
N 640 0 860 0 {lab=#net8}
N 860 0 1000 0 {lab=#net8}
C {capa.sym} 640 30 0 0 {name=Cw_plate_bottom m=1 value=10f footprint=none device=capacitor}
C {lab_pin.sym} 640 60 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire loads} 400 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=Msg l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron 5 kohm at ss_cold,
tau 5 ns} 520 140 0 0 0.2 0.2 {}
N 560 0 560 30 {lab=#net8}
N 560 60 560 90 {lab=vss}
N 560 90 560 110 {lab=vss}
C {lab_pin.sym} 560 110 0 1 {name=l19 sig_type=std_logic lab=vss}
N 520 60 500 60 {lab=phase_sample}
C {lab_pin.sym} 500 60 0 0 {name=l20 sig_type=std_logic lab=phase_sample}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=Msr l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron 5 kohm at ss_cold
with rep at 0.44 V} 780 160 0 0 0.2 0.2 {}
N 860 0 860 30 {lab=#net8}
N 820 60 800 60 {lab=phase_rep}
C {lab_pin.sym} 800 60 0 0 {name=l21 sig_type=std_logic lab=phase_rep}
N 860 60 910 60 {lab=vss}
C {lab_pin.sym} 910 60 0 1 {name=l22 sig_type=std_logic lab=vss}
N 860 90 860 130 {lab=rep}
N 860 130 1000 130 {lab=rep}
N 1000 130 1080 130 {lab=rep}
C {sg13g2_pr/cap_cmim.sym} 1000 30 0 0 {name=Cx model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
T {1.5 pF, holds the bottom
plate at rep in the strobe} 1030 -40 0 0 0.2 0.2 {}
N 1000 60 1000 130 {lab=rep}

T {non-overlapping switch phases} 360 270 0 0 0.3 0.3 {}
N 360 330 400 330 {lab=sample}
N 400 330 560 330 {lab=sample}
N 400 330 400 480 {lab=sample}
N 400 480 440 480 {lab=sample}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 480 480 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
N 520 480 560 480 {lab=#net9}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 350 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 500 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 350 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 500 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
N 680 350 720 350 {lab=phase_rep}
N 720 350 760 350 {lab=phase_rep}
C {lab_wire.sym} 720 350 0 0 {name=l23 sig_type=std_logic lab=phase_rep}
N 680 500 720 500 {lab=phase_sample}
N 720 500 760 500 {lab=phase_sample}
C {lab_wire.sym} 720 500 0 0 {name=l24 sig_type=std_logic lab=phase_sample}
N 840 350 880 350 {lab=#net10}
N 880 350 880 560 {lab=#net10}
N 880 560 540 560 {lab=#net10}
N 540 560 540 520 {lab=#net10}
N 540 520 560 520 {lab=#net10}
N 840 500 860 500 {lab=#net11}
N 860 500 860 420 {lab=#net11}
N 860 420 540 420 {lab=#net11}
N 540 420 540 370 {lab=#net11}
N 540 370 560 370 {lab=#net11}
T {x6: phase generator} 420 520 0 0 0.2 0.2 {}
T {x7, x8: break before make} 560 590 0 0 0.2 0.2 {}
T {x9, x10: non-overlap delay} 760 590 0 0 0.2 0.2 {}
