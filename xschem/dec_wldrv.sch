v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_periph.py from periph_sizes.py} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.15u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {WL load 32 access gates and 40 um of Metal1. Off in standby, L 0.15u halves its leakage} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pulls the WL fully low when WLEN falls} 340 40 0 0 0.2 0.2 {}
