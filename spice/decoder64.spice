* Typed out by spice/typeout.py; edit that, not this file.
.subckt decoder64 A_L0 A_L1 A_L2 A_L3 A_L4 A_L5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WL32 WL33 WL34 WL35 WL36 WL37 WL38 WL39 WL40 WL41 WL42 WL43 WL44 WL45 WL46 WL47 WL48 WL49 WL50 WL51 WL52 WL53 WL54 WL55 WL56 WL57 WL58 WL59 WL60 WL61 WL62 WL63 RWL VDD VSS

* address complements
Xaddr0 A_L0 VDD VSS a_b0 pre_inv
Xaddr1 A_L1 VDD VSS a_b1 pre_inv
Xaddr2 A_L2 VDD VSS a_b2 pre_inv
Xaddr3 A_L3 VDD VSS a_b3 pre_inv
Xaddr4 A_L4 VDD VSS a_b4 pre_inv
Xaddr5 A_L5 VDD VSS a_b5 pre_inv

* low predecode, settled before the clock edge
Xpln0 a_b2 a_b1 a_b0 VDD VSS pl_b0 pre_nand3
Xpln1 a_b2 a_b1 A_L0 VDD VSS pl_b1 pre_nand3
Xpln2 a_b2 A_L1 a_b0 VDD VSS pl_b2 pre_nand3
Xpln3 a_b2 A_L1 A_L0 VDD VSS pl_b3 pre_nand3
Xpln4 A_L2 a_b1 a_b0 VDD VSS pl_b4 pre_nand3
Xpln5 A_L2 a_b1 A_L0 VDD VSS pl_b5 pre_nand3
Xpln6 A_L2 A_L1 a_b0 VDD VSS pl_b6 pre_nand3
Xpln7 A_L2 A_L1 A_L0 VDD VSS pl_b7 pre_nand3
Xpl0 pl_b0 VDD VSS pl0 pre_driver
Xpl1 pl_b1 VDD VSS pl1 pre_driver
Xpl2 pl_b2 VDD VSS pl2 pre_driver
Xpl3 pl_b3 VDD VSS pl3 pre_driver
Xpl4 pl_b4 VDD VSS pl4 pre_driver
Xpl5 pl_b5 VDD VSS pl5 pre_driver
Xpl6 pl_b6 VDD VSS pl6 pre_driver
Xpl7 pl_b7 VDD VSS pl7 pre_driver

* high predecode, static like the low one
Xphn0 a_b5 a_b4 a_b3 VDD VSS ph_b0 pre_nand3
Xphn1 a_b5 a_b4 A_L3 VDD VSS ph_b1 pre_nand3
Xphn2 a_b5 A_L4 a_b3 VDD VSS ph_b2 pre_nand3
Xphn3 a_b5 A_L4 A_L3 VDD VSS ph_b3 pre_nand3
Xphn4 A_L5 a_b4 a_b3 VDD VSS ph_b4 pre_nand3
Xphn5 A_L5 a_b4 A_L3 VDD VSS ph_b5 pre_nand3
Xphn6 A_L5 A_L4 a_b3 VDD VSS ph_b6 pre_nand3
Xphn7 A_L5 A_L4 A_L3 VDD VSS ph_b7 pre_nand3
Xph0 ph_b0 VDD VSS ph0 pre_driver
Xph1 ph_b1 VDD VSS ph1 pre_driver
Xph2 ph_b2 VDD VSS ph2 pre_driver
Xph3 ph_b3 VDD VSS ph3 pre_driver
Xph4 ph_b4 VDD VSS ph4 pre_driver
Xph5 ph_b5 VDD VSS ph5 pre_driver
Xph6 ph_b6 VDD VSS ph6 pre_driver
Xph7 ph_b7 VDD VSS ph7 pre_driver

* predecode and WLEN wires along the 64 rows, 28 fF each
Xcpl0 pl0 VSS cparasitic c=28f
Xcpl1 pl1 VSS cparasitic c=28f
Xcpl2 pl2 VSS cparasitic c=28f
Xcpl3 pl3 VSS cparasitic c=28f
Xcpl4 pl4 VSS cparasitic c=28f
Xcpl5 pl5 VSS cparasitic c=28f
Xcpl6 pl6 VSS cparasitic c=28f
Xcpl7 pl7 VSS cparasitic c=28f
Xcph0 ph0 VSS cparasitic c=28f
Xcph1 ph1 VSS cparasitic c=28f
Xcph2 ph2 VSS cparasitic c=28f
Xcph3 ph3 VSS cparasitic c=28f
Xcph4 ph4 VSS cparasitic c=28f
Xcph5 ph5 VSS cparasitic c=28f
Xcph6 ph6 VSS cparasitic c=28f
Xcph7 ph7 VSS cparasitic c=28f
Xcwlen WLEN VSS cparasitic c=28f

