v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=A}
C {ipin.sym} -300 200 0 0 {name=p2 lab=B}
C {ipin.sym} -300 340 0 0 {name=p3 lab=C}
C {opin.sym} 800 -20 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 420 0 1 {name=p6 lab=VSS}
N -300 -180 560 -180 {lab=VDD}
N -300 420 120 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the word line fall path, three devices in parallel;
M1 on WLEN twice as wide, as WLEN ends the read's
wordline and drives the wider wordline-driver NMOS} 600 -150 0 0 0.2 0.2 {}
N 20 -180 20 -130 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 80 -100 80 -180 {lab=VDD}
N 260 -180 260 -130 {lab=VDD}
N 260 -100 320 -100 {lab=VDD}
N 320 -100 320 -180 {lab=VDD}
N 500 -180 500 -130 {lab=VDD}
N 500 -100 560 -100 {lab=VDD}
N 560 -100 560 -180 {lab=VDD}
N 180 -100 220 -100 {lab=B}
C {lab_pin.sym} 180 -100 0 0 {name=l1 sig_type=std_logic lab=B}
N 420 -100 460 -100 {lab=C}
C {lab_pin.sym} 420 -100 0 0 {name=l2 sig_type=std_logic lab=C}
N 20 -70 20 -20 {lab=Y}
N 260 -70 260 -20 {lab=Y}
N 500 -70 500 -20 {lab=Y}
N 20 -20 260 -20 {lab=Y}
N 260 -20 500 -20 {lab=Y}
N 500 -20 800 -20 {lab=Y}
N 20 -20 20 30 {lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {A is WLEN, the late input,
so it sits next to the output} 150 40 0 0 0.2 0.2 {}
N 20 90 20 130 {lab=x1}
N 20 130 20 170 {lab=x1}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three-high stack, twice the
width of an inverter pull-down} 150 180 0 0 0.2 0.2 {}
N 20 230 20 270 {lab=x2}
N 20 270 20 310 {lab=x2}
C {lab_pin.sym} 20 270 0 1 {name=l4 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 150 320 0 0 0.2 0.2 {}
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
N -300 200 -20 200 {lab=B}
N -300 340 -20 340 {lab=C}
