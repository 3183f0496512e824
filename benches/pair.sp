* daecol two abutted slices: the same data in both, so slice 0's falling BLB runs beside slice 1's high BL
vdd vdd 0 {vdd}
vss vss 0 0

xpair wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wr din sa_q0 sa_qb0 din sa_q1 sa_qb1 vdd vss column_pair

* sources through 50 ohm, 50 ps edges
vwl0 wl0_src 0 0
vwl1 wl1_src 0 0
vwl2 wl2_src 0 0
vwl4 wl4_src 0 0
vwl5 wl5_src 0 0
vwl6 wl6_src 0 0
vwl7 wl7_src 0 0
vwl8 wl8_src 0 0
vwl9 wl9_src 0 0
vwl10 wl10_src 0 0
vwl11 wl11_src 0 0
vwl12 wl12_src 0 0
vwl13 wl13_src 0 0
vwl14 wl14_src 0 0
vwl15 wl15_src 0 0
vwl3 wl3_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.2n {vdd} 2.25n 0 3.5n 0 3.55n {vdd} 4.3n {vdd} 4.35n 0
+ 6.6n 0 6.65n {vdd} 7.6n {vdd} 7.65n 0 8.9n 0 8.95n {vdd} 9.7n {vdd} 9.75n 0)
vpch pch_src 0 pwl(0 0 1n 0 1.05n {vdd} 2.4n {vdd} 2.45n 0 3.4n 0 3.45n {vdd} 5.4n {vdd} 5.45n 0 6.4n 0 6.45n {vdd}
+ 7.8n {vdd} 7.85n 0 8.8n 0 8.85n {vdd})
vsae sae_src 0 pwl(0 0 4.3n 0 4.35n {vdd} 5.3n {vdd} 5.35n 0 9.7n 0 9.75n {vdd})
vwr wr_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.3n {vdd} 2.35n 0 6.5n 0 6.55n {vdd} 7.7n {vdd} 7.75n 0)
vdin din_src 0 pwl(0 0 6.3n 0 6.35n {vdd})
rwl0 wl0_src wl0 50
rwl1 wl1_src wl1 50
rwl2 wl2_src wl2 50
rwl3 wl3_src wl3 50
rwl4 wl4_src wl4 50
rwl5 wl5_src wl5 50
rwl6 wl6_src wl6 50
rwl7 wl7_src wl7 50
rwl8 wl8_src wl8 50
rwl9 wl9_src wl9 50
rwl10 wl10_src wl10 50
rwl11 wl11_src wl11 50
rwl12 wl12_src wl12 50
rwl13 wl13_src wl13 50
rwl14 wl14_src wl14 50
rwl15 wl15_src wl15 50
rpch pch_src pch_b 50
rsae sae_src sae 50
rwr wr_src wr 50
rdin din_src din 50

.control
save v(sa_q0) v(sa_qb0) v(sa_q1) v(sa_qb1)
tran 5p 10.7n
meas tran q0 find v(sa_q0) at=9.7n
meas tran qb0 find v(sa_qb0) at=9.7n
meas tran q1 find v(sa_q1) at=9.7n
meas tran qb1 find v(sa_qb1) at=9.7n
let edge_split_mv = 1000 * (q0 - qb0)
let inner_split_mv = 1000 * (q1 - qb1)
let coupling_loss_mv = edge_split_mv - inner_split_mv
print edge_split_mv inner_split_mv coupling_loss_mv
.endc
.end
