.subckt decoder A_L0 A_L1 A_L2 A_L3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
Xaddr0 A_L0 a_b0 VDD VSS dec_inv
Xaddr1 A_L1 a_b1 VDD VSS dec_inv
Xaddr2 A_L2 a_b2 VDD VSS dec_inv
Xaddr3 A_L3 a_b3 VDD VSS dec_inv

* low predecode, settled before the clock edge
Xpln0 a_b1 a_b0 pl_b0 VDD VSS dec_nand2
Xpln1 a_b1 A_L0 pl_b1 VDD VSS dec_nand2
Xpln2 A_L1 a_b0 pl_b2 VDD VSS dec_nand2
Xpln3 A_L1 A_L0 pl_b3 VDD VSS dec_nand2
Xpl0 pl_b0 pl0 VDD VSS dec_inv
Xpl1 pl_b1 pl1 VDD VSS dec_inv
Xpl2 pl_b2 pl2 VDD VSS dec_inv
Xpl3 pl_b3 pl3 VDD VSS dec_inv

* high predecode, gated by WLEN
Xphn0 WLEN a_b3 a_b2 ph_b0 VDD VSS dec_nand3
Xphn1 WLEN a_b3 A_L2 ph_b1 VDD VSS dec_nand3
Xphn2 WLEN A_L3 a_b2 ph_b2 VDD VSS dec_nand3
Xphn3 WLEN A_L3 A_L2 ph_b3 VDD VSS dec_nand3
Xph0 ph_b0 ph0 VDD VSS dec_phdrv
Xph1 ph_b1 ph1 VDD VSS dec_phdrv
Xph2 ph_b2 ph2 VDD VSS dec_phdrv
Xph3 ph_b3 ph3 VDD VSS dec_phdrv

* predecode wires, about 35 um each along the 16 rows
Xcpl0 pl0 VSS cparasitic c=7f
Xcpl1 pl1 VSS cparasitic c=7f
Xcpl2 pl2 VSS cparasitic c=7f
Xcpl3 pl3 VSS cparasitic c=7f
Xcph0 ph0 VSS cparasitic c=7f
Xcph1 ph1 VSS cparasitic c=7f
Xcph2 ph2 VSS cparasitic c=7f
Xcph3 ph3 VSS cparasitic c=7f

* rows and wordline drivers
Xrow0 ph0 pl0 wl_b0 VDD VSS dec_nand2
Xrow1 ph0 pl1 wl_b1 VDD VSS dec_nand2
Xrow2 ph0 pl2 wl_b2 VDD VSS dec_nand2
Xrow3 ph0 pl3 wl_b3 VDD VSS dec_nand2
Xrow4 ph1 pl0 wl_b4 VDD VSS dec_nand2
Xrow5 ph1 pl1 wl_b5 VDD VSS dec_nand2
Xrow6 ph1 pl2 wl_b6 VDD VSS dec_nand2
Xrow7 ph1 pl3 wl_b7 VDD VSS dec_nand2
Xrow8 ph2 pl0 wl_b8 VDD VSS dec_nand2
Xrow9 ph2 pl1 wl_b9 VDD VSS dec_nand2
Xrow10 ph2 pl2 wl_b10 VDD VSS dec_nand2
Xrow11 ph2 pl3 wl_b11 VDD VSS dec_nand2
Xrow12 ph3 pl0 wl_b12 VDD VSS dec_nand2
Xrow13 ph3 pl1 wl_b13 VDD VSS dec_nand2
Xrow14 ph3 pl2 wl_b14 VDD VSS dec_nand2
Xrow15 ph3 pl3 wl_b15 VDD VSS dec_nand2
Xwl0 wl_b0 WL0 VDD VSS dec_wldrv
Xwl1 wl_b1 WL1 VDD VSS dec_wldrv
Xwl2 wl_b2 WL2 VDD VSS dec_wldrv
Xwl3 wl_b3 WL3 VDD VSS dec_wldrv
Xwl4 wl_b4 WL4 VDD VSS dec_wldrv
Xwl5 wl_b5 WL5 VDD VSS dec_wldrv
Xwl6 wl_b6 WL6 VDD VSS dec_wldrv
Xwl7 wl_b7 WL7 VDD VSS dec_wldrv
Xwl8 wl_b8 WL8 VDD VSS dec_wldrv
Xwl9 wl_b9 WL9 VDD VSS dec_wldrv
Xwl10 wl_b10 WL10 VDD VSS dec_wldrv
Xwl11 wl_b11 WL11 VDD VSS dec_wldrv
Xwl12 wl_b12 WL12 VDD VSS dec_wldrv
Xwl13 wl_b13 WL13 VDD VSS dec_wldrv
Xwl14 wl_b14 WL14 VDD VSS dec_wldrv
Xwl15 wl_b15 WL15 VDD VSS dec_wldrv
.ends
