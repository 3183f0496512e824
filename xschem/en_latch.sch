v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input latch for the enables and the address, open while EN is high} -240 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {twice the data latch's width at L 0.13u, since these inputs set the setup time} 40 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -60 0 1 {name=l3 sig_type=std_logic lab=ENB}
T {same as M1} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 1 {name=l5 sig_type=std_logic lab=EN}
T {twice the data latch's width, to follow M1 and M2} 40 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {same as M3} 40 112 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -240 0 -80 0 {lab=D}
N -20 -120 -80 -120 {lab=D}
N -80 -120 -80 0 {lab=D}
N -80 0 -80 120 {lab=D}
N -80 120 -20 120 {lab=D}
N 20 -30 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 0 200 0 {lab=x}
N 200 0 380 0 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {drives the clock gate, the write gate or the predecode in about 0.2 ns at ss cold} 440 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {same load as M5} 440 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 380 -60 380 0 {lab=x}
N 380 0 380 60 {lab=x}
N 420 -30 420 0 {lab=Q}
N 420 0 420 30 {lab=Q}
N 420 0 720 0 {lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M7 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {keeper, minimum width} 840 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M8 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -60 0 1 {name=l15 sig_type=std_logic lab=EN}
T {opens the keeper while the latch is open} 840 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 1 {name=l17 sig_type=std_logic lab=ENB}
T {same as M8} 840 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {keeper, minimum width} 840 112 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -150 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 780 -120 720 -120 {lab=Q}
N 720 -120 720 0 {lab=Q}
N 720 0 720 120 {lab=Q}
N 720 120 780 120 {lab=Q}
N 820 -30 820 0 {lab=x}
N 820 0 820 30 {lab=x}
N 820 0 880 0 {lab=x}
N 880 0 880 -220 {lab=x}
N 880 -220 200 -220 {lab=x}
N 200 -220 200 0 {lab=x}
C {lab_pin.sym} 200 -220 0 0 {name=l21 sig_type=std_logic lab=x}
N 720 120 720 240 {lab=Q}
N 720 240 1000 240 {lab=Q}
C {ipin.sym} -240 0 0 0 {name=p22 lab=D}
C {ipin.sym} -240 260 0 0 {name=p23 lab=EN}
C {ipin.sym} -240 300 0 0 {name=p24 lab=ENB}
C {iopin.sym} -240 340 0 0 {name=p25 lab=VDD}
C {iopin.sym} -240 380 0 0 {name=p26 lab=VSS}
C {opin.sym} 1000 240 0 0 {name=p27 lab=Q}
