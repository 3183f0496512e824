.subckt fine_delay START TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS

* reset enable for groups 3 and 4
* Groups 1 and 2 are reset by START itself, as in the delay line.
Xenbuf START en VDD VSS line_enbuf
Xcen en VSS cparasitic c=5f

* group 1, 1 unit
Xg1_0 START g1 VDD VDD VSS fine_unit_rise
Xmux1 g1 START TRIM0 m1 VDD VSS fine_mux
Xcm1 m1 VSS cparasitic c=1f

* group 2, 2 units
Xg2_0 m1 g2_0 START VDD VSS fine_unit_fall
Xg2_1 g2_0 g2 START VDD VSS fine_unit_fall
Xmux2 g2 m1 TRIM1 m2 VDD VSS fine_mux
Xcm2 m2 VSS cparasitic c=1f

* group 3, 4 units
Xg3_0 m2 g3_0 en VDD VSS fine_unit_rise
Xg3_1 g3_0 g3_1 en VDD VSS fine_unit_rise
Xg3_2 g3_1 g3_2 en VDD VSS fine_unit_rise
Xg3_3 g3_2 g3 en VDD VSS fine_unit_rise
Xmux3 g3 m2 TRIM2 m3 VDD VSS fine_mux
Xcm3 m3 VSS cparasitic c=1f

* group 4, 8 units
Xg4_0 m3 g4_0 en VDD VSS fine_unit_fall
Xg4_1 g4_0 g4_1 en VDD VSS fine_unit_fall
Xg4_2 g4_1 g4_2 en VDD VSS fine_unit_fall
Xg4_3 g4_2 g4_3 en VDD VSS fine_unit_fall
Xg4_4 g4_3 g4_4 en VDD VSS fine_unit_fall
Xg4_5 g4_4 g4_5 en VDD VSS fine_unit_fall
Xg4_6 g4_5 g4_6 en VDD VSS fine_unit_fall
Xg4_7 g4_6 g4 en VDD VSS fine_unit_fall
Xmux4 g4 m3 TRIM3 OUT VDD VSS fine_mux

.ends
