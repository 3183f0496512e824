* daecol64 address latches A4 and A5, beside the 16-row control block

* The latches are open while the clock is low and neither a read (RBUSY) nor a wordline (WLEN) is on. The
* control block's own latches also wait for its clock gate, which can only be on while CLK is high or WLEN is
* still up, so both sets open and close together within a gate or two. They sit beside the control block, not
* in a wrapper around it, because a subcircuit of more than 100 ports loses its supply in ngspice (Design
* failures, "Control block dead inside the macro").
.subckt high_address CLK RBUSY WLEN A4 A5 A_L4 A_L5 VDD VSS
xidle idle RBUSY WLEN VDD VSS sg13g2_nor2_1
xbusy busy idle VDD VSS sg13g2_inv_1
xopen open CLK busy VDD VSS sg13g2_nor2_2
xopenb openb open VDD VSS sg13g2_inv_1
xlatch_a4 A4 open openb VDD VSS A_L4 en_latch
xlatch_a5 A5 open openb VDD VSS A_L5 en_latch
.ends high_address
