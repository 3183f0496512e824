* Typed out by spice/typeout.py; edit that, not this file.

* Output latch of one column. Set and reset are gated by the active-low sense enable, so a write, which pulls
* one of SA_Q/SA_QB low through the driver, leaves Q alone.
.subckt out_latch SA_Q SA_QB SAEB Q VDD VSS
xset s SA_QB SAEB VDD VSS sg13g2_nor2_1
xreset r SA_Q SAEB VDD VSS sg13g2_nor2_1
xhold qi r qn VDD VSS sg13g2_nor2_1
xholdn qn s qi VDD VSS sg13g2_nor2_1
xout Q qn VDD VSS sg13g2_inv_1
.ends out_latch

.subckt control CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ LINE SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15
+ SA_QB0 SA_QB1 SA_QB2 SA_QB3 SA_QB4 SA_QB5 SA_QB6 SA_QB7 SA_QB8 SA_QB9 SA_QB10 SA_QB11 SA_QB12 SA_QB13 SA_QB14 SA_QB15
+ START RBUSY A_L0 A_L1 A_L2 A_L3 WLEN PCH_B WR SAE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* clock buffer
xclkn clkn CLK VDD VSS sg13g2_inv_2
xclkb clkb clkn VDD VSS sg13g2_inv_4

* Input latches are open only while CLK is low and the last access has ended: clock gate, RBUSY, SAE and the
* wordline enable all low, so WR is low too. An input that changes right after the hold time then never reaches a
* wordline, the driver or the address of a read that outlives the clock's high phase. The latches do not wait
* for the precharge's delayed wordline enable: with WLEN low no wordline can rise whatever the address, and at
* ss hot, code 15, that delay left the latched inputs only about 0.1 ns ahead of the next edge.
* The delay gates ahead of the latches give the hold time its margin, because the latches close three gates
* after CLK.
xidle_fast idle_fast SAE WLEN VDD VSS sg13g2_nor2_1
xbusy_fast busy_fast idle_access idle_fast VDD VSS sg13g2_nand2_1
xopen open CLK busy_fast VDD VSS sg13g2_nor2_2
xhold_cen cen_h CEN VDD VSS sg13g2_dlygate4sd1_1
xlatch_cen cen_l cen_h open VDD VSS sg13g2_dlhq_1
xhold_we we_h WE VDD VSS sg13g2_dlygate4sd1_1
xlatch_we we_l we_h open VDD VSS sg13g2_dlhq_1
xhold_a0 a0_h A0 VDD VSS sg13g2_dlygate4sd1_1
xlatch_a0 A_L0 a0_h open VDD VSS sg13g2_dlhq_1
xhold_a1 a1_h A1 VDD VSS sg13g2_dlygate4sd1_1
xlatch_a1 A_L1 a1_h open VDD VSS sg13g2_dlhq_1
xhold_a2 a2_h A2 VDD VSS sg13g2_dlygate4sd1_1
xlatch_a2 A_L2 a2_h open VDD VSS sg13g2_dlhq_1
xhold_a3 a3_h A3 VDD VSS sg13g2_dlygate4sd1_1
xlatch_a3 A_L3 a3_h open VDD VSS sg13g2_dlhq_1
xhold_d0 d0_h D0 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d0 DIN0 d0_h open VDD VSS sg13g2_dlhq_1
xhold_d1 d1_h D1 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d1 DIN1 d1_h open VDD VSS sg13g2_dlhq_1
xhold_d2 d2_h D2 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d2 DIN2 d2_h open VDD VSS sg13g2_dlhq_1
xhold_d3 d3_h D3 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d3 DIN3 d3_h open VDD VSS sg13g2_dlhq_1
xhold_d4 d4_h D4 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d4 DIN4 d4_h open VDD VSS sg13g2_dlhq_1
xhold_d5 d5_h D5 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d5 DIN5 d5_h open VDD VSS sg13g2_dlhq_1
xhold_d6 d6_h D6 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d6 DIN6 d6_h open VDD VSS sg13g2_dlhq_1
xhold_d7 d7_h D7 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d7 DIN7 d7_h open VDD VSS sg13g2_dlhq_1
xhold_d8 d8_h D8 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d8 DIN8 d8_h open VDD VSS sg13g2_dlhq_1
xhold_d9 d9_h D9 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d9 DIN9 d9_h open VDD VSS sg13g2_dlhq_1
xhold_d10 d10_h D10 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d10 DIN10 d10_h open VDD VSS sg13g2_dlhq_1
xhold_d11 d11_h D11 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d11 DIN11 d11_h open VDD VSS sg13g2_dlhq_1
xhold_d12 d12_h D12 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d12 DIN12 d12_h open VDD VSS sg13g2_dlhq_1
xhold_d13 d13_h D13 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d13 DIN13 d13_h open VDD VSS sg13g2_dlhq_1
xhold_d14 d14_h D14 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d14 DIN14 d14_h open VDD VSS sg13g2_dlhq_1
xhold_d15 d15_h D15 VDD VSS sg13g2_dlygate4sd1_1
xlatch_d15 DIN15 d15_h open VDD VSS sg13g2_dlhq_1

