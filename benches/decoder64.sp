* daecol64 decoder: a selected row and the replica row from WLEN, every wordline loaded as a row
* Typed out by benches/typeout64.py; edit that, not this file.

vsupply vdd 0 {vdd}

* address 0, then word 45 well ahead of WLEN
va_l0 a_l0_src 0 pwl(0.0000n 0 0.4750n 0 0.5250n {vdd})
ra_l0 a_l0_src a_l0 50
va_l1 a_l1_src 0 pwl(0.0000n 0)
ra_l1 a_l1_src a_l1 50
va_l2 a_l2_src 0 pwl(0.0000n 0 0.4750n 0 0.5250n {vdd})
ra_l2 a_l2_src a_l2 50
va_l3 a_l3_src 0 pwl(0.0000n 0 0.4750n 0 0.5250n {vdd})
ra_l3 a_l3_src a_l3 50
va_l4 a_l4_src 0 pwl(0.0000n 0)
ra_l4 a_l4_src a_l4 50
va_l5 a_l5_src 0 pwl(0.0000n 0 0.4750n 0 0.5250n {vdd})
ra_l5 a_l5_src a_l5 50
vwlen wlen_src 0 pwl(0.0000n 0 2.4750n 0 2.5250n {vdd} 3.9750n {vdd} 4.0250n 0)
rwlen wlen_src wlen 50

xdec a_l0 a_l1 a_l2 a_l3 a_l4 a_l5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 rwl vdd 0 decoder64

* a row of 16 column slices on every wordline, 3.0 fF of gate and wire a slice and 1 fF in the top
xcwl0 wl0 0 cparasitic c=49f
xcwl1 wl1 0 cparasitic c=49f
xcwl2 wl2 0 cparasitic c=49f
xcwl3 wl3 0 cparasitic c=49f
xcwl4 wl4 0 cparasitic c=49f
xcwl5 wl5 0 cparasitic c=49f
xcwl6 wl6 0 cparasitic c=49f
xcwl7 wl7 0 cparasitic c=49f
xcwl8 wl8 0 cparasitic c=49f
xcwl9 wl9 0 cparasitic c=49f
xcwl10 wl10 0 cparasitic c=49f
xcwl11 wl11 0 cparasitic c=49f
xcwl12 wl12 0 cparasitic c=49f
xcwl13 wl13 0 cparasitic c=49f
xcwl14 wl14 0 cparasitic c=49f
xcwl15 wl15 0 cparasitic c=49f
xcwl16 wl16 0 cparasitic c=49f
xcwl17 wl17 0 cparasitic c=49f
xcwl18 wl18 0 cparasitic c=49f
xcwl19 wl19 0 cparasitic c=49f
xcwl20 wl20 0 cparasitic c=49f
xcwl21 wl21 0 cparasitic c=49f
xcwl22 wl22 0 cparasitic c=49f
xcwl23 wl23 0 cparasitic c=49f
xcwl24 wl24 0 cparasitic c=49f
xcwl25 wl25 0 cparasitic c=49f
xcwl26 wl26 0 cparasitic c=49f
xcwl27 wl27 0 cparasitic c=49f
xcwl28 wl28 0 cparasitic c=49f
xcwl29 wl29 0 cparasitic c=49f
xcwl30 wl30 0 cparasitic c=49f
xcwl31 wl31 0 cparasitic c=49f
xcwl32 wl32 0 cparasitic c=49f
xcwl33 wl33 0 cparasitic c=49f
xcwl34 wl34 0 cparasitic c=49f
xcwl35 wl35 0 cparasitic c=49f
xcwl36 wl36 0 cparasitic c=49f
xcwl37 wl37 0 cparasitic c=49f
xcwl38 wl38 0 cparasitic c=49f
xcwl39 wl39 0 cparasitic c=49f
xcwl40 wl40 0 cparasitic c=49f
xcwl41 wl41 0 cparasitic c=49f
xcwl42 wl42 0 cparasitic c=49f
xcwl43 wl43 0 cparasitic c=49f
xcwl44 wl44 0 cparasitic c=49f
xcwl45 wl45 0 cparasitic c=49f
xcwl46 wl46 0 cparasitic c=49f
xcwl47 wl47 0 cparasitic c=49f
xcwl48 wl48 0 cparasitic c=49f
xcwl49 wl49 0 cparasitic c=49f
xcwl50 wl50 0 cparasitic c=49f
xcwl51 wl51 0 cparasitic c=49f
xcwl52 wl52 0 cparasitic c=49f
xcwl53 wl53 0 cparasitic c=49f
xcwl54 wl54 0 cparasitic c=49f
xcwl55 wl55 0 cparasitic c=49f
xcwl56 wl56 0 cparasitic c=49f
xcwl57 wl57 0 cparasitic c=49f
xcwl58 wl58 0 cparasitic c=49f
xcwl59 wl59 0 cparasitic c=49f
xcwl60 wl60 0 cparasitic c=49f
xcwl61 wl61 0 cparasitic c=49f
xcwl62 wl62 0 cparasitic c=49f
xcwl63 wl63 0 cparasitic c=49f
* the replica row carries a row's load and the 12 replica cells' access gates
xcrwl rwl 0 cparasitic c=73.9f

.tran 5p 5.5n
.control
save v(vdd) v(a_l0) v(wlen) v(wl45) v(rwl) v(wl0) v(xdec.pl5) v(xdec.ph5) v(xdec.pl0) v(xdec.ph0)
run
let half = v(vdd)[0] / 2
* predecode settled: the new lines up and the old ones down
meas tran address when v(a_l0)=$&half rise=1
meas tran low_up when v(xdec.pl5)=$&half rise=1
meas tran high_up when v(xdec.ph5)=$&half rise=1
meas tran low_down when v(xdec.pl0)=$&half fall=1
meas tran high_down when v(xdec.ph0)=$&half fall=1
let settled = max(max(low_up, high_up), max(low_down, high_down))
let predecode_ps = (settled - address) * 1e12
print predecode_ps

* the selected row and the replica row
meas tran wlen_up when v(wlen)=$&half rise=1
meas tran wlen_down when v(wlen)=$&half fall=1
meas tran wl_up when v(wl45)=$&half rise=1
meas tran wl_down when v(wl45)=$&half fall=1
meas tran rwl_up when v(rwl)=$&half rise=1
let wl_delay_ps = (wl_up - wlen_up) * 1e12
let wl_fall_ps = (wl_down - wlen_down) * 1e12
let rwl_after_wl_ps = (rwl_up - wl_up) * 1e12
print wl_delay_ps wl_fall_ps rwl_after_wl_ps

* the old word's row stays shut
meas tran old_peak max v(wl0) from=2.0n to=4.5n
let wl_unselected_mv = old_peak * 1e3
print wl_unselected_mv
.endc
.end
