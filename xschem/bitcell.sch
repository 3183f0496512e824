v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_column.py} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up weaker than the access device, so the cell can be written.
L 0.18 cuts its leakage by three} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -10 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {pull-down 1.5 x access for read stability.
Minimum L leaks least here (reverse short-channel effect)} 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M3 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 -130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 20 0 0 {name=l13 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 -10 0 1 {name=l14 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {access: 54 uA read current at ss 1.08 V -20 C} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l21 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 170 0 1 {name=l22 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 230 0 1 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 520 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
