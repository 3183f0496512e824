v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_column.py} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {restores a fully written bitline to VDD - 20 mV in 0.4 ns at ss} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 520 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 150 0 0 {name=l9 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 270 120 0 1 {name=l10 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 270 180 0 1 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 270 150 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {equalizer, settles the last few mV between the lines} 320 130 0 0 0.2 0.2 {}
