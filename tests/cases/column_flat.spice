* A flat column of two cells and a driver node, named as an extraction names them
.subckt column WL0 WL1 PCH_B SAE WR DIN SA_Q SA_QB VDD VSS
R0 bl xb0_q 1g
R1 blb xb0_qb 1g
R2 bl xb1_q 1g
R3 blb xb1_qb 1g
R4 bl xdrv_foot 1g
C0 bl VSS 3f
C1 blb VSS 3f
C2 xb0_q VSS 1f
C3 xb0_qb VSS 1f
C4 xb1_q VSS 1f
C5 xb1_qb VSS 1f
C6 xdrv_foot VSS 1f
.ends
