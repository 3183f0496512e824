v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -10 0 0 {name=p1 lab=G}
C {ipin.sym} -300 650 0 0 {name=p2 lab=I}
C {ipin.sym} -300 -510 0 0 {name=p3 lab=T}
C {opin.sym} 1150 -10 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 280 0 1 {name=p6 lab=VSS}
N -300 -510 -80 -510 {lab=T}
N -80 -580 -80 -440 {lab=T}
N -80 -580 -20 -580 {lab=T}
N -80 -440 -20 -440 {lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -580 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static select, minimum} 110 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 110 -460 0 0 0.2 0.2 {}
N 20 -640 20 -610 {lab=VDD}
N 20 -580 80 -580 {lab=VDD}
N 80 -580 80 -640 {lab=VDD}
N 20 -640 80 -640 {lab=VDD}
C {lab_pin.sym} 20 -640 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -410 20 -380 {lab=VSS}
N 20 -440 80 -440 {lab=VSS}
N 80 -440 80 -380 {lab=VSS}
N 20 -380 80 -380 {lab=VSS}
C {lab_pin.sym} 20 -380 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 20 -550 20 -510 {lab=TB}
N 20 -510 20 -470 {lab=TB}
N 20 -510 200 -510 {lab=TB}
C {lab_pin.sym} 200 -510 0 1 {name=l3 sig_type=std_logic lab=TB}
N -300 -300 620 -300 {lab=VDD}
N -300 280 620 280 {lab=VSS}
N -300 -10 420 -10 {lab=G}
N 420 -80 420 60 {lab=G}
N 420 -80 480 -80 {lab=G}
N 420 60 480 60 {lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select devices at the rails, three times the path
devices. Kept from the line's mux, since they are
not on any input and cost only area} 650 -240 0 0 0.2 0.2 {}
N 440 -220 480 -220 {lab=TB}
C {lab_pin.sym} 440 -220 0 0 {name=l4 sig_type=std_logic lab=TB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {group path, twice the line's mux. Every code
passes four of these, so their drive sets code 0} 650 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {group path} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select device, three times M5} 650 180 0 0 0.2 0.2 {}
N 440 200 480 200 {lab=T}
C {lab_pin.sym} 440 200 0 0 {name=l5 sig_type=std_logic lab=T}
N 520 -300 520 -250 {lab=VDD}
N 520 -190 520 -150 {lab=x}
N 520 -150 520 -110 {lab=x}
C {lab_pin.sym} 520 -150 0 1 {name=l6 sig_type=std_logic lab=x}
N 520 -50 520 -10 {lab=Y}
N 520 -10 520 30 {lab=Y}
N 520 90 520 130 {lab=u}
N 520 130 520 170 {lab=u}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=u}
N 520 230 520 280 {lab=VSS}
N 520 -220 620 -220 {lab=VDD}
N 520 -80 620 -80 {lab=VDD}
N 620 -80 620 -220 {lab=VDD}
N 620 -220 620 -300 {lab=VDD}
N 520 60 620 60 {lab=VSS}
N 520 200 620 200 {lab=VSS}
N 620 60 620 200 {lab=VSS}
N 620 200 620 280 {lab=VSS}
N 380 360 620 360 {lab=VDD}
C {lab_pin.sym} 380 360 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 380 940 620 940 {lab=VSS}
C {lab_pin.sym} 380 940 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -300 650 420 650 {lab=I}
N 420 580 420 720 {lab=I}
N 420 580 480 580 {lab=I}
N 420 720 480 720 {lab=I}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 440 0 0 {name=M7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select device, three times M8} 650 420 0 0 0.2 0.2 {}
N 440 440 480 440 {lab=T}
C {lab_pin.sym} 440 440 0 0 {name=l10 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bypass path, taken at code 0. As wide
as the group path} 650 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass path} 650 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 860 0 0 {name=M10 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select device, three times M9} 650 840 0 0 0.2 0.2 {}
N 440 860 480 860 {lab=TB}
C {lab_pin.sym} 440 860 0 0 {name=l11 sig_type=std_logic lab=TB}
N 520 360 520 410 {lab=VDD}
N 520 470 520 510 {lab=w}
N 520 510 520 550 {lab=w}
C {lab_pin.sym} 520 510 0 1 {name=l12 sig_type=std_logic lab=w}
N 520 610 520 650 {lab=Y}
N 520 650 520 690 {lab=Y}
N 520 750 520 790 {lab=v}
N 520 790 520 830 {lab=v}
C {lab_pin.sym} 520 790 0 1 {name=l13 sig_type=std_logic lab=v}
N 520 890 520 940 {lab=VSS}
N 520 440 620 440 {lab=VDD}
N 520 580 620 580 {lab=VDD}
N 620 580 620 440 {lab=VDD}
N 620 440 620 360 {lab=VDD}
N 520 720 620 720 {lab=VSS}
N 520 860 620 860 {lab=VSS}
N 620 720 620 860 {lab=VSS}
N 620 860 620 940 {lab=VSS}
N 520 -10 950 -10 {lab=Y}
N 950 -10 1150 -10 {lab=Y}
N 950 -10 950 650 {lab=Y}
N 520 650 950 650 {lab=Y}
