v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_ctl.py} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SA_Q}
C {ipin.sym} -400 40 0 0 {name=p2 lab=SA_QB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAEB}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=SA_QB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {series PMOS keeps the set threshold low while both sense nodes dip} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {same as M1} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=SA_QB}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {holds s low during the dip, same load as M7 on SA_Q} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l15 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds s low outside the sense window} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=SA_Q}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {reset side, mirror of M1} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M6 l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 360 230 0 0 {name=l22 sig_type=std_logic lab=r}
C {lab_pin.sym} 320 200 0 1 {name=l23 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 360 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {same as M2} 380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 700 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l27 sig_type=std_logic lab=SA_Q}
C {lab_pin.sym} 700 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {mirror of M3} 720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l29 sig_type=std_logic lab=r}
C {lab_pin.sym} 1040 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l31 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1040 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {mirror of M4} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 1 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {set, overpowers the keeper M11} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l37 sig_type=std_logic lab=qi}
C {lab_pin.sym} 360 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l39 sig_type=std_logic lab=r}
C {lab_pin.sym} 360 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {reset, overpowers the keeper M13} 380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 400 0 0 {name=M11 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 430 0 0 {name=l42 sig_type=std_logic lab=qb}
C {lab_pin.sym} 660 400 0 1 {name=l43 sig_type=std_logic lab=qi}
C {lab_pin.sym} 700 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {weak keeper} 720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1040 430 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l47 sig_type=std_logic lab=qi}
C {lab_pin.sym} 1040 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {keeper pull-down} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l50 sig_type=std_logic lab=qi}
C {lab_pin.sym} -20 600 0 1 {name=l51 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {same as M11} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l53 sig_type=std_logic lab=qi}
C {lab_pin.sym} 360 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l55 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {same as M12} 380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 600 0 0 {name=M15 l=0.15u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 630 0 0 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 600 0 1 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {Q drives one gate and 5 fF} 720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 600 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1040 630 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1040 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Q fall} 1060 640 0 0 0.2 0.2 {}
