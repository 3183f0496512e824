v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_periph.py from periph_sizes.py} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=G}
C {ipin.sym} -400 40 0 0 {name=p2 lab=I}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T}
C {opin.sym} -400 120 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {static select, minimum} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=TB}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {static select, minimum} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=TB}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {select devices at the rails, 2x wide, so each path acts as one inverter} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 0 0 1 {name=l15 sig_type=std_logic lab=G}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {group path, same size as the bypass so a group adds only its units} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=u}
C {lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {group path} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=u}
C {lab_pin.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {select device, 2x wide} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=w}
C {lab_pin.sym} 580 200 0 1 {name=l27 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {select device, 2x wide} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=w}
C {lab_pin.sym} 920 230 0 0 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 200 0 1 {name=l31 sig_type=std_logic lab=I}
C {lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {bypass path, on the code-0 path} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=v}
C {lab_pin.sym} -20 400 0 1 {name=l35 sig_type=std_logic lab=I}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {bypass path} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=v}
C {lab_pin.sym} 320 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l39 sig_type=std_logic lab=TB}
C {lab_pin.sym} 320 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {select device, 2x wide} 340 440 0 0 0.2 0.2 {}
