v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=RBL}
C {opin.sym} 440 0 0 0 {name=p2 lab=RTRIP}
C {iopin.sym} 0 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: three times M2, so the inverter trips at
0.64 V at tt, a little above VDD/2, early
on the replica line's slow fall. It drives
the fine delay's START (about 10 fF) in 20 ps} 300 -200 0 0 0.2 0.2 {}
T {M2: small, so the replica line carries
about 2 fF of gate; it only pulls RTRIP
back once the precharge restores the line} 300 80 0 0 0.2 0.2 {}
N 0 0 140 0 {lab=RBL}
N 140 -60 140 0 {lab=RBL}
N 140 0 140 60 {lab=RBL}
N 140 -60 180 -60 {lab=RBL}
N 140 60 180 60 {lab=RBL}
N 220 -30 220 0 {lab=RTRIP}
N 220 0 220 30 {lab=RTRIP}
N 220 0 440 0 {lab=RTRIP}
N 0 -140 220 -140 {lab=VDD}
N 220 -140 220 -90 {lab=VDD}
N 220 -140 280 -140 {lab=VDD}
N 280 -140 280 -60 {lab=VDD}
N 220 -60 280 -60 {lab=VDD}
N 0 140 220 140 {lab=VSS}
N 220 90 220 140 {lab=VSS}
N 220 140 280 140 {lab=VSS}
N 280 60 280 140 {lab=VSS}
N 220 60 280 60 {lab=VSS}
