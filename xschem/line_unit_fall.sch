v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_periph.py from periph_sizes.py} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=n}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {set edge rises here, unstarved} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {reset edge} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=n}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {unstarved rise on reset} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 0 0 1 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {EN low resets Y at once, every unit in parallel} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 230 0 0 {name=l18 sig_type=std_logic lab=k}
C {lab_pin.sym} -20 200 0 1 {name=l19 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {set edge, falls through M7} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=k}
C {lab_pin.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 200 0 1 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {opens the pull-down on reset, so M4 does not fight it} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.4u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 620 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {starving device, gate at VDD, sets the step with the load on Y} 640 240 0 0 0.2 0.2 {}
