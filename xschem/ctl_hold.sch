v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_ctl.py} -400 -80 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=X}
C {ipin.sym} -400 40 0 0 {name=p2 lab=A}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=h}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {long and narrow, sets the delay} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=h}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {stacked pull-down, slow on purpose and leaks little} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same as M2} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 0 0 1 {name=l15 sig_type=std_logic lab=h}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {same as M1} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=h}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as M2} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l23 sig_type=std_logic lab=h}
C {lab_pin.sym} 360 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as M2} 380 240 0 0 0.2 0.2 {}
