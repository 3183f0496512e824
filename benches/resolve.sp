* daecol driver resolve time against the bitline split, four drivers side by side

.param cbl=40f tpch=0.2n tsae=1.3n sae_edge=150p
* splits well past the driver's offset, so that a mismatch sample resolves each driver the same way
.param ramp0=50m ramp1=100m ramp2=200m ramp3=400m

vdd vdd 0 {vdd}
vss vss 0 0

* controls, shared as in a column row
vpch pchs 0 pulse(0 {vdd} {tpch} 50p 50p 10n 20n)
rpch pchs pch_b 50
* SAE edge as the sense-enable driver gives it at the slow corner (about 120 ps from 10 to 90%)
vsae saes 0 pulse(0 {vdd} {tsae-sae_edge/2} {sae_edge} 50p 10n 20n)
rsae saes sae 50
xcsae sae vss cparasitic c=20f
vwr wrs 0 0
rwr wrs wr 50
vdin dins 0 0
rdin dins din 50

* BL of driver k falls at about 1 mV/ps for ramp_k / (1 mV/ps) before SAE, and stops at SAE as the wordline ends
xcbl0 bl0 vss cparasitic c={cbl}
xcblb0 blb0 vss cparasitic c={cbl}
ibl0 bl0 vss pulse(0 {(cbl+20f)*1e9} {tsae-ramp0*1n} 20p 20p {ramp0*1n} 10n)
xdrv0 bl0 blb0 sae wr din pch_b q0 qb0 vdd vss driver
xcq0 q0 vss cparasitic c=3f
xcqb0 qb0 vss cparasitic c=3f

xcbl1 bl1 vss cparasitic c={cbl}
xcblb1 blb1 vss cparasitic c={cbl}
ibl1 bl1 vss pulse(0 {(cbl+20f)*1e9} {tsae-ramp1*1n} 20p 20p {ramp1*1n} 10n)
xdrv1 bl1 blb1 sae wr din pch_b q1 qb1 vdd vss driver
xcq1 q1 vss cparasitic c=3f
xcqb1 qb1 vss cparasitic c=3f

xcbl2 bl2 vss cparasitic c={cbl}
xcblb2 blb2 vss cparasitic c={cbl}
ibl2 bl2 vss pulse(0 {(cbl+20f)*1e9} {tsae-ramp2*1n} 20p 20p {ramp2*1n} 10n)
xdrv2 bl2 blb2 sae wr din pch_b q2 qb2 vdd vss driver
xcq2 q2 vss cparasitic c=3f
xcqb2 qb2 vss cparasitic c=3f

xcbl3 bl3 vss cparasitic c={cbl}
xcblb3 blb3 vss cparasitic c={cbl}
ibl3 bl3 vss pulse(0 {(cbl+20f)*1e9} {tsae-ramp3*1n} 20p 20p {ramp3*1n} 10n)
xdrv3 bl3 blb3 sae wr din pch_b q3 qb3 vdd vss driver
xcq3 q3 vss cparasitic c=3f
xcqb3 qb3 vss cparasitic c=3f

.ic v(bl0)={vdd} v(blb0)={vdd} v(q0)={vdd} v(qb0)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd} v(q1)={vdd} v(qb1)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd} v(q2)={vdd} v(qb2)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd} v(q3)={vdd} v(qb3)={vdd}

.tran 2p 2.5n 0 5p uic
.control
save v(vdd) v(sae) v(bl0) v(blb0) v(q0) v(bl1) v(blb1) v(q1) v(bl2) v(blb2) v(q2) v(bl3) v(blb3) v(q3)
run
let half = v(vdd)[0] / 2
meas tran sae_half when v(sae)=$&half rise=1
let split0 = v(blb0) - v(bl0)
let split1 = v(blb1) - v(bl1)
let split2 = v(blb2) - v(bl2)
let split3 = v(blb3) - v(bl3)
meas tran split_v_0 find split0 at=sae_half
meas tran split_v_1 find split1 at=sae_half
meas tran split_v_2 find split2 at=sae_half
meas tran split_v_3 find split3 at=sae_half
meas tran fall_0 when v(q0)=$&half fall=1
meas tran fall_1 when v(q1)=$&half fall=1
meas tran fall_2 when v(q2)=$&half fall=1
meas tran fall_3 when v(q3)=$&half fall=1
let resolve_ps_0 = (fall_0 - sae_half) * 1e12
let resolve_ps_1 = (fall_1 - sae_half) * 1e12
let resolve_ps_2 = (fall_2 - sae_half) * 1e12
let resolve_ps_3 = (fall_3 - sae_half) * 1e12
let split_mv_0 = split_v_0 * 1e3
let split_mv_1 = split_v_1 * 1e3
let split_mv_2 = split_v_2 * 1e3
let split_mv_3 = split_v_3 * 1e3
print split_mv_0 split_mv_1 split_mv_2 split_mv_3
print resolve_ps_0 resolve_ps_1 resolve_ps_2 resolve_ps_3
.endc
.end
