.subckt decoder A_L0 A_L1 A_L2 A_L3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
Xaddr0 A_L0 VDD VSS a_b0 pre_inv
Xaddr1 A_L1 VDD VSS a_b1 pre_inv
Xaddr2 A_L2 VDD VSS a_b2 pre_inv
Xaddr3 A_L3 VDD VSS a_b3 pre_inv

* low predecode, settled before the clock edge
Xpln0 a_b1 a_b0 VDD VSS pl_b0 pre_nand2
Xpln1 a_b1 A_L0 VDD VSS pl_b1 pre_nand2
Xpln2 A_L1 a_b0 VDD VSS pl_b2 pre_nand2
Xpln3 A_L1 A_L0 VDD VSS pl_b3 pre_nand2
Xpl0 pl_b0 VDD VSS pl0 pre_inv
Xpl1 pl_b1 VDD VSS pl1 pre_inv
Xpl2 pl_b2 VDD VSS pl2 pre_inv
Xpl3 pl_b3 VDD VSS pl3 pre_inv

* high predecode, static like the low one
Xphn0 a_b3 a_b2 VDD VSS ph_b0 pre_nand2
Xphn1 a_b3 A_L2 VDD VSS ph_b1 pre_nand2
Xphn2 A_L3 a_b2 VDD VSS ph_b2 pre_nand2
Xphn3 A_L3 A_L2 VDD VSS ph_b3 pre_nand2
Xph0 ph_b0 VDD VSS ph0 pre_inv
Xph1 ph_b1 VDD VSS ph1 pre_inv
Xph2 ph_b2 VDD VSS ph2 pre_inv
Xph3 ph_b3 VDD VSS ph3 pre_inv

* predecode wires, about 35 um each along the 16 rows
Xcpl0 pl0 VSS cparasitic c=7f
Xcpl1 pl1 VSS cparasitic c=7f
Xcpl2 pl2 VSS cparasitic c=7f
Xcpl3 pl3 VSS cparasitic c=7f
Xcph0 ph0 VSS cparasitic c=7f
Xcph1 ph1 VSS cparasitic c=7f
Xcph2 ph2 VSS cparasitic c=7f
Xcph3 ph3 VSS cparasitic c=7f
Xcwlen WLEN VSS cparasitic c=7f

* Rows and wordline drivers. WLEN gates the row NAND itself, so a wordline starts and ends two gates
* after WLEN and the read's wordline can end right after its sense enable.
Xrow0 WLEN ph0 pl0 wl_b0 VDD VSS dec_nand3
Xrow1 WLEN ph0 pl1 wl_b1 VDD VSS dec_nand3
Xrow2 WLEN ph0 pl2 wl_b2 VDD VSS dec_nand3
Xrow3 WLEN ph0 pl3 wl_b3 VDD VSS dec_nand3
Xrow4 WLEN ph1 pl0 wl_b4 VDD VSS dec_nand3
Xrow5 WLEN ph1 pl1 wl_b5 VDD VSS dec_nand3
Xrow6 WLEN ph1 pl2 wl_b6 VDD VSS dec_nand3
Xrow7 WLEN ph1 pl3 wl_b7 VDD VSS dec_nand3
Xrow8 WLEN ph2 pl0 wl_b8 VDD VSS dec_nand3
Xrow9 WLEN ph2 pl1 wl_b9 VDD VSS dec_nand3
Xrow10 WLEN ph2 pl2 wl_b10 VDD VSS dec_nand3
Xrow11 WLEN ph2 pl3 wl_b11 VDD VSS dec_nand3
Xrow12 WLEN ph3 pl0 wl_b12 VDD VSS dec_nand3
Xrow13 WLEN ph3 pl1 wl_b13 VDD VSS dec_nand3
Xrow14 WLEN ph3 pl2 wl_b14 VDD VSS dec_nand3
Xrow15 WLEN ph3 pl3 wl_b15 VDD VSS dec_nand3
Xwl0 wl_b0 VDD VSS WL0 wl_driver
Xwl1 wl_b1 VDD VSS WL1 wl_driver
Xwl2 wl_b2 VDD VSS WL2 wl_driver
Xwl3 wl_b3 VDD VSS WL3 wl_driver
Xwl4 wl_b4 VDD VSS WL4 wl_driver
Xwl5 wl_b5 VDD VSS WL5 wl_driver
Xwl6 wl_b6 VDD VSS WL6 wl_driver
Xwl7 wl_b7 VDD VSS WL7 wl_driver
Xwl8 wl_b8 VDD VSS WL8 wl_driver
Xwl9 wl_b9 VDD VSS WL9 wl_driver
Xwl10 wl_b10 VDD VSS WL10 wl_driver
Xwl11 wl_b11 VDD VSS WL11 wl_driver
Xwl12 wl_b12 VDD VSS WL12 wl_driver
Xwl13 wl_b13 VDD VSS WL13 wl_driver
Xwl14 wl_b14 VDD VSS WL14 wl_driver
Xwl15 wl_b15 VDD VSS WL15 wl_driver
.ends
