v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecode line driver, settled before the clock edge} -240 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.18u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {off in 14 of the 16 lines in standby, so L 0.18u for a third of the leakage} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {drops a line of 64 rows (28 fF of wire and 8 row NAND3 gates) in about 0.2 ns at ss; pre_inv's 0.3u took 0.6 ns} 40 52 0 0 0.2 0.2 {}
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
