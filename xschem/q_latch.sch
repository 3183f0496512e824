v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output latch of one column, set and reset only while SAEB is low} -240 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 1 {name=l2 sig_type=std_logic lab=SAEB}
T {both off in standby, stacked and L 0.18u} 40 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -60 0 1 {name=l4 sig_type=std_logic lab=SA_QB}
T {set once SA_QB falls after SAE} 40 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 1 {name=l6 sig_type=std_logic lab=SAEB}
T {holds s low} 40 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l8 sig_type=std_logic lab=SA_QB}
T {same as M3} 200 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 20 -30 20 0 {lab=s}
N 20 0 20 30 {lab=s}
N 20 0 180 0 {lab=s}
N 180 0 180 30 {lab=s}
N 180 0 300 0 {lab=s}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M5 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -120 0 1 {name=l14 sig_type=std_logic lab=SAEB}
T {same as M1} 640 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M6 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -60 0 1 {name=l16 sig_type=std_logic lab=SA_Q}
T {reset once SA_Q falls after SAE} 640 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l18 sig_type=std_logic lab=SAEB}
T {same as M3} 640 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 60 0 1 {name=l20 sig_type=std_logic lab=SA_Q}
T {same as M3} 800 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -150 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 90 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 90 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 620 -30 620 0 {lab=r}
N 620 0 620 30 {lab=r}
N 620 0 780 0 {lab=r}
N 780 0 780 30 {lab=r}
N 780 0 900 0 {lab=r}
C {lab_pin.sym} 900 0 0 0 {name=l24 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M9 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -120 0 1 {name=l26 sig_type=std_logic lab=r}
T {only holds a level, L 0.18u} 1240 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M10 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -60 0 1 {name=l28 sig_type=std_logic lab=qn}
T {same as M9} 1240 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 60 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 60 0 1 {name=l30 sig_type=std_logic lab=r}
T {flips the latch on reset} 1240 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 60 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 60 0 1 {name=l32 sig_type=std_logic lab=qn}
T {keeper, minimum} 1400 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -150 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 90 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 90 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1220 -30 1220 0 {lab=qi}
N 1220 0 1220 30 {lab=qi}
N 1220 0 1380 0 {lab=qi}
N 1380 0 1380 30 {lab=qi}
N 1380 0 1500 0 {lab=qi}
C {lab_pin.sym} 1500 0 0 0 {name=l36 sig_type=std_logic lab=qi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=M13 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -120 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -120 0 1 {name=l38 sig_type=std_logic lab=s}
T {same as M9} 1840 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=M14 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -60 0 1 {name=l40 sig_type=std_logic lab=qi}
T {same as M9} 1840 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 60 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 60 0 1 {name=l42 sig_type=std_logic lab=s}
T {flips the latch on set} 1840 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 60 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 60 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 60 0 1 {name=l44 sig_type=std_logic lab=qi}
T {keeper, minimum} 2000 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -150 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 90 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 90 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1820 -30 1820 0 {lab=qn}
N 1820 0 1820 30 {lab=qn}
N 1820 0 1980 0 {lab=qn}
N 1980 0 1980 30 {lab=qn}
N 1980 0 2100 0 {lab=qn}
C {lab_pin.sym} 2100 0 0 0 {name=l48 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 240 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 240 0 1 {name=l50 sig_type=std_logic lab=SAEB}
T {both off in standby, so stacked} 2140 232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 300 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 300 0 1 {name=l52 sig_type=std_logic lab=SA_Q}
T {raises qn as soon as SA_Q falls} 2140 292 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 210 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 2120 330 2120 360 {lab=qn}
C {lab_pin.sym} 2120 360 0 0 {name=l54 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=M21 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 480 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 480 0 1 {name=l68 sig_type=std_logic lab=SA_QB}
C {lab_pin.sym} 2120 450 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 510 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {dummy, most of M20's gate load on SA_QB: the driver's latch flipped
at -9 mV without it and balances at 0.5u. S and D on VDD, no leakage
path. 0.42u leaves about -1.5 mV, so that with no split every column
resolves to 1 and code 0 fails in both polarities} 2140 472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=M17 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -60 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -60 0 1 {name=l56 sig_type=std_logic lab=qn}
T {one gate and 5 fF of Q wire, L 0.2u for a quarter of the leakage} 2440 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 60 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 60 0 1 {name=l58 sig_type=std_logic lab=qn}
T {same load as M17} 2440 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -90 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 90 0 0 {name=l60 sig_type=std_logic lab=VSS}
N 2420 -30 2420 0 {lab=Q}
N 2420 0 2420 30 {lab=Q}
N 2420 0 2700 0 {lab=Q}
C {ipin.sym} -240 200 0 0 {name=p61 lab=SA_Q}
C {ipin.sym} -240 240 0 0 {name=p62 lab=SA_QB}
C {ipin.sym} -240 280 0 0 {name=p63 lab=SAEB}
C {iopin.sym} -240 320 0 0 {name=p64 lab=VDD}
C {iopin.sym} -240 360 0 0 {name=p65 lab=VSS}
C {opin.sym} 2700 0 0 0 {name=p66 lab=Q}
