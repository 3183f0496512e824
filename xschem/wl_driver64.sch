v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver of the 64-row mode, low in standby} -240 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {16 slices, 49 fF. L 0.2u rises 66 ps sooner than the 16-row L 0.3u at ss, and 65 of them leak 178 nA at ff against 96 nA; L 0.13u would leak 10 times as much} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {on in standby, so its width costs no leakage; as in the 16-row driver} 40 52 0 0 0.2 0.2 {}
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