* clock gate
xreq req cen_l VDD VSS sg13g2_inv_1
xgon gon clkb req VDD VSS sg13g2_nand2_2
xgo go gon VDD VSS sg13g2_inv_4

* read busy: set at the clock edge of a read, cleared once the output latches have captured
xrd rd cen_l we_l VDD VSS sg13g2_nor2_1
xbusy RBUSY rbusyn clkb rd capturedn VDD VSS sg13g2_dfrbp_1
xcapture capturedn saen VDD VSS sg13g2_dlygate4sd1_1

* START leads the clock gate and is held by RBUSY until the read ends
xstart START clkn rbusyn VDD VSS sg13g2_nand2_2

* sense enable
xsaen saen LINE RBUSY VDD VSS sg13g2_nand2_2
xsae SAE saen VDD VSS sg13g2_inv_8
xsaeb saeb SAE VDD VSS sg13g2_inv_4

* Wordline enable. A write follows the clock gate, a read holds its wordline from RBUSY until its own sense
* enable. Both wait for the precharge to be off. A read's wordline waits a further delay gate, so that the
* sense enable of code 0 comes before the wordline opens the cell at every corner. RBUSY itself ends the
* wordline, so the read cannot restart when RBUSY clears ahead of its delayed copy.
xwa wa go we_l VDD VSS sg13g2_nand2_1
xrbusy_d rbusy_d RBUSY VDD VSS sg13g2_dlygate4sd1_1
xwr_read wr_read RBUSY rbusy_d saen VDD VSS sg13g2_nand3_1
xwany wany wa wr_read VDD VSS sg13g2_nand2_1
xwlenb wlenb wany PCH_B VDD VSS sg13g2_nand2_1
xwlen WLEN wlenb VDD VSS sg13g2_inv_4

* Precharge interlock. The delayed WLEN covers the decoder's delay, so the precharge starts only after the
* wordline is down. The OR is split in two levels because a NOR4's stacked pull-up took 0.9 ns at ss cold.
xwlend wlen_d WLEN VDD VSS sg13g2_dlygate4sd2_1
xidle_access idle_access go RBUSY VDD VSS sg13g2_nor2_1
xidle_read idle_read SAE wlen_d VDD VSS sg13g2_nor2_1
xbusy_any busy_any idle_access idle_read VDD VSS sg13g2_nand2_1
xpch PCH_B busy_any VDD VSS sg13g2_buf_8

* write enable
xpchn pchn PCH_B VDD VSS sg13g2_inv_1
xwr0 wr0 wa pchn VDD VSS sg13g2_nor2_1
xwr WR wr0 VDD VSS sg13g2_buf_8

* output latches
xq0 SA_Q0 SA_QB0 saeb Q0 VDD VSS out_latch
xq1 SA_Q1 SA_QB1 saeb Q1 VDD VSS out_latch
xq2 SA_Q2 SA_QB2 saeb Q2 VDD VSS out_latch
xq3 SA_Q3 SA_QB3 saeb Q3 VDD VSS out_latch
xq4 SA_Q4 SA_QB4 saeb Q4 VDD VSS out_latch
xq5 SA_Q5 SA_QB5 saeb Q5 VDD VSS out_latch
xq6 SA_Q6 SA_QB6 saeb Q6 VDD VSS out_latch
xq7 SA_Q7 SA_QB7 saeb Q7 VDD VSS out_latch
xq8 SA_Q8 SA_QB8 saeb Q8 VDD VSS out_latch
xq9 SA_Q9 SA_QB9 saeb Q9 VDD VSS out_latch
xq10 SA_Q10 SA_QB10 saeb Q10 VDD VSS out_latch
xq11 SA_Q11 SA_QB11 saeb Q11 VDD VSS out_latch
xq12 SA_Q12 SA_QB12 saeb Q12 VDD VSS out_latch
xq13 SA_Q13 SA_QB13 saeb Q13 VDD VSS out_latch
xq14 SA_Q14 SA_QB14 saeb Q14 VDD VSS out_latch
xq15 SA_Q15 SA_QB15 saeb Q15 VDD VSS out_latch
.ends control
