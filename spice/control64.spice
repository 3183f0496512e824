* daecol64 control block: the 16-row block without START and without the read wordline's hold delay

* The replica's trip starts the sense timing in this mode, so the clock-started START and the hold delay that
* kept the 16-row wordline behind code 0's sense enable are gone. The wordline enable and the sense enable's
* busy term differ as their comments say, and the rest is the 16-row block as it stands.
.subckt control64 CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ LINE SA_Q0 SA_Q1 SA_Q2 SA_Q3 SA_Q4 SA_Q5 SA_Q6 SA_Q7 SA_Q8 SA_Q9 SA_Q10 SA_Q11 SA_Q12 SA_Q13 SA_Q14 SA_Q15
+ SA_QB0 SA_QB1 SA_QB2 SA_QB3 SA_QB4 SA_QB5 SA_QB6 SA_QB7 SA_QB8 SA_QB9 SA_QB10 SA_QB11 SA_QB12 SA_QB13 SA_QB14 SA_QB15
+ RTRIP RBUSY A_L0 A_L1 A_L2 A_L3 WLEN PCH_B WR SAE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* clock buffer
xclkn clkn CLK VDD VSS sg13g2_inv_2
xclkb clkb clkn VDD VSS sg13g2_inv_1

* Input latches are open only while CLK is low and the last access has ended: clock gate, RBUSY and the
* wordline enable all low, so WR is low too. An input that changes right after the hold time then never reaches a
* wordline, the driver or the address of a read that outlives the clock's high phase. The latches wait neither
* for the precharge's delayed wordline enable nor for SAE to fall, which comes about 0.5 ns after RBUSY at ss:
* with WLEN and WR low no wordline can rise and no driver writes whatever the latches pass, and at ss hot, code
* 15, either wait left the latched address only about 0.1 ns ahead of the next edge.
* The latches close two gates after CLK, which is the hold time's margin. There are no hold delays ahead of
* them: each cost about 0.16 ns of setup at ss cold, and the hold time at ff stays in its budget without
* them. CEN, WE and A pass through wider latches (en_latch), since these must have flipped before they
* close: CEN and WE run on into the clock gate and A into the predecode.
xidle_fast idle_fast WLEN VDD VSS sg13g2_inv_1
xbusy_fast busy_fast idle_access idle_fast VDD VSS sg13g2_nand2_1
xopen open CLK busy_fast VDD VSS sg13g2_nor2_2
xopenb openb open VDD VSS sg13g2_inv_1
xlatch_cen CEN open openb VDD VSS cen_l en_latch
xlatch_we WE open openb VDD VSS we_l en_latch
xlatch_a0 A0 open openb VDD VSS A_L0 en_latch
xlatch_a1 A1 open openb VDD VSS A_L1 en_latch
xlatch_a2 A2 open openb VDD VSS A_L2 en_latch
xlatch_a3 A3 open openb VDD VSS A_L3 en_latch
xlatch_d0 D0 open openb VDD VSS DIN0 in_latch
xlatch_d1 D1 open openb VDD VSS DIN1 in_latch
xlatch_d2 D2 open openb VDD VSS DIN2 in_latch
xlatch_d3 D3 open openb VDD VSS DIN3 in_latch
xlatch_d4 D4 open openb VDD VSS DIN4 in_latch
xlatch_d5 D5 open openb VDD VSS DIN5 in_latch
xlatch_d6 D6 open openb VDD VSS DIN6 in_latch
xlatch_d7 D7 open openb VDD VSS DIN7 in_latch
xlatch_d8 D8 open openb VDD VSS DIN8 in_latch
xlatch_d9 D9 open openb VDD VSS DIN9 in_latch
xlatch_d10 D10 open openb VDD VSS DIN10 in_latch
xlatch_d11 D11 open openb VDD VSS DIN11 in_latch
xlatch_d12 D12 open openb VDD VSS DIN12 in_latch
xlatch_d13 D13 open openb VDD VSS DIN13 in_latch
xlatch_d14 D14 open openb VDD VSS DIN14 in_latch
xlatch_d15 D15 open openb VDD VSS DIN15 in_latch

* clock gate
xreq req cen_l VDD VSS sg13g2_inv_1
xgon gon clkb req VDD VSS sg13g2_nand2_1
xgo go gon VDD VSS sg13g2_inv_1

