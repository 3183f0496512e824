v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WLEN buffer for eight rows of the 64-row decoder} -240 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {on in standby, so minimum length} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {a sixth of M4, a light load on WLEN} 40 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {eight row NANDs and 4 fF of wire; off in standby, so L 0.2u} 440 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {ends the wordlines at the end of the access} 440 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -240 0 -80 0 {lab=A}
N -20 -60 -80 -60 {lab=A}
N -80 -60 -80 0 {lab=A}
N -80 0 -80 60 {lab=A}
N -80 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=a_b}
N 20 0 20 30 {lab=a_b}
N 20 0 320 0 {lab=a_b}
N 380 -60 320 -60 {lab=a_b}
N 320 -60 320 0 {lab=a_b}
N 320 0 320 60 {lab=a_b}
N 320 60 380 60 {lab=a_b}
N 420 -30 420 0 {lab=Y}
N 420 0 420 30 {lab=Y}
N 420 0 800 0 {lab=Y}
C {lab_wire.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=a_b}
C {ipin.sym} -240 0 0 0 {name=p5 lab=A}
C {iopin.sym} -240 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -240 200 0 0 {name=p7 lab=VSS}
C {opin.sym} 800 0 0 0 {name=p8 lab=Y}
