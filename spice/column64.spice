* Typed out by spice/typeout.py; edit that, not this file.
.subckt column64 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 PCH_B SAE WR DIN SA_Q SA_QB VDD VSS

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
xb16 bl blb WL16 VDD VSS bitcell
xb17 bl blb WL17 VDD VSS bitcell
xb18 bl blb WL18 VDD VSS bitcell
xb19 bl blb WL19 VDD VSS bitcell
xb20 bl blb WL20 VDD VSS bitcell
xb21 bl blb WL21 VDD VSS bitcell
xb22 bl blb WL22 VDD VSS bitcell
xb23 bl blb WL23 VDD VSS bitcell
xb24 bl blb WL24 VDD VSS bitcell
xb25 bl blb WL25 VDD VSS bitcell
xb26 bl blb WL26 VDD VSS bitcell
xb27 bl blb WL27 VDD VSS bitcell
xb28 bl blb WL28 VDD VSS bitcell
xb29 bl blb WL29 VDD VSS bitcell
xb30 bl blb WL30 VDD VSS bitcell
xb31 bl blb WL31 VDD VSS bitcell
xb32 bl blb WL32 VDD VSS bitcell
xb33 bl blb WL33 VDD VSS bitcell
xb34 bl blb WL34 VDD VSS bitcell
xb35 bl blb WL35 VDD VSS bitcell
xb36 bl blb WL36 VDD VSS bitcell
xb37 bl blb WL37 VDD VSS bitcell
xb38 bl blb WL38 VDD VSS bitcell
xb39 bl blb WL39 VDD VSS bitcell
xb40 bl blb WL40 VDD VSS bitcell
xb41 bl blb WL41 VDD VSS bitcell
xb42 bl blb WL42 VDD VSS bitcell
xb43 bl blb WL43 VDD VSS bitcell
xb44 bl blb WL44 VDD VSS bitcell
xb45 bl blb WL45 VDD VSS bitcell
xb46 bl blb WL46 VDD VSS bitcell
xb47 bl blb WL47 VDD VSS bitcell
xb48 bl blb WL48 VDD VSS bitcell
xb49 bl blb WL49 VDD VSS bitcell
xb50 bl blb WL50 VDD VSS bitcell
xb51 bl blb WL51 VDD VSS bitcell
xb52 bl blb WL52 VDD VSS bitcell
xb53 bl blb WL53 VDD VSS bitcell
xb54 bl blb WL54 VDD VSS bitcell
xb55 bl blb WL55 VDD VSS bitcell
xb56 bl blb WL56 VDD VSS bitcell
xb57 bl blb WL57 VDD VSS bitcell
xb58 bl blb WL58 VDD VSS bitcell
xb59 bl blb WL59 VDD VSS bitcell
xb60 bl blb WL60 VDD VSS bitcell
xb61 bl blb WL61 VDD VSS bitcell
xb62 bl blb WL62 VDD VSS bitcell
xb63 bl blb WL63 VDD VSS bitcell

* driver at the bottom
xdrv bl blb SAE WR DIN PCH_B SA_Q SA_QB VDD VSS driver

.ends column64
