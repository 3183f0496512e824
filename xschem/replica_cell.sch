v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -220 0 1 {name=p1 lab=BL}
C {iopin.sym} 900 -220 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 180 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 1 {name=M1 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 1 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=M3 l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -20 3 1 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -20 1 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -300 660 -300 {lab=WL}
N -300 -220 -100 -220 {lab=BL}
N -100 -220 -100 0 {lab=BL}
N -100 0 10 0 {lab=BL}
N 900 -220 800 -220 {lab=BLB}
N 800 -220 800 0 {lab=BLB}
N 690 0 800 0 {lab=BLB}
T {M1 to M6: the bit cell's sizes, so
a replica cell pulls as a cell reads.
q is tied to VSS: the cell stores 0
and M5 pulls BL while WL is high} -290 40 0 0 0.2 0.2 {}
N 40 -300 40 -40 {lab=WL}
N 40 0 40 180 {lab=VSS}
N 70 0 180 0 {lab=VSS}
N 660 -300 660 -40 {lab=WL}
N 660 0 660 180 {lab=VSS}
N 520 0 630 0 {lab=qb}
N 100 -180 580 -180 {lab=VDD}
C {lab_pin.sym} 100 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -300 180 660 180 {lab=VSS}
T {M1, M3: pull-ups weaker than the access
devices, so the cell can be written.
L 0.18 cuts their leakage by three} 240 -160 0 0 0.2 0.2 {}
T {M2, M4: pull-downs 1.5 x access for read
stability. Minimum L leaks least here
(reverse short-channel effect)} 240 100 0 0 0.2 0.2 {}
N 180 -180 180 -110 {lab=VDD}
N 180 -80 100 -80 {lab=VDD}
N 100 -80 100 -180 {lab=VDD}
N 180 110 180 180 {lab=VSS}
N 180 80 100 80 {lab=VSS}
N 100 80 100 180 {lab=VSS}
N 180 -50 180 -20 {lab=VSS}
N 180 -20 180 0 {lab=VSS}
N 180 0 180 50 {lab=VSS}
N 220 -80 260 -80 {lab=qb}
N 220 80 260 80 {lab=qb}
N 260 -80 260 20 {lab=qb}
N 260 20 260 80 {lab=qb}
N 520 -180 520 -110 {lab=VDD}
N 520 -80 580 -80 {lab=VDD}
N 580 -80 580 -180 {lab=VDD}
N 520 110 520 180 {lab=VSS}
N 520 80 580 80 {lab=VSS}
N 580 80 580 180 {lab=VSS}
N 520 -50 520 0 {lab=qb}
N 520 0 520 20 {lab=qb}
N 520 20 520 50 {lab=qb}
N 480 -80 440 -80 {lab=VSS}
N 480 80 440 80 {lab=VSS}
N 440 -80 440 -20 {lab=VSS}
N 440 -20 440 80 {lab=VSS}
N 180 -20 440 -20 {lab=VSS}
N 520 20 260 20 {lab=qb}
N 130 0 130 180 {lab=VSS}
C {lab_wire.sym} 580 0 0 0 {name=l3 sig_type=std_logic lab=qb}
