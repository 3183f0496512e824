v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_ctl.py} -400 -80 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=Q}
C {ipin.sym} -400 40 0 0 {name=p2 lab=D}
C {ipin.sym} -400 80 0 0 {name=p3 lab=GATE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {db rise starts the write of a 0} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.3u leaks no more than 0.15u} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 30 0 0 {name=l10 sig_type=std_logic lab=w1}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {GATE next to the cell node, so a late D only moves w1} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pulls x low for D = 1 against M7, also at sf cold} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=w2}
C {lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as M3} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l21 sig_type=std_logic lab=w2}
C {lab_pin.sym} 360 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l23 sig_type=std_logic lab=db}
C {lab_pin.sym} 360 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {pulls xb low for D = 0 against M9} 380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=M7 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 230 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 660 200 0 1 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 700 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {x rise sets the Q fall, so stronger than M9} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l31 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1040 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {keeper pull-down} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 400 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {weak, xb rise is off the Q path} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l37 sig_type=std_logic lab=xb}
C {lab_pin.sym} 360 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {same as M8} 380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 400 0 0 {name=M11 l=0.15u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 430 0 0 {name=l42 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 400 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {Q drives about 5 fF, off in standby (D low)} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1040 430 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {Q fall} 1060 440 0 0 0.2 0.2 {}
