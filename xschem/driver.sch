v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_column.py} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=WR}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=DIN}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PCH_B}
C {opin.sym} -400 -220 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -190 0 0 {name=p8 lab=QB}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {Latch nodes Q and QB ride the bitlines until SAE. Every device on Q has its twin on QB.} -400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {latch pull-up, lifts the high side back out of the common-mode dip
and holds the far bitline at VDD in a write} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -70 0 1 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -10 0 1 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {latch pair, 1 um2 each, so 5.5 mV sigma across the pair.
Wide and short for gm at that area} 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 20 0 0 {name=M4 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 20 0 0 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -10 0 1 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 50 0 1 {name=l15 sig_type=std_logic lab=foot}
C {lab_pin.sym} 520 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l17 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 150 0 1 {name=l18 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {read footer, sets how fast the common mode falls} 70 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 180 0 0 {name=l21 sig_type=std_logic lab=WR}
C {lab_pin.sym} 520 150 0 1 {name=l22 sig_type=std_logic lab=foot}
C {lab_pin.sym} 520 210 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {write footer} 570 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l25 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 -130 0 1 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 -70 0 1 {name=l27 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {access, on until SAE. At 0.5 um, Q lagged a fast bitline by 100 mV at ss} 1070 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 20 0 0 {name=l29 sig_type=std_logic lab=WR}
C {lab_pin.sym} 1020 -10 0 1 {name=l30 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 50 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 20 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {passes a full low in a write} 1070 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l33 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1520 -130 0 1 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 -70 0 1 {name=l35 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1520 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 20 0 0 {name=l37 sig_type=std_logic lab=WR}
C {lab_pin.sym} 1520 -10 0 1 {name=l38 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1520 50 0 1 {name=l39 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 20 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l41 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 1020 170 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {latch precharge, small to keep Q light} 1070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 1520 170 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 330 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 330 0 0 {name=l49 sig_type=std_logic lab=PCH_B}
C {lab_pin.sym} 1270 300 0 1 {name=l50 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1270 360 0 1 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1270 330 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=l53 sig_type=std_logic lab=WR}
C {lab_pin.sym} 20 320 0 1 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 380 0 1 {name=l55 sig_type=std_logic lab=write_q}
C {lab_pin.sym} 20 350 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {write pair, tips the latch toward DIN} 70 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l57 sig_type=std_logic lab=din_b}
C {lab_pin.sym} 20 420 0 1 {name=l58 sig_type=std_logic lab=write_q}
C {lab_pin.sym} 20 480 0 1 {name=l59 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 450 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l61 sig_type=std_logic lab=WR}
C {lab_pin.sym} 520 320 0 1 {name=l62 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 380 0 1 {name=l63 sig_type=std_logic lab=write_qb}
C {lab_pin.sym} 520 350 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l65 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 520 420 0 1 {name=l66 sig_type=std_logic lab=write_qb}
C {lab_pin.sym} 520 480 0 1 {name=l67 sig_type=std_logic lab=foot}
C {lab_pin.sym} 520 450 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l69 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1020 450 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 510 0 1 {name=l71 sig_type=std_logic lab=din_b}
C {lab_pin.sym} 1020 480 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 580 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 580 0 0 {name=l73 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 1020 550 0 1 {name=l74 sig_type=std_logic lab=din_b}
C {lab_pin.sym} 1020 610 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 580 0 1 {name=l76 sig_type=std_logic lab=VSS}
