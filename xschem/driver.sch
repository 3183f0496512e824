v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -90 0 1 {name=p1 lab=BL}
C {iopin.sym} 1500 -90 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -230 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 60 0 0 {name=p4 lab=WR}
C {ipin.sym} -400 330 0 0 {name=p5 lab=DIN}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=PCH_B}
C {opin.sym} 1500 250 0 0 {name=p7 lab=Q}
C {opin.sym} 1500 300 0 0 {name=p8 lab=QB}
C {iopin.sym} -400 -340 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 500 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 1 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 1 {name=M3 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M4 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 1 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 3 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 3 1 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 20 1 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 1 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -260 3 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -20 0 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Latch nodes Q and QB ride the bitlines until SAE.
Every device on Q has its twin on QB.} -400 -460 0 0 0.3 0.3 {}
N -400 -340 980 -340 {lab=VDD}
N -400 500 1000 500 {lab=VSS}
T {M7, M9: access, on until SAE. At 0.5 um,
Q lagged a fast bitline by 100 mV at ss} -340 -200 0 0 0.2 0.2 {}
T {M8, M10: pass a full low in a write} -340 0 0 0 0.2 0.2 {}
N -400 -230 0 -230 {lab=SAE}
N 0 -230 0 -220 {lab=SAE}
N -400 60 0 60 {lab=WR}
N 0 60 0 40 {lab=WR}
N 0 -180 0 -110 {lab=VDD}
C {lab_pin.sym} 0 -110 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 0 0 0 -70 {lab=VSS}
C {lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -30 -180 -30 -90 {lab=BL}
N -30 -90 -30 0 {lab=BL}
N -400 -90 -30 -90 {lab=BL}
N 30 -180 30 -100 {lab=Q}
N 30 -100 30 0 {lab=Q}
N 30 -100 220 -100 {lab=Q}
N 220 -100 480 -100 {lab=Q}
N -400 -260 240 -260 {lab=PCH_B}
N 240 -260 240 -200 {lab=PCH_B}
N 240 -200 280 -200 {lab=PCH_B}
T {M11 to M13: latch precharge,
small to keep Q light} 100 -420 0 0 0.2 0.2 {}
N 320 -340 320 -230 {lab=VDD}
N 320 -200 360 -200 {lab=VDD}
N 360 -200 360 -340 {lab=VDD}
N 320 -170 320 -100 {lab=Q}
T {M14 to M17: write pairs, straight to VSS,
not on the latch's foot, so the latch's own
offset and the cell cannot outpull them} 100 220 0 0 0.2 0.2 {}
N 220 -100 220 -50 {lab=Q}
N 220 10 220 50 {lab=write_q}
N 220 50 220 90 {lab=write_q}
C {lab_pin.sym} 220 50 0 1 {name=l3 sig_type=std_logic lab=write_q}
N 140 -20 180 -20 {lab=WR}
C {lab_pin.sym} 140 -20 0 0 {name=l4 sig_type=std_logic lab=WR}
N 140 120 180 120 {lab=din_b}
C {lab_pin.sym} 140 120 0 0 {name=l5 sig_type=std_logic lab=din_b}
N 220 150 220 180 {lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 220 -20 300 -20 {lab=VSS}
N 220 120 300 120 {lab=VSS}
N 300 -20 300 120 {lab=VSS}
N 300 120 300 500 {lab=VSS}
T {M1, M2: latch pull-ups. They lift the high side
back out of the common-mode dip and hold
the far bitline at VDD in a write} 560 -460 0 0 0.2 0.2 {}
T {M3, M4: latch pair, 1 um2 each, so 5.5 mV sigma
across the pair. Wide and short for gm at that area} 560 80 0 0 0.2 0.2 {}
N 480 -340 480 -190 {lab=VDD}
N 480 -160 400 -160 {lab=VDD}
N 400 -160 400 -340 {lab=VDD}
N 820 -340 820 -190 {lab=VDD}
N 820 -160 900 -160 {lab=VDD}
N 900 -160 900 -340 {lab=VDD}
N 480 40 400 40 {lab=VSS}
N 400 40 400 500 {lab=VSS}
N 820 40 900 40 {lab=VSS}
N 900 40 900 500 {lab=VSS}
N 480 -130 480 -100 {lab=Q}
N 480 -100 480 -80 {lab=Q}
N 480 -80 480 10 {lab=Q}
N 820 -130 820 -100 {lab=QB}
N 820 -100 820 -40 {lab=QB}
N 820 -40 820 10 {lab=QB}
N 520 -160 560 -160 {lab=QB}
N 520 40 560 40 {lab=QB}
N 560 -160 560 -40 {lab=QB}
N 560 -40 560 40 {lab=QB}
N 780 -160 740 -160 {lab=Q}
N 780 40 740 40 {lab=Q}
N 740 -160 740 -80 {lab=Q}
N 740 -80 740 40 {lab=Q}
N 480 -80 740 -80 {lab=Q}
N 820 -40 560 -40 {lab=QB}
C {lab_wire.sym} 620 -80 0 0 {name=l23 sig_type=std_logic lab=Q}
C {lab_wire.sym} 720 -40 0 0 {name=l24 sig_type=std_logic lab=QB}
N 680 -240 740 -240 {lab=Q}
N 740 -240 740 -160 {lab=Q}
N 620 -240 560 -240 {lab=QB}
N 560 -240 560 -160 {lab=QB}
N 650 -280 650 -300 {lab=PCH_B}
C {lab_pin.sym} 650 -300 0 1 {name=l7 sig_type=std_logic lab=PCH_B}
N 650 -240 650 -190 {lab=VDD}
C {lab_pin.sym} 650 -190 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 480 70 480 160 {lab=foot}
N 820 70 820 160 {lab=foot}
N 480 160 820 160 {lab=foot}
C {lab_wire.sym} 650 160 0 0 {name=l9 sig_type=std_logic lab=foot}
N 480 160 480 230 {lab=foot}
N 820 160 820 230 {lab=foot}
T {read footer, sets how fast
the common mode falls} 590 330 0 0 0.2 0.2 {}
T {write footer} 930 280 0 0 0.2 0.2 {}
N 440 260 440 330 {lab=SAE}
C {lab_pin.sym} 440 330 0 0 {name=l10 sig_type=std_logic lab=SAE}
N 740 260 780 260 {lab=WR}
C {lab_pin.sym} 740 260 0 0 {name=l11 sig_type=std_logic lab=WR}
N 480 290 480 500 {lab=VSS}
N 820 290 820 500 {lab=VSS}
N 480 260 580 260 {lab=VSS}
N 580 260 580 500 {lab=VSS}
N 820 260 900 260 {lab=VSS}
N 980 -340 980 -230 {lab=VDD}
N 980 -200 940 -200 {lab=VDD}
N 940 -200 940 -340 {lab=VDD}
N 980 -170 980 -100 {lab=QB}
N 1020 -200 1060 -200 {lab=PCH_B}
C {lab_pin.sym} 1060 -200 0 1 {name=l12 sig_type=std_logic lab=PCH_B}
N 820 -100 1080 -100 {lab=QB}
N 1080 -100 1270 -100 {lab=QB}
N 1080 -100 1080 -50 {lab=QB}
N 1080 10 1080 50 {lab=write_qb}
N 1080 50 1080 90 {lab=write_qb}
C {lab_pin.sym} 1080 50 0 0 {name=l13 sig_type=std_logic lab=write_qb}
N 1120 -20 1160 -20 {lab=WR}
C {lab_pin.sym} 1160 -20 0 1 {name=l14 sig_type=std_logic lab=WR}
N 1120 120 1160 120 {lab=DIN}
C {lab_pin.sym} 1160 120 0 1 {name=l15 sig_type=std_logic lab=DIN}
N 1080 150 1080 180 {lab=VSS}
C {lab_pin.sym} 1080 180 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 1080 -20 1000 -20 {lab=VSS}
N 1080 120 1000 120 {lab=VSS}
N 1000 -20 1000 120 {lab=VSS}
N 1000 120 1000 500 {lab=VSS}
N 1300 -220 1300 -230 {lab=SAE}
C {lab_pin.sym} 1300 -230 0 1 {name=l17 sig_type=std_logic lab=SAE}
N 1300 40 1300 60 {lab=WR}
C {lab_pin.sym} 1300 60 0 1 {name=l18 sig_type=std_logic lab=WR}
N 1300 -180 1300 -110 {lab=VDD}
C {lab_pin.sym} 1300 -110 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1300 0 1300 -70 {lab=VSS}
C {lab_pin.sym} 1300 -70 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1270 -180 1270 -100 {lab=QB}
N 1270 -100 1270 0 {lab=QB}
N 1330 -180 1330 -90 {lab=BLB}
N 1330 -90 1330 0 {lab=BLB}
N 1330 -90 1500 -90 {lab=BLB}
N -400 330 -60 330 {lab=DIN}
N -60 260 -60 400 {lab=DIN}
N -60 260 -20 260 {lab=DIN}
N -60 400 -20 400 {lab=DIN}
T {data inverter, near minimum:
din_b drives only M15} -340 420 0 0 0.2 0.2 {}
N 20 200 20 230 {lab=VDD}
N 20 260 80 260 {lab=VDD}
N 80 260 80 200 {lab=VDD}
N 20 200 80 200 {lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 20 290 20 330 {lab=din_b}
N 20 330 20 370 {lab=din_b}
N 20 330 100 330 {lab=din_b}
C {lab_pin.sym} 100 330 0 1 {name=l22 sig_type=std_logic lab=din_b}
N 20 430 20 500 {lab=VSS}
N 20 400 80 400 {lab=VSS}
N 80 400 80 500 {lab=VSS}
