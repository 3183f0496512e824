* daecol delay line: SAE at all 16 codes into the sense-enable stage and 16 drivers
* Typed out by benches/typeout.py from benches/macro.py; edit those, not this file.
.include ../spice/daecol.spice

vsupply vdd 0 {vdd}
vclk clk_src 0 pwl(0.0000n 0 1.9750n 0 2.0250n {vdd} 5.9750n {vdd} 6.0250n 0 7.4750n 0 7.5250n {vdd} 11.4750n {vdd} 11.5250n 0 12.9750n 0 13.0250n {vdd} 16.9750n {vdd} 17.0250n 0 18.4750n 0 18.5250n {vdd} 22.4750n {vdd} 22.5250n 0 23.9750n 0 24.0250n {vdd} 27.9750n {vdd} 28.0250n 0 29.4750n 0 29.5250n {vdd} 33.4750n {vdd} 33.5250n 0 34.9750n 0 35.0250n {vdd} 38.9750n {vdd} 39.0250n 0 40.4750n 0 40.5250n {vdd} 44.4750n {vdd} 44.5250n 0 45.9750n 0 46.0250n {vdd} 49.9750n {vdd} 50.0250n 0 51.4750n 0 51.5250n {vdd} 55.4750n {vdd} 55.5250n 0 56.9750n 0 57.0250n {vdd} 60.9750n {vdd} 61.0250n 0 62.4750n 0 62.5250n {vdd} 66.4750n {vdd} 66.5250n 0 67.9750n 0 68.0250n {vdd} 71.9750n {vdd} 72.0250n 0 73.4750n 0 73.5250n {vdd} 77.4750n {vdd} 77.5250n 0 78.9750n 0 79.0250n {vdd} 82.9750n {vdd} 83.0250n 0 84.4750n 0 84.5250n {vdd} 88.4750n {vdd} 88.5250n 0)
rclk clk_src CLK 50
vtrim0 trim0_src 0 pwl(0.0000n 0 6.7250n 0 6.7750n {vdd} 12.2250n {vdd} 12.2750n 0 17.7250n 0 17.7750n {vdd} 23.2250n {vdd} 23.2750n 0 28.7250n 0 28.7750n {vdd} 34.2250n {vdd} 34.2750n 0 39.7250n 0 39.7750n {vdd} 45.2250n {vdd} 45.2750n 0 50.7250n 0 50.7750n {vdd} 56.2250n {vdd} 56.2750n 0 61.7250n 0 61.7750n {vdd} 67.2250n {vdd} 67.2750n 0 72.7250n 0 72.7750n {vdd} 78.2250n {vdd} 78.2750n 0 83.7250n 0 83.7750n {vdd})
rtrim0 trim0_src TRIM0 50
vtrim1 trim1_src 0 pwl(0.0000n 0 12.2250n 0 12.2750n {vdd} 23.2250n {vdd} 23.2750n 0 34.2250n 0 34.2750n {vdd} 45.2250n {vdd} 45.2750n 0 56.2250n 0 56.2750n {vdd} 67.2250n {vdd} 67.2750n 0 78.2250n 0 78.2750n {vdd})
rtrim1 trim1_src TRIM1 50
vtrim2 trim2_src 0 pwl(0.0000n 0 23.2250n 0 23.2750n {vdd} 45.2250n {vdd} 45.2750n 0 67.2250n 0 67.2750n {vdd})
rtrim2 trim2_src TRIM2 50
vtrim3 trim3_src 0 pwl(0.0000n 0 45.2250n 0 45.2750n {vdd})
rtrim3 trim3_src TRIM3 50

* start, as the control block drives it
xclkn clkn CLK vdd 0 sg13g2_inv_2
xstart start clkn vdd vdd 0 sg13g2_nand2_2
xcstart start 0 cparasitic c=2f

xline start TRIM0 TRIM1 TRIM2 TRIM3 line vdd 0 delay_line
xcline line 0 cparasitic c=2f

