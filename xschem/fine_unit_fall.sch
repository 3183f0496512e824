v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=A}
C {opin.sym} 1160 -20 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 200 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p5 lab=VSS}
N -300 -180 820 -180 {lab=VDD}
N -300 420 620 420 {lab=VSS}
N -300 -20 -80 -20 {lab=A}
N -80 -100 -80 60 {lab=A}
N -80 -100 -20 -100 {lab=A}
N -80 60 -20 60 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the set edge rises here, unstarved. Minimum
length and wider than the line unit's, since
here the step is to be short} 110 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset edge} 110 40 0 0 0.2 0.2 {}
N 20 -180 20 -130 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 80 -100 80 -180 {lab=VDD}
N 20 90 20 130 {lab=VSS}
N 20 60 80 60 {lab=VSS}
N 80 60 80 130 {lab=VSS}
N 20 130 80 130 {lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -70 20 -20 {lab=n}
N 20 -20 20 30 {lab=n}
N 20 -20 260 -20 {lab=n}
N 260 -20 420 -20 {lab=n}
C {lab_wire.sym} 260 -20 0 0 {name=l2 sig_type=std_logic lab=n}
N 420 -100 420 60 {lab=n}
N 420 -100 480 -100 {lab=n}
N 420 60 480 60 {lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M3: unstarved rise on reset
M4: EN low resets Y at once, every unit in
parallel. Twice the line unit's, so the
line is back within 0.6 ns at ss cold} 860 -150 0 0 0.2 0.2 {}
N 520 -180 520 -130 {lab=VDD}
N 520 -100 580 -100 {lab=VDD}
N 580 -100 580 -180 {lab=VDD}
N 760 -180 760 -130 {lab=VDD}
N 760 -100 820 -100 {lab=VDD}
N 820 -100 820 -180 {lab=VDD}
N 680 -100 720 -100 {lab=EN}
C {lab_pin.sym} 680 -100 0 0 {name=l3 sig_type=std_logic lab=EN}
N 520 -70 520 -20 {lab=Y}
N 760 -70 760 -20 {lab=Y}
N 520 -20 760 -20 {lab=Y}
N 760 -20 1160 -20 {lab=Y}
N 520 -20 520 30 {lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set edge, falls through M7. M5 and M6 at
1u, so the stack is not what limits the step} 650 40 0 0 0.2 0.2 {}
N 520 90 520 130 {lab=k}
N 520 130 520 170 {lab=k}
C {lab_pin.sym} 520 130 0 1 {name=l4 sig_type=std_logic lab=k}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the pull-down on reset,
so M4 does not fight it} 650 180 0 0 0.2 0.2 {}
N 520 230 520 270 {lab=m}
N 520 270 520 310 {lab=m}
C {lab_pin.sym} 520 270 0 1 {name=l5 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=M7 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starving device, gate at VDD. About six times
the line unit's, for about 80 ps a unit at ss.
Still minimum length, so the step stays within
2% between -20 and 85 C} 650 320 0 0 0.2 0.2 {}
N 440 340 480 340 {lab=VDD}
C {lab_pin.sym} 440 340 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 520 370 520 420 {lab=VSS}
N 520 60 620 60 {lab=VSS}
N 520 200 620 200 {lab=VSS}
N 520 340 620 340 {lab=VSS}
N 620 60 620 200 {lab=VSS}
N 620 200 620 340 {lab=VSS}
N 620 340 620 420 {lab=VSS}
N -300 200 480 200 {lab=EN}