* WLEN buffered for each eight rows. The control block's one rail driver took 0.5 ns at ss to bring
* WLEN up on 65 row NANDs and the wire. One buffer a group brought the NANDs' WLEN up 0.17 ns sooner in a
* deck of the decoder alone, and the far wordline about 20 ps sooner in the macro at ss.
Xwlen0 WLEN VDD VSS wlen_g0 wlen_buffer
Xwlen1 WLEN VDD VSS wlen_g1 wlen_buffer
Xwlen2 WLEN VDD VSS wlen_g2 wlen_buffer
Xwlen3 WLEN VDD VSS wlen_g3 wlen_buffer
Xwlen4 WLEN VDD VSS wlen_g4 wlen_buffer
Xwlen5 WLEN VDD VSS wlen_g5 wlen_buffer
Xwlen6 WLEN VDD VSS wlen_g6 wlen_buffer
Xwlen7 WLEN VDD VSS wlen_g7 wlen_buffer
Xcwlen0 wlen_g0 VSS cparasitic c=3.5f
Xcwlen1 wlen_g1 VSS cparasitic c=3.5f
Xcwlen2 wlen_g2 VSS cparasitic c=3.5f
Xcwlen3 wlen_g3 VSS cparasitic c=3.5f
Xcwlen4 wlen_g4 VSS cparasitic c=3.5f
Xcwlen5 wlen_g5 VSS cparasitic c=3.5f
Xcwlen6 wlen_g6 VSS cparasitic c=3.5f
Xcwlen7 wlen_g7 VSS cparasitic c=3.5f

