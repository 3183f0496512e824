* daecol column: bitline capacitance with the driver attached, from the slew under a known current
vdd vdd 0 {vdd}
vss vss 0 0
vpch pchs 0 pwl(0 0 0.5n 0 0.55n {vdd})
rpch pchs pch_b 50
vz z 0 0
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pch_b z z z sa_q sa_qb vdd vss column
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0
ibl xcol.bl 0 pulse(0 10u 1n 20p 20p 5n 10n)
.control
save v(xcol.bl) v(sa_q) v(vdd)
tran 5p 6n
let v1 = v(vdd)[0] - 0.05
let v2 = v(vdd)[0] - 0.25
meas tran t1 when v(xcol.bl)=$&v1 fall=1
meas tran t2 when v(xcol.bl)=$&v2 fall=1
let cbl_ff = 10e-6 * (t2 - t1) / 0.2 * 1e15
print cbl_ff
.endc
.end
