v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=A}
C {opin.sym} 1300 -20 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 200 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p5 lab=VSS}
N -300 -180 980 -180 {lab=VDD}
N -300 420 980 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: unstarved rise on reset
M2: EN low resets n at once, every unit in
parallel. Twice the line unit's, so the
line is back within 0.6 ns at ss cold} 360 -150 0 0 0.2 0.2 {}
N 20 -180 20 -130 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 80 -100 80 -180 {lab=VDD}
N 260 -180 260 -130 {lab=VDD}
N 260 -100 320 -100 {lab=VDD}
N 320 -100 320 -180 {lab=VDD}
N 180 -100 220 -100 {lab=EN}
C {lab_pin.sym} 180 -100 0 0 {name=l1 sig_type=std_logic lab=EN}
N 20 -70 20 -20 {lab=n}
N 260 -70 260 -20 {lab=n}
N 20 -20 260 -20 {lab=n}
N 260 -20 640 -20 {lab=n}
N 640 -20 840 -20 {lab=n}
C {lab_wire.sym} 640 -20 0 0 {name=l2 sig_type=std_logic lab=n}
N 20 -20 20 30 {lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set edge, falls through M5. M3 and M4 at
1u, so the stack is not what limits the step} 150 40 0 0 0.2 0.2 {}
N 20 90 20 130 {lab=k}
N 20 130 20 170 {lab=k}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=k}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the pull-down on reset,
so M2 does not fight it} 150 180 0 0 0.2 0.2 {}
N 20 230 20 270 {lab=m}
N 20 270 20 310 {lab=m}
C {lab_pin.sym} 20 270 0 1 {name=l4 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starving device, gate at VDD. Five times the
line unit's, for about 80 ps a unit at ss, where
the gates' own delay is most of the step. Still
minimum length, so the step stays within 2%
between -20 and 85 C. Narrower than in the fall
unit, since a rise unit is the faster of the two} 150 320 0 0 0.2 0.2 {}
N -60 340 -20 340 {lab=VDD}
C {lab_pin.sym} -60 340 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 20 370 20 420 {lab=VSS}
N 20 60 120 60 {lab=VSS}
N 20 200 120 200 {lab=VSS}
N 20 340 120 340 {lab=VSS}
N 120 60 120 200 {lab=VSS}
N 120 200 120 340 {lab=VSS}
N 120 340 120 420 {lab=VSS}
N -300 -20 -80 -20 {lab=A}
N -80 -100 -80 60 {lab=A}
N -80 -100 -20 -100 {lab=A}
N -80 60 -20 60 {lab=A}
N -300 200 -20 200 {lab=EN}
N 840 -100 840 -20 {lab=n}
N 840 -20 840 60 {lab=n}
N 840 -100 880 -100 {lab=n}
N 840 60 880 60 {lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the next unit or the mux. Minimum
length and wider than the line unit's, since
here the step is to be short} 1010 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset edge} 1010 40 0 0 0.2 0.2 {}
N 920 -180 920 -130 {lab=VDD}
N 920 -100 980 -100 {lab=VDD}
N 980 -100 980 -180 {lab=VDD}
N 920 90 920 420 {lab=VSS}
N 920 60 980 60 {lab=VSS}
N 980 60 980 420 {lab=VSS}
N 920 -70 920 -20 {lab=Y}
N 920 -20 920 30 {lab=Y}
N 920 -20 1300 -20 {lab=Y}
