v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 1 {name=p1 lab=BL}
C {iopin.sym} 800 100 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
N -200 -200 580 -200 {lab=VDD}
N -200 -100 -20 -100 {lab=PCH_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores a fully written bitline
to VDD - 20 mV in 0.4 ns at ss} 110 -140 0 0 0.2 0.2 {}
N 20 -200 20 -130 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 80 -100 80 -200 {lab=VDD}
N 20 -70 20 100 {lab=BL}
N -200 100 20 100 {lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1} 610 -140 0 0 0.2 0.2 {}
N 440 -100 480 -100 {lab=PCH_B}
C {lab_pin.sym} 440 -100 0 0 {name=l1 sig_type=std_logic lab=PCH_B}
N 520 -200 520 -130 {lab=VDD}
N 520 -100 580 -100 {lab=VDD}
N 580 -100 580 -200 {lab=VDD}
N 520 -70 520 100 {lab=BLB}
N 520 100 800 100 {lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equalizer, settles the last
few mV between the lines} 300 70 0 0 0.2 0.2 {}
N 190 20 230 20 {lab=PCH_B}
C {lab_pin.sym} 190 20 0 0 {name=l2 sig_type=std_logic lab=PCH_B}
N 270 20 350 20 {lab=VDD}
C {lab_pin.sym} 350 20 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 270 -10 270 -30 {lab=BLB}
N 270 -30 520 -30 {lab=BLB}
N 270 50 270 100 {lab=BL}
N 20 100 270 100 {lab=BL}
