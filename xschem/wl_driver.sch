v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver, low in standby} -240 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {32 access gates and 40 um of Metal1. L 0.3u leaks a quarter of L 0.15u, and the later rise only adds to the code-0 margin} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {on in standby, so its width costs no leakage: 2.4u ends a read's wordline within 0.15 ns of SAE with the 16 slices' 31 fF of wire} 40 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -240 0 -80 0 {lab=A}
N -20 -60 -80 -60 {lab=A}
N -80 -60 -80 0 {lab=A}
N -80 0 -80 60 {lab=A}
N -80 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 400 0 {lab=Y}
C {ipin.sym} -240 0 0 0 {name=p5 lab=A}
C {iopin.sym} -240 160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -240 200 0 0 {name=p7 lab=VSS}
C {opin.sym} 400 0 0 0 {name=p8 lab=Y}