* rows, the group's WLEN gating the row NAND as in the 16-row decoder
Xrow0 wlen_g0 ph0 pl0 wl_b0 VDD VSS dec_nand3
Xrow1 wlen_g0 ph0 pl1 wl_b1 VDD VSS dec_nand3
Xrow2 wlen_g0 ph0 pl2 wl_b2 VDD VSS dec_nand3
Xrow3 wlen_g0 ph0 pl3 wl_b3 VDD VSS dec_nand3
Xrow4 wlen_g0 ph0 pl4 wl_b4 VDD VSS dec_nand3
Xrow5 wlen_g0 ph0 pl5 wl_b5 VDD VSS dec_nand3
Xrow6 wlen_g0 ph0 pl6 wl_b6 VDD VSS dec_nand3
Xrow7 wlen_g0 ph0 pl7 wl_b7 VDD VSS dec_nand3
Xrow8 wlen_g1 ph1 pl0 wl_b8 VDD VSS dec_nand3
Xrow9 wlen_g1 ph1 pl1 wl_b9 VDD VSS dec_nand3
Xrow10 wlen_g1 ph1 pl2 wl_b10 VDD VSS dec_nand3
Xrow11 wlen_g1 ph1 pl3 wl_b11 VDD VSS dec_nand3
Xrow12 wlen_g1 ph1 pl4 wl_b12 VDD VSS dec_nand3
Xrow13 wlen_g1 ph1 pl5 wl_b13 VDD VSS dec_nand3
Xrow14 wlen_g1 ph1 pl6 wl_b14 VDD VSS dec_nand3
Xrow15 wlen_g1 ph1 pl7 wl_b15 VDD VSS dec_nand3
Xrow16 wlen_g2 ph2 pl0 wl_b16 VDD VSS dec_nand3
Xrow17 wlen_g2 ph2 pl1 wl_b17 VDD VSS dec_nand3
Xrow18 wlen_g2 ph2 pl2 wl_b18 VDD VSS dec_nand3
Xrow19 wlen_g2 ph2 pl3 wl_b19 VDD VSS dec_nand3
Xrow20 wlen_g2 ph2 pl4 wl_b20 VDD VSS dec_nand3
Xrow21 wlen_g2 ph2 pl5 wl_b21 VDD VSS dec_nand3
Xrow22 wlen_g2 ph2 pl6 wl_b22 VDD VSS dec_nand3
Xrow23 wlen_g2 ph2 pl7 wl_b23 VDD VSS dec_nand3
Xrow24 wlen_g3 ph3 pl0 wl_b24 VDD VSS dec_nand3
Xrow25 wlen_g3 ph3 pl1 wl_b25 VDD VSS dec_nand3
Xrow26 wlen_g3 ph3 pl2 wl_b26 VDD VSS dec_nand3
Xrow27 wlen_g3 ph3 pl3 wl_b27 VDD VSS dec_nand3
Xrow28 wlen_g3 ph3 pl4 wl_b28 VDD VSS dec_nand3
Xrow29 wlen_g3 ph3 pl5 wl_b29 VDD VSS dec_nand3
Xrow30 wlen_g3 ph3 pl6 wl_b30 VDD VSS dec_nand3
Xrow31 wlen_g3 ph3 pl7 wl_b31 VDD VSS dec_nand3
Xrow32 wlen_g4 ph4 pl0 wl_b32 VDD VSS dec_nand3
Xrow33 wlen_g4 ph4 pl1 wl_b33 VDD VSS dec_nand3
Xrow34 wlen_g4 ph4 pl2 wl_b34 VDD VSS dec_nand3
Xrow35 wlen_g4 ph4 pl3 wl_b35 VDD VSS dec_nand3
Xrow36 wlen_g4 ph4 pl4 wl_b36 VDD VSS dec_nand3
Xrow37 wlen_g4 ph4 pl5 wl_b37 VDD VSS dec_nand3
Xrow38 wlen_g4 ph4 pl6 wl_b38 VDD VSS dec_nand3
Xrow39 wlen_g4 ph4 pl7 wl_b39 VDD VSS dec_nand3
Xrow40 wlen_g5 ph5 pl0 wl_b40 VDD VSS dec_nand3
Xrow41 wlen_g5 ph5 pl1 wl_b41 VDD VSS dec_nand3
Xrow42 wlen_g5 ph5 pl2 wl_b42 VDD VSS dec_nand3
Xrow43 wlen_g5 ph5 pl3 wl_b43 VDD VSS dec_nand3
Xrow44 wlen_g5 ph5 pl4 wl_b44 VDD VSS dec_nand3
Xrow45 wlen_g5 ph5 pl5 wl_b45 VDD VSS dec_nand3
Xrow46 wlen_g5 ph5 pl6 wl_b46 VDD VSS dec_nand3
Xrow47 wlen_g5 ph5 pl7 wl_b47 VDD VSS dec_nand3
Xrow48 wlen_g6 ph6 pl0 wl_b48 VDD VSS dec_nand3
Xrow49 wlen_g6 ph6 pl1 wl_b49 VDD VSS dec_nand3
Xrow50 wlen_g6 ph6 pl2 wl_b50 VDD VSS dec_nand3
Xrow51 wlen_g6 ph6 pl3 wl_b51 VDD VSS dec_nand3
Xrow52 wlen_g6 ph6 pl4 wl_b52 VDD VSS dec_nand3
Xrow53 wlen_g6 ph6 pl5 wl_b53 VDD VSS dec_nand3
Xrow54 wlen_g6 ph6 pl6 wl_b54 VDD VSS dec_nand3
Xrow55 wlen_g6 ph6 pl7 wl_b55 VDD VSS dec_nand3
Xrow56 wlen_g7 ph7 pl0 wl_b56 VDD VSS dec_nand3
Xrow57 wlen_g7 ph7 pl1 wl_b57 VDD VSS dec_nand3
Xrow58 wlen_g7 ph7 pl2 wl_b58 VDD VSS dec_nand3
Xrow59 wlen_g7 ph7 pl3 wl_b59 VDD VSS dec_nand3
Xrow60 wlen_g7 ph7 pl4 wl_b60 VDD VSS dec_nand3
Xrow61 wlen_g7 ph7 pl5 wl_b61 VDD VSS dec_nand3
Xrow62 wlen_g7 ph7 pl6 wl_b62 VDD VSS dec_nand3
Xrow63 wlen_g7 ph7 pl7 wl_b63 VDD VSS dec_nand3
Xwl0 wl_b0 VDD VSS WL0 wl_driver64
Xwl1 wl_b1 VDD VSS WL1 wl_driver64
Xwl2 wl_b2 VDD VSS WL2 wl_driver64
Xwl3 wl_b3 VDD VSS WL3 wl_driver64
Xwl4 wl_b4 VDD VSS WL4 wl_driver64
Xwl5 wl_b5 VDD VSS WL5 wl_driver64
Xwl6 wl_b6 VDD VSS WL6 wl_driver64
Xwl7 wl_b7 VDD VSS WL7 wl_driver64
Xwl8 wl_b8 VDD VSS WL8 wl_driver64
Xwl9 wl_b9 VDD VSS WL9 wl_driver64
Xwl10 wl_b10 VDD VSS WL10 wl_driver64
Xwl11 wl_b11 VDD VSS WL11 wl_driver64
Xwl12 wl_b12 VDD VSS WL12 wl_driver64
Xwl13 wl_b13 VDD VSS WL13 wl_driver64
Xwl14 wl_b14 VDD VSS WL14 wl_driver64
Xwl15 wl_b15 VDD VSS WL15 wl_driver64
Xwl16 wl_b16 VDD VSS WL16 wl_driver64
Xwl17 wl_b17 VDD VSS WL17 wl_driver64
Xwl18 wl_b18 VDD VSS WL18 wl_driver64
Xwl19 wl_b19 VDD VSS WL19 wl_driver64
Xwl20 wl_b20 VDD VSS WL20 wl_driver64
Xwl21 wl_b21 VDD VSS WL21 wl_driver64
Xwl22 wl_b22 VDD VSS WL22 wl_driver64
Xwl23 wl_b23 VDD VSS WL23 wl_driver64
Xwl24 wl_b24 VDD VSS WL24 wl_driver64
Xwl25 wl_b25 VDD VSS WL25 wl_driver64
Xwl26 wl_b26 VDD VSS WL26 wl_driver64
Xwl27 wl_b27 VDD VSS WL27 wl_driver64
Xwl28 wl_b28 VDD VSS WL28 wl_driver64
Xwl29 wl_b29 VDD VSS WL29 wl_driver64
Xwl30 wl_b30 VDD VSS WL30 wl_driver64
Xwl31 wl_b31 VDD VSS WL31 wl_driver64
Xwl32 wl_b32 VDD VSS WL32 wl_driver64
Xwl33 wl_b33 VDD VSS WL33 wl_driver64
Xwl34 wl_b34 VDD VSS WL34 wl_driver64
Xwl35 wl_b35 VDD VSS WL35 wl_driver64
Xwl36 wl_b36 VDD VSS WL36 wl_driver64
Xwl37 wl_b37 VDD VSS WL37 wl_driver64
Xwl38 wl_b38 VDD VSS WL38 wl_driver64
Xwl39 wl_b39 VDD VSS WL39 wl_driver64
Xwl40 wl_b40 VDD VSS WL40 wl_driver64
Xwl41 wl_b41 VDD VSS WL41 wl_driver64
Xwl42 wl_b42 VDD VSS WL42 wl_driver64
Xwl43 wl_b43 VDD VSS WL43 wl_driver64
Xwl44 wl_b44 VDD VSS WL44 wl_driver64
Xwl45 wl_b45 VDD VSS WL45 wl_driver64
Xwl46 wl_b46 VDD VSS WL46 wl_driver64
Xwl47 wl_b47 VDD VSS WL47 wl_driver64
Xwl48 wl_b48 VDD VSS WL48 wl_driver64
Xwl49 wl_b49 VDD VSS WL49 wl_driver64
Xwl50 wl_b50 VDD VSS WL50 wl_driver64
Xwl51 wl_b51 VDD VSS WL51 wl_driver64
Xwl52 wl_b52 VDD VSS WL52 wl_driver64
Xwl53 wl_b53 VDD VSS WL53 wl_driver64
Xwl54 wl_b54 VDD VSS WL54 wl_driver64
Xwl55 wl_b55 VDD VSS WL55 wl_driver64
Xwl56 wl_b56 VDD VSS WL56 wl_driver64
Xwl57 wl_b57 VDD VSS WL57 wl_driver64
Xwl58 wl_b58 VDD VSS WL58 wl_driver64
Xwl59 wl_b59 VDD VSS WL59 wl_driver64
Xwl60 wl_b60 VDD VSS WL60 wl_driver64
Xwl61 wl_b61 VDD VSS WL61 wl_driver64
Xwl62 wl_b62 VDD VSS WL62 wl_driver64
Xwl63 wl_b63 VDD VSS WL63 wl_driver64

* Replica row. Its predecode inputs are tied on, so RWL follows WLEN through the same gates as a
* selected row. It rides on the last group's buffer, and its heavier load keeps it behind the wordline.
Xrow_replica wlen_g7 VDD VDD rwl_b VDD VSS dec_nand3
Xwl_replica rwl_b VDD VSS RWL wl_driver64
.ends decoder64
