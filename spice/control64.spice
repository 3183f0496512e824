* daecol64 control: the 16-row control block with two more address latches

* A4 and A5 pass through latches of their own, open while the clock is low and neither a read (RBUSY) nor a
* wordline (WLEN) is on. The control block's own latches also wait for its clock gate, which can only be on
* while CLK is high or WLEN is still up, so both sets of latches open and close together within a gate or two.
.subckt control64 CLK CEN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ LINE SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15
+ SA_QB0 SA_QB1 SA_QB2 SA_QB3 SA_QB4 SA_QB5 SA_QB6 SA_QB7 SA_QB8 SA_QB9 SA_QB10 SA_QB11 SA_QB12 SA_QB13 SA_QB14 SA_QB15
+ RBUSY A_L0 A_L1 A_L2 A_L3 A_L4 A_L5 WLEN PCH_B WR SAE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* The line starts from the replica's trip, so the block's own START drives nothing here.
xctl CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ LINE SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15
+ SA_QB0 SA_QB1 SA_QB2 SA_QB3 SA_QB4 SA_QB5 SA_QB6 SA_QB7 SA_QB8 SA_QB9 SA_QB10 SA_QB11 SA_QB12 SA_QB13 SA_QB14 SA_QB15
+ start_unused RBUSY A_L0 A_L1 A_L2 A_L3 WLEN PCH_B WR SAE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS control

* high address latches
xidle idle RBUSY WLEN VDD VSS sg13g2_nor2_1
xbusy busy idle VDD VSS sg13g2_inv_1
xopen open CLK busy VDD VSS sg13g2_nor2_2
xopenb openb open VDD VSS sg13g2_inv_1
xlatch_a4 A4 open openb VDD VSS A_L4 en_latch
xlatch_a5 A5 open openb VDD VSS A_L5 en_latch
.ends control64
