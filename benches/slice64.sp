* daecol 64-row column slice alone: write 0 and 1 into cell 60 and read each back with a sense enable
vdd vdd 0 {vdd}
vss vss 0 0

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ pch_b sae wr din sa_q sa_qb vdd vss column64

* sources through 50 ohm, 50 ps edges; the idle wordlines held low through 50 ohm
vwl60 wl60_src 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.6n {vdd} 2.65n 0 4.5n 0 4.55n {vdd} 5.7n {vdd} 5.75n 0
+ 8.6n 0 8.65n {vdd} 10n {vdd} 10.05n 0 11.9n 0 11.95n {vdd} 13.1n {vdd} 13.15n 0)
vpch pch_src 0 pwl(0 0 1n 0 1.05n {vdd} 2.9n {vdd} 2.95n 0 4.4n 0 4.45n {vdd} 6.9n {vdd} 6.95n 0 8.4n 0 8.45n {vdd}
+ 10.3n {vdd} 10.35n 0 11.8n 0 11.85n {vdd})
vsae sae_src 0 pwl(0 0 5.7n 0 5.75n {vdd} 6.8n {vdd} 6.85n 0 13.1n 0 13.15n {vdd})
vwr wr_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.8n {vdd} 2.85n 0 8.5n 0 8.55n {vdd} 10.2n {vdd} 10.25n 0)
vdin din_src 0 pwl(0 0 8.3n 0 8.35n {vdd})
rwl60 wl60_src wl60 50
rpch pch_src pch_b 50
rsae sae_src sae 50
rwr wr_src wr 50
rdin din_src din 50
rwl0 wl0 0 50
rwl1 wl1 0 50
rwl2 wl2 0 50
rwl3 wl3 0 50
rwl4 wl4 0 50
rwl5 wl5 0 50
rwl6 wl6 0 50
rwl7 wl7 0 50
rwl8 wl8 0 50
rwl9 wl9 0 50
rwl10 wl10 0 50
rwl11 wl11 0 50
rwl12 wl12 0 50
rwl13 wl13 0 50
rwl14 wl14 0 50
rwl15 wl15 0 50
rwl16 wl16 0 50
rwl17 wl17 0 50
rwl18 wl18 0 50
rwl19 wl19 0 50
rwl20 wl20 0 50
rwl21 wl21 0 50
rwl22 wl22 0 50
rwl23 wl23 0 50
rwl24 wl24 0 50
rwl25 wl25 0 50
rwl26 wl26 0 50
rwl27 wl27 0 50
rwl28 wl28 0 50
rwl29 wl29 0 50
rwl30 wl30 0 50
rwl31 wl31 0 50
rwl32 wl32 0 50
rwl33 wl33 0 50
rwl34 wl34 0 50
rwl35 wl35 0 50
rwl36 wl36 0 50
rwl37 wl37 0 50
rwl38 wl38 0 50
rwl39 wl39 0 50
rwl40 wl40 0 50
rwl41 wl41 0 50
rwl42 wl42 0 50
rwl43 wl43 0 50
rwl44 wl44 0 50
rwl45 wl45 0 50
rwl46 wl46 0 50
rwl47 wl47 0 50
rwl48 wl48 0 50
rwl49 wl49 0 50
rwl50 wl50 0 50
rwl51 wl51 0 50
rwl52 wl52 0 50
rwl53 wl53 0 50
rwl54 wl54 0 50
rwl55 wl55 0 50
rwl56 wl56 0 50
rwl57 wl57 0 50
rwl58 wl58 0 50
rwl59 wl59 0 50
rwl61 wl61 0 50
rwl62 wl62 0 50
rwl63 wl63 0 50

.control
save v(sa_q) v(sa_qb) v(vdd)
tran 5p 14.3n
let supply = v(vdd)[0]
meas tran q_at_sae0 find v(sa_q) at=5.7n
meas tran qb_at_sae0 find v(sa_qb) at=5.7n
meas tran q_read0 find v(sa_q) at=6.75n
meas tran qb_read0 find v(sa_qb) at=6.75n
meas tran q_at_sae1 find v(sa_q) at=13.1n
meas tran qb_at_sae1 find v(sa_qb) at=13.1n
meas tran q_read1 find v(sa_q) at=14.25n
meas tran qb_read1 find v(sa_qb) at=14.25n
let read0_split_mv = 1000 * (qb_at_sae0 - q_at_sae0)
let read1_split_mv = 1000 * (q_at_sae1 - qb_at_sae1)
let read0_ok = (q_read0 lt 0.2 * supply) and (qb_read0 gt 0.8 * supply)
let read1_ok = (q_read1 gt 0.8 * supply) and (qb_read1 lt 0.2 * supply)
let read_ok = read0_ok and read1_ok
print read0_split_mv read1_split_mv read0_ok read1_ok read_ok
.endc
.end
