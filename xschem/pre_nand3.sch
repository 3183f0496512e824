v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecode NAND3, settled before the clock edge} -240 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=A}
T {all three off in the selected line,
L 0.18u for a third of the leakage, and
narrow, since only the line driver is loaded} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -60 0 1 {name=l4 sig_type=std_logic lab=B}
T {same as M1} 240 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -60 0 1 {name=l6 sig_type=std_logic lab=C}
T {same as M1} 440 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l8 sig_type=std_logic lab=A}
T {three-high stack, as wide as the NAND2's.
It drives only the line driver, and narrow
inputs keep the address complements quick} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l10 sig_type=std_logic lab=B}
T {same as M4} 440 142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 240 0 1 {name=l12 sig_type=std_logic lab=C}
T {same as M4} 440 232 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -90 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -90 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 270 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 20 -30 20 0 {lab=Y}
N 20 0 220 0 {lab=Y}
N 220 -30 220 0 {lab=Y}
N 220 0 420 0 {lab=Y}
N 420 -30 420 0 {lab=Y}
N 420 0 420 30 {lab=Y}
N 420 90 420 120 {lab=x1}
N 420 180 420 210 {lab=x2}
N 420 0 760 0 {lab=Y}
C {ipin.sym} -240 220 0 0 {name=p17 lab=A}
C {ipin.sym} -240 260 0 0 {name=p18 lab=B}
C {ipin.sym} -240 300 0 0 {name=p19 lab=C}
C {iopin.sym} -240 340 0 0 {name=p20 lab=VDD}
C {iopin.sym} -240 380 0 0 {name=p21 lab=VSS}
C {opin.sym} 760 0 0 0 {name=p22 lab=Y}
