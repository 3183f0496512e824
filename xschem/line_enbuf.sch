v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 860 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 140 0 1 {name=p4 lab=VSS}
N -200 -140 580 -140 {lab=VDD}
N -200 140 580 140 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, for the load on START} 110 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M1} 110 40 0 0 0.2 0.2 {}
N 20 -140 20 -90 {lab=VDD}
N 20 -60 80 -60 {lab=VDD}
N 80 -60 80 -140 {lab=VDD}
N 20 90 20 140 {lab=VSS}
N 20 60 80 60 {lab=VSS}
N 80 60 80 140 {lab=VSS}
N -200 0 -60 0 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=ab}
N 20 0 20 30 {lab=ab}
N 20 0 260 0 {lab=ab}
N 260 0 420 0 {lab=ab}
C {lab_wire.sym} 260 0 0 0 {name=l1 sig_type=std_logic lab=ab}
N 420 -60 420 0 {lab=ab}
N 420 0 420 60 {lab=ab}
N 420 -60 480 -60 {lab=ab}
N 420 60 480 60 {lab=ab}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives EN of the 12 units of groups 3 and 4
and its wire. Wide enough that EN is up before
the set edge reaches group 3 at any code, since
a late EN stretched group 3 by how early the
edge came and made the steps uneven} 610 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN falls to start the reset} 610 40 0 0 0.2 0.2 {}
N 520 -140 520 -90 {lab=VDD}
N 520 -60 580 -60 {lab=VDD}
N 580 -60 580 -140 {lab=VDD}
N 520 90 520 140 {lab=VSS}
N 520 60 580 60 {lab=VSS}
N 580 60 580 140 {lab=VSS}
N 520 -30 520 0 {lab=Y}
N 520 0 520 30 {lab=Y}
N 520 0 860 0 {lab=Y}
