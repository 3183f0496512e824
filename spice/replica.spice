* Typed out by spice/typeout.py; edit that, not this file.
.subckt replica RWL PCH_B RTRIP VDD VSS

* precharge at the top, as in the column
xpre rbl rblb PCH_B VDD precharge

* Cells from the bottom up. The replica cells take the far end from the trip inverter, so the
* line falls as a bitline read from its far end does; the idle cells below load it.
xr0 rbl rblb VSS VDD VSS replica_cell
xr1 rbl rblb VSS VDD VSS replica_cell
xr2 rbl rblb VSS VDD VSS replica_cell
xr3 rbl rblb VSS VDD VSS replica_cell
xr4 rbl rblb VSS VDD VSS replica_cell
xr5 rbl rblb VSS VDD VSS replica_cell
xr6 rbl rblb VSS VDD VSS replica_cell
xr7 rbl rblb VSS VDD VSS replica_cell
xr8 rbl rblb VSS VDD VSS replica_cell
xr9 rbl rblb VSS VDD VSS replica_cell
xr10 rbl rblb VSS VDD VSS replica_cell
xr11 rbl rblb VSS VDD VSS replica_cell
xr12 rbl rblb VSS VDD VSS replica_cell
xr13 rbl rblb VSS VDD VSS replica_cell
xr14 rbl rblb VSS VDD VSS replica_cell
xr15 rbl rblb VSS VDD VSS replica_cell
xr16 rbl rblb VSS VDD VSS replica_cell
xr17 rbl rblb VSS VDD VSS replica_cell
xr18 rbl rblb VSS VDD VSS replica_cell
xr19 rbl rblb VSS VDD VSS replica_cell
xr20 rbl rblb VSS VDD VSS replica_cell
xr21 rbl rblb VSS VDD VSS replica_cell
xr22 rbl rblb VSS VDD VSS replica_cell
xr23 rbl rblb VSS VDD VSS replica_cell
xr24 rbl rblb VSS VDD VSS replica_cell
xr25 rbl rblb VSS VDD VSS replica_cell
xr26 rbl rblb VSS VDD VSS replica_cell
xr27 rbl rblb VSS VDD VSS replica_cell
xr28 rbl rblb VSS VDD VSS replica_cell
xr29 rbl rblb VSS VDD VSS replica_cell
xr30 rbl rblb VSS VDD VSS replica_cell
xr31 rbl rblb VSS VDD VSS replica_cell
xr32 rbl rblb VSS VDD VSS replica_cell
xr33 rbl rblb VSS VDD VSS replica_cell
xr34 rbl rblb VSS VDD VSS replica_cell
xr35 rbl rblb VSS VDD VSS replica_cell
xr36 rbl rblb VSS VDD VSS replica_cell
xr37 rbl rblb VSS VDD VSS replica_cell
xr38 rbl rblb VSS VDD VSS replica_cell
xr39 rbl rblb VSS VDD VSS replica_cell
xr40 rbl rblb VSS VDD VSS replica_cell
xr41 rbl rblb VSS VDD VSS replica_cell
xr42 rbl rblb VSS VDD VSS replica_cell
xr43 rbl rblb VSS VDD VSS replica_cell
xr44 rbl rblb VSS VDD VSS replica_cell
xr45 rbl rblb VSS VDD VSS replica_cell
xr46 rbl rblb VSS VDD VSS replica_cell
xr47 rbl rblb VSS VDD VSS replica_cell
xr48 rbl rblb VSS VDD VSS replica_cell
xr49 rbl rblb VSS VDD VSS replica_cell
xr50 rbl rblb VSS VDD VSS replica_cell
xr51 rbl rblb VSS VDD VSS replica_cell
xr52 rbl rblb RWL VDD VSS replica_cell
xr53 rbl rblb RWL VDD VSS replica_cell
xr54 rbl rblb RWL VDD VSS replica_cell
xr55 rbl rblb RWL VDD VSS replica_cell
xr56 rbl rblb RWL VDD VSS replica_cell
xr57 rbl rblb RWL VDD VSS replica_cell
xr58 rbl rblb RWL VDD VSS replica_cell
xr59 rbl rblb RWL VDD VSS replica_cell
xr60 rbl rblb RWL VDD VSS replica_cell
xr61 rbl rblb RWL VDD VSS replica_cell
xr62 rbl rblb RWL VDD VSS replica_cell
xr63 rbl rblb RWL VDD VSS replica_cell

* trip inverter at the bottom
xtrip rbl RTRIP VDD VSS trip_inverter

.ends replica
