* The same column with its instances kept, as the schematic has it
.subckt cell BL BLB VSS
R0 BL q 1g
R1 BLB qb 1g
C0 q VSS 1f
C1 qb VSS 1f
.ends
.subckt column WL0 WL1 PCH_B SAE WR DIN SA_Q SA_QB VDD VSS
xb0 bl blb VSS cell
xb1 bl blb VSS cell
R4 bl foot 1g
C0 bl VSS 3f
C1 blb VSS 3f
C2 foot VSS 1f
.ends
