v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold delay, ahead of the read's wordline enable} -240 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {slow rise sets the delay, long L for low leakage} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {stacked with M3 for a slow fall} 40 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {the stack leaks a fifth of one device} 40 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -240 0 -80 0 {lab=A}
N -20 -60 -80 -60 {lab=A}
N -80 -60 -80 0 {lab=A}
N -80 0 -80 150 {lab=A}
N -80 150 -20 150 {lab=A}
N -80 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=n}
N 20 0 20 30 {lab=n}
N 20 90 20 120 {lab=m}
N 20 0 200 0 {lab=n}
N 200 0 380 0 {lab=n}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {drives one latch input} 440 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {same as M4} 440 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 380 -60 380 0 {lab=n}
N 380 0 380 60 {lab=n}
N 420 -30 420 0 {lab=Y}
N 420 0 420 30 {lab=Y}
N 420 0 760 0 {lab=Y}
C {ipin.sym} -240 0 0 0 {name=p11 lab=A}
C {iopin.sym} -240 260 0 0 {name=p12 lab=VDD}
C {iopin.sym} -240 300 0 0 {name=p13 lab=VSS}
C {opin.sym} 760 0 0 0 {name=p14 lab=Y}