* sense-enable stage and its load, read busy held high
xsae line vdd saen sae saeb vdd 0 sae_gate
* SAE wire: 4.0 fF inside each of the 16 extracted slices, and 2 fF to the array's edge
xcsae sae 0 cparasitic c=66f
vsplit blb_low 0 {vdd-0.1}
xdrv0 vdd blb_low sae 0 0 vdd q0 qb0 vdd 0 driver
xdrv1 vdd blb_low sae 0 0 vdd q1 qb1 vdd 0 driver
xdrv2 vdd blb_low sae 0 0 vdd q2 qb2 vdd 0 driver
xdrv3 vdd blb_low sae 0 0 vdd q3 qb3 vdd 0 driver
xdrv4 vdd blb_low sae 0 0 vdd q4 qb4 vdd 0 driver
xdrv5 vdd blb_low sae 0 0 vdd q5 qb5 vdd 0 driver
xdrv6 vdd blb_low sae 0 0 vdd q6 qb6 vdd 0 driver
xdrv7 vdd blb_low sae 0 0 vdd q7 qb7 vdd 0 driver
xdrv8 vdd blb_low sae 0 0 vdd q8 qb8 vdd 0 driver
xdrv9 vdd blb_low sae 0 0 vdd q9 qb9 vdd 0 driver
xdrv10 vdd blb_low sae 0 0 vdd q10 qb10 vdd 0 driver
xdrv11 vdd blb_low sae 0 0 vdd q11 qb11 vdd 0 driver
xdrv12 vdd blb_low sae 0 0 vdd q12 qb12 vdd 0 driver
xdrv13 vdd blb_low sae 0 0 vdd q13 qb13 vdd 0 driver
xdrv14 vdd blb_low sae 0 0 vdd q14 qb14 vdd 0 driver
xdrv15 vdd blb_low sae 0 0 vdd q15 qb15 vdd 0 driver

* one column read from precharged bitlines, word 0 through the decoder
vwlen wlen_src 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0)
rwlen wlen_src wlen_b 50
xwlen wlen wlen_b vdd 0 sg13g2_inv_4
xdec 0 0 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 decoder
xcwl0 wl0 0 cparasitic c=9f
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 0 0 col_q col_qb vdd 0 column
.ic v(xcol.xb0_q)={vdd} v(xcol.xb0_qb)={0}
.ic v(xcol.xb1_q)={0} v(xcol.xb1_qb)={vdd}
.ic v(xcol.xb2_q)={0} v(xcol.xb2_qb)={vdd}
.ic v(xcol.xb3_q)={0} v(xcol.xb3_qb)={vdd}
.ic v(xcol.xb4_q)={0} v(xcol.xb4_qb)={vdd}
.ic v(xcol.xb5_q)={0} v(xcol.xb5_qb)={vdd}
.ic v(xcol.xb6_q)={0} v(xcol.xb6_qb)={vdd}
.ic v(xcol.xb7_q)={0} v(xcol.xb7_qb)={vdd}
.ic v(xcol.xb8_q)={0} v(xcol.xb8_qb)={vdd}
.ic v(xcol.xb9_q)={0} v(xcol.xb9_qb)={vdd}
.ic v(xcol.xb10_q)={0} v(xcol.xb10_qb)={vdd}
.ic v(xcol.xb11_q)={0} v(xcol.xb11_qb)={vdd}
.ic v(xcol.xb12_q)={0} v(xcol.xb12_qb)={vdd}
.ic v(xcol.xb13_q)={0} v(xcol.xb13_qb)={vdd}
.ic v(xcol.xb14_q)={0} v(xcol.xb14_qb)={vdd}
.ic v(xcol.xb15_q)={0} v(xcol.xb15_qb)={vdd}
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(col_q)={vdd} v(col_qb)={vdd}

