* daecol replica slice alone: RWL 50% to RTRIP 50% from a precharged line, then the line's restore
vdd vdd 0 {vdd}
vss vss 0 0

xrep rwl pch_b rtrip vdd vss replica

* the fine delay line's START
crtrip rtrip 0 10f

* sources through 50 ohm, 50 ps edges; RWL stays high until the line is fully down, the worst restore
vrwl rwl_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.5n {vdd} 2.55n 0)
vpch pch_src 0 pwl(0 0 1n 0 1.05n {vdd} 2.6n {vdd} 2.65n 0)
rrwl rwl_src rwl 50
rpch pch_src pch_b 50

.control
save v(rwl) v(rtrip) v(pch_b) v(xrep.rbl) v(vdd)
tran 2p 4n
let half = v(vdd)[0] / 2
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_rtrip when v(rtrip)=$&half rise=1
meas tran t_pch when v(pch_b)=$&half fall=1
meas tran rbl_low min v(xrep.rbl) from=2n to=2.6n
let t_restore = t_pch + 1n
meas tran rbl_restored find v(xrep.rbl) at=$&t_restore
let trip_ps = 1e12 * (t_rtrip - t_rwl)
let restore_mv = 1000 * (v(vdd)[0] - rbl_restored)
print trip_ps rbl_low restore_mv
.endc
.end
