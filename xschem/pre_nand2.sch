v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecode NAND2, settled before the clock edge} -240 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.18u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=A}
T {off in the selected predecode line, L 0.18u for a third of the leakage} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M2 l=0.18u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -60 0 1 {name=l4 sig_type=std_logic lab=B}
T {same as M1} 240 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 1 {name=l6 sig_type=std_logic lab=A}
T {stacked with M4} 240 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 150 0 1 {name=l8 sig_type=std_logic lab=B}
T {same as M3} 240 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -90 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -30 20 0 {lab=Y}
N 20 0 220 0 {lab=Y}
N 220 -30 220 0 {lab=Y}
N 220 0 220 30 {lab=Y}
N 220 90 220 120 {lab=x}
N 220 0 560 0 {lab=Y}
C {ipin.sym} -240 220 0 0 {name=p12 lab=A}
C {ipin.sym} -240 260 0 0 {name=p13 lab=B}
C {iopin.sym} -240 300 0 0 {name=p14 lab=VDD}
C {iopin.sym} -240 340 0 0 {name=p15 lab=VSS}
C {opin.sym} 560 0 0 0 {name=p16 lab=Y}