* Read busy: set at the clock edge of a read, cleared once the output latches have captured. The flop takes
* CEN and WE from the pins, not from the latches, because a latch and its load cost about 0.2 ns at ss cold
* and the flop wants its D 0.15 to 0.2 ns ahead of clkb. The flop samples only at clkb, so it needs no latch.
xrd rd CEN WE VDD VSS sg13g2_nor2_1
xbusy RBUSY rbusyn clkb rd capturedn VDD VSS sg13g2_dfrbp_1
* The capture delay is two buffers, 35 ps shorter than the kit's delay gate at ss, so that a code-15 read
* at ss, 85 C opens the input latches in time for the next edge. SAE still stays high about 0.8 ns there.
xcapture0 captured0 saen VDD VSS sg13g2_buf_1
xcapture1 capturedn captured0 VDD VSS sg13g2_buf_1

* Sense enable. Its RBUSY comes two gates late, so that at the end of a read the wordline enable's own
* RBUSY term has fallen before SAEN rises again, which would otherwise pulse WLEN. It also waits for the
* replica's trip: the line resets only once the precharge has brought the replica line back, which at ss can be
* after the next read has set RBUSY, and a stale LINE would then fire SAE before the wordline.
xrbusy_late rbusy_late RBUSY RTRIP VDD VSS sg13g2_and2_1
xsae LINE rbusy_late saen SAE saeb VDD VSS sae_gate

* Wordline enable. A write follows the clock gate, a read holds its wordline from RBUSY until its own sense
* enable. The read's wordline has no hold delay here: the replica's trip starts the line, so SAE cannot come
* ahead of the wordline. Both wait for the precharge to be off, taken from the rail driver's input rather than
* from PCH_B: the 64-row wordline is still six gates and two rails away, about 1 ns at ss, so it cannot rise
* before PCH_B, and the 17 slices' PCH_B rail no longer delays it. SAEN ends the read's wordline through one NAND
* and the rail driver, while SAE comes three gates after SAEN, so the wordline falls right after SAE.
xwa wa go we_l VDD VSS sg13g2_nand2_1
xwany wany wa rbusyn pch_pre VDD VSS sg13g2_a21oi_1
xwlenb wlenb saen wany VDD VSS sg13g2_nand2_2
xwlen wlenb VDD VSS WLEN rail_driver

* Precharge interlock. The delayed WLEN covers the decoder's delay, so the precharge starts only after the
* wordline is down. The OR is split in two levels because a NOR4's stacked pull-up took 0.9 ns at ss cold.
xwlend wlen_d WLEN VDD VSS sg13g2_dlygate4sd2_1
xidle_access idle_access go RBUSY VDD VSS sg13g2_nor2_1
xidle_read idle_read SAE wlen_d VDD VSS sg13g2_nor2_1
xbusy_any busy_any idle_access idle_read VDD VSS sg13g2_nand2_1
xpch_pre pch_pre busy_any VDD VSS sg13g2_inv_2
xpch pch_pre VDD VSS PCH_B rail_driver

* write enable
xpchn pchn PCH_B VDD VSS sg13g2_inv_1
xwr0 wr0 wa pchn VDD VSS sg13g2_nor2_1
xwr_pre wr_pre wr0 VDD VSS sg13g2_inv_2
xwr wr_pre VDD VSS WR rail_driver

* output latches
xq0 SA_Q0 SA_QB0 saeb VDD VSS Q0 q_latch
xq1 SA_Q1 SA_QB1 saeb VDD VSS Q1 q_latch
xq2 SA_Q2 SA_QB2 saeb VDD VSS Q2 q_latch
xq3 SA_Q3 SA_QB3 saeb VDD VSS Q3 q_latch
xq4 SA_Q4 SA_QB4 saeb VDD VSS Q4 q_latch
xq5 SA_Q5 SA_QB5 saeb VDD VSS Q5 q_latch
xq6 SA_Q6 SA_QB6 saeb VDD VSS Q6 q_latch
xq7 SA_Q7 SA_QB7 saeb VDD VSS Q7 q_latch
xq8 SA_Q8 SA_QB8 saeb VDD VSS Q8 q_latch
xq9 SA_Q9 SA_QB9 saeb VDD VSS Q9 q_latch
xq10 SA_Q10 SA_QB10 saeb VDD VSS Q10 q_latch
xq11 SA_Q11 SA_QB11 saeb VDD VSS Q11 q_latch
xq12 SA_Q12 SA_QB12 saeb VDD VSS Q12 q_latch
xq13 SA_Q13 SA_QB13 saeb VDD VSS Q13 q_latch
xq14 SA_Q14 SA_QB14 saeb VDD VSS Q14 q_latch
xq15 SA_Q15 SA_QB15 saeb VDD VSS Q15 q_latch
.ends control64
