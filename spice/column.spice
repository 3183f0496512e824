* Typed out by spice/typeout.py; edit that, not this file.
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B SAE WR DIN SA_Q SA_QB VDD VSS

* precharge at the top
xpre bl blb PCH_B VDD precharge

* bit cells
xb0 bl blb WL0 VDD VSS bitcell
xb1 bl blb WL1 VDD VSS bitcell
xb2 bl blb WL2 VDD VSS bitcell
xb3 bl blb WL3 VDD VSS bitcell
xb4 bl blb WL4 VDD VSS bitcell
xb5 bl blb WL5 VDD VSS bitcell
xb6 bl blb WL6 VDD VSS bitcell
xb7 bl blb WL7 VDD VSS bitcell
xb8 bl blb WL8 VDD VSS bitcell
xb9 bl blb WL9 VDD VSS bitcell
xb10 bl blb WL10 VDD VSS bitcell
xb11 bl blb WL11 VDD VSS bitcell
xb12 bl blb WL12 VDD VSS bitcell
xb13 bl blb WL13 VDD VSS bitcell
xb14 bl blb WL14 VDD VSS bitcell
xb15 bl blb WL15 VDD VSS bitcell

* driver at the bottom
xdrv bl blb SAE WR DIN PCH_B SA_Q SA_QB VDD VSS driver

.ends column
