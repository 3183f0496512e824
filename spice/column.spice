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

* bitline wire
* Metal2 at about 0.2 fF/um over a 2 um cell pitch gives 0.4 fF a cell on each line.
* The 3 um runs into the precharge and into the driver add 0.6 fF each.
xcbl_pre bl VSS cparasitic c=0.6f
xcblb_pre blb VSS cparasitic c=0.6f
xcbl0 bl VSS cparasitic c=0.4f
xcblb0 blb VSS cparasitic c=0.4f
xcbl1 bl VSS cparasitic c=0.4f
xcblb1 blb VSS cparasitic c=0.4f
xcbl2 bl VSS cparasitic c=0.4f
xcblb2 blb VSS cparasitic c=0.4f
xcbl3 bl VSS cparasitic c=0.4f
xcblb3 blb VSS cparasitic c=0.4f
xcbl4 bl VSS cparasitic c=0.4f
xcblb4 blb VSS cparasitic c=0.4f
xcbl5 bl VSS cparasitic c=0.4f
xcblb5 blb VSS cparasitic c=0.4f
xcbl6 bl VSS cparasitic c=0.4f
xcblb6 blb VSS cparasitic c=0.4f
xcbl7 bl VSS cparasitic c=0.4f
xcblb7 blb VSS cparasitic c=0.4f
xcbl8 bl VSS cparasitic c=0.4f
xcblb8 blb VSS cparasitic c=0.4f
xcbl9 bl VSS cparasitic c=0.4f
xcblb9 blb VSS cparasitic c=0.4f
xcbl10 bl VSS cparasitic c=0.4f
xcblb10 blb VSS cparasitic c=0.4f
xcbl11 bl VSS cparasitic c=0.4f
xcblb11 blb VSS cparasitic c=0.4f
xcbl12 bl VSS cparasitic c=0.4f
xcblb12 blb VSS cparasitic c=0.4f
xcbl13 bl VSS cparasitic c=0.4f
xcblb13 blb VSS cparasitic c=0.4f
xcbl14 bl VSS cparasitic c=0.4f
xcblb14 blb VSS cparasitic c=0.4f
xcbl15 bl VSS cparasitic c=0.4f
xcblb15 blb VSS cparasitic c=0.4f
xcbl_drv bl VSS cparasitic c=0.6f
xcblb_drv blb VSS cparasitic c=0.6f

.ends column
