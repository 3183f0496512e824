* Typed out by spice/typeout.py; edit that, not this file.

.subckt daecol CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 TRIM3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

xctl CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ line sa_q0 sa_q1 sa_q2 sa_q3 sa_q4 sa_q5 sa_q6 sa_q7 sa_q8 sa_q9 sa_q10 sa_q11 sa_q12 sa_q13 sa_q14 sa_q15
+ sa_qb0 sa_qb1 sa_qb2 sa_qb3 sa_qb4 sa_qb5 sa_qb6 sa_qb7 sa_qb8 sa_qb9 sa_qb10 sa_qb11 sa_qb12 sa_qb13 sa_qb14 sa_qb15
+ start rbusy a_l0 a_l1 a_l2 a_l3 wlen pch_b wr sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS control

xline start TRIM0 TRIM1 TRIM2 TRIM3 line VDD VSS delay_line

xdec a_l0 a_l1 a_l2 a_l3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS decoder

xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din0 sa_q0 sa_qb0 VDD VSS column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din1 sa_q1 sa_qb1 VDD VSS column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din2 sa_q2 sa_qb2 VDD VSS column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din3 sa_q3 sa_qb3 VDD VSS column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din4 sa_q4 sa_qb4 VDD VSS column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din5 sa_q5 sa_qb5 VDD VSS column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din6 sa_q6 sa_qb6 VDD VSS column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din7 sa_q7 sa_qb7 VDD VSS column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din8 sa_q8 sa_qb8 VDD VSS column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din9 sa_q9 sa_qb9 VDD VSS column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din10 sa_q10 sa_qb10 VDD VSS column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din11 sa_q11 sa_qb11 VDD VSS column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din12 sa_q12 sa_qb12 VDD VSS column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din13 sa_q13 sa_qb13 VDD VSS column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din14 sa_q14 sa_qb14 VDD VSS column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din15 sa_q15 sa_qb15 VDD VSS column

* Wire loads outside the array. The drawn slices carry the wordlines and the column-wide controls
* across the array, so only the runs from the decoder and the control block to its edge stay here:
* about 5 um of Metal3 for a wordline, 10 um for PCH_B, SAE and WR, at 0.2 fF/um.
xcwl0 wl0 VSS cparasitic c=1f
xcwl1 wl1 VSS cparasitic c=1f
xcwl2 wl2 VSS cparasitic c=1f
xcwl3 wl3 VSS cparasitic c=1f
xcwl4 wl4 VSS cparasitic c=1f
xcwl5 wl5 VSS cparasitic c=1f
xcwl6 wl6 VSS cparasitic c=1f
xcwl7 wl7 VSS cparasitic c=1f
xcwl8 wl8 VSS cparasitic c=1f
xcwl9 wl9 VSS cparasitic c=1f
xcwl10 wl10 VSS cparasitic c=1f
xcwl11 wl11 VSS cparasitic c=1f
xcwl12 wl12 VSS cparasitic c=1f
xcwl13 wl13 VSS cparasitic c=1f
xcwl14 wl14 VSS cparasitic c=1f
xcwl15 wl15 VSS cparasitic c=1f
xcpch_b pch_b VSS cparasitic c=2f
xcsae sae VSS cparasitic c=2f
xcwr wr VSS cparasitic c=2f
xcdin0 din0 VSS cparasitic c=1f
xcdin1 din1 VSS cparasitic c=1f
xcdin2 din2 VSS cparasitic c=1f
xcdin3 din3 VSS cparasitic c=1f
xcdin4 din4 VSS cparasitic c=1f
xcdin5 din5 VSS cparasitic c=1f
xcdin6 din6 VSS cparasitic c=1f
xcdin7 din7 VSS cparasitic c=1f
xcdin8 din8 VSS cparasitic c=1f
xcdin9 din9 VSS cparasitic c=1f
xcdin10 din10 VSS cparasitic c=1f
xcdin11 din11 VSS cparasitic c=1f
xcdin12 din12 VSS cparasitic c=1f
xcdin13 din13 VSS cparasitic c=1f
xcdin14 din14 VSS cparasitic c=1f
xcdin15 din15 VSS cparasitic c=1f
xcline line VSS cparasitic c=2f
xcstart start VSS cparasitic c=2f
.ends daecol
