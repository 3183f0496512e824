* Two column slices side by side, as abutted in layout/column.tcl
.subckt column_pair WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B SAE WR
+ DIN0 SA_Q0 SA_QB0 DIN1 SA_Q1 SA_QB1 VDD VSS
x0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B SAE WR DIN0 SA_Q0 SA_QB0 VDD VSS column
x1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B SAE WR DIN1 SA_Q1 SA_QB1 VDD VSS column
.ends column_pair