.tran 10p 90.0n 0 20p uic
.control
save v(vdd) v(start) v(sae) v(xcol.blb)
run
let half = v(vdd)[0] / 2
let first = v(vdd)[0] - 0.05
let second = v(vdd)[0] - 0.2
* bitline slew between 50 and 200 mV of fall, past the wordline's own rise
meas tran bl_first when v(xcol.blb)=$&first fall=1
meas tran bl_second when v(xcol.blb)=$&second fall=1
let bitline_slew_mv_per_ps = 150 / ((bl_second - bl_first) * 1e12)
print bitline_slew_mv_per_ps
meas tran start_0 when v(start)=$&half rise=1 td=1.0n
meas tran sae_0 when v(sae)=$&half rise=1 td=1.0n
let sae_ps_0 = (sae_0 - start_0) * 1e12
print sae_ps_0
meas tran start_1 when v(start)=$&half rise=2 td=1.0n
meas tran sae_1 when v(sae)=$&half rise=2 td=1.0n
let sae_ps_1 = (sae_1 - start_1) * 1e12
print sae_ps_1
meas tran start_2 when v(start)=$&half rise=3 td=1.0n
meas tran sae_2 when v(sae)=$&half rise=3 td=1.0n
let sae_ps_2 = (sae_2 - start_2) * 1e12
print sae_ps_2
meas tran start_3 when v(start)=$&half rise=4 td=1.0n
meas tran sae_3 when v(sae)=$&half rise=4 td=1.0n
let sae_ps_3 = (sae_3 - start_3) * 1e12
print sae_ps_3
meas tran start_4 when v(start)=$&half rise=5 td=1.0n
meas tran sae_4 when v(sae)=$&half rise=5 td=1.0n
let sae_ps_4 = (sae_4 - start_4) * 1e12
print sae_ps_4
meas tran start_5 when v(start)=$&half rise=6 td=1.0n
meas tran sae_5 when v(sae)=$&half rise=6 td=1.0n
let sae_ps_5 = (sae_5 - start_5) * 1e12
print sae_ps_5
meas tran start_6 when v(start)=$&half rise=7 td=1.0n
meas tran sae_6 when v(sae)=$&half rise=7 td=1.0n
let sae_ps_6 = (sae_6 - start_6) * 1e12
print sae_ps_6
meas tran start_7 when v(start)=$&half rise=8 td=1.0n
meas tran sae_7 when v(sae)=$&half rise=8 td=1.0n
let sae_ps_7 = (sae_7 - start_7) * 1e12
print sae_ps_7
meas tran start_8 when v(start)=$&half rise=9 td=1.0n
meas tran sae_8 when v(sae)=$&half rise=9 td=1.0n
let sae_ps_8 = (sae_8 - start_8) * 1e12
print sae_ps_8
meas tran start_9 when v(start)=$&half rise=10 td=1.0n
meas tran sae_9 when v(sae)=$&half rise=10 td=1.0n
let sae_ps_9 = (sae_9 - start_9) * 1e12
print sae_ps_9
meas tran start_10 when v(start)=$&half rise=11 td=1.0n
meas tran sae_10 when v(sae)=$&half rise=11 td=1.0n
let sae_ps_10 = (sae_10 - start_10) * 1e12
print sae_ps_10
meas tran start_11 when v(start)=$&half rise=12 td=1.0n
meas tran sae_11 when v(sae)=$&half rise=12 td=1.0n
let sae_ps_11 = (sae_11 - start_11) * 1e12
print sae_ps_11
meas tran start_12 when v(start)=$&half rise=13 td=1.0n
meas tran sae_12 when v(sae)=$&half rise=13 td=1.0n
let sae_ps_12 = (sae_12 - start_12) * 1e12
print sae_ps_12
meas tran start_13 when v(start)=$&half rise=14 td=1.0n
meas tran sae_13 when v(sae)=$&half rise=14 td=1.0n
let sae_ps_13 = (sae_13 - start_13) * 1e12
print sae_ps_13
meas tran start_14 when v(start)=$&half rise=15 td=1.0n
meas tran sae_14 when v(sae)=$&half rise=15 td=1.0n
let sae_ps_14 = (sae_14 - start_14) * 1e12
print sae_ps_14
meas tran start_15 when v(start)=$&half rise=16 td=1.0n
meas tran sae_15 when v(sae)=$&half rise=16 td=1.0n
let sae_ps_15 = (sae_15 - start_15) * 1e12
print sae_ps_15
echo cycles = 0
.endc
.end
