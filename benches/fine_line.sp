* daecol64 fine delay: SAE at all 16 codes into the sense-enable stage and 16 drivers
* Typed out by benches/typeout64.py; edit that, not this file.

vsupply vdd 0 {vdd}
vclk clk_src 0 pwl(0.0000n 0 1.9750n 0 2.0250n {vdd} 4.4750n {vdd} 4.5250n 0 5.4750n 0 5.5250n {vdd} 7.9750n {vdd} 8.0250n 0 8.9750n 0 9.0250n {vdd} 11.4750n {vdd} 11.5250n 0 12.4750n 0 12.5250n {vdd} 14.9750n {vdd} 15.0250n 0 15.9750n 0 16.0250n {vdd} 18.4750n {vdd} 18.5250n 0 19.4750n 0 19.5250n {vdd} 21.9750n {vdd} 22.0250n 0 22.9750n 0 23.0250n {vdd} 25.4750n {vdd} 25.5250n 0 26.4750n 0 26.5250n {vdd} 28.9750n {vdd} 29.0250n 0 29.9750n 0 30.0250n {vdd} 32.4750n {vdd} 32.5250n 0 33.4750n 0 33.5250n {vdd} 35.9750n {vdd} 36.0250n 0 36.9750n 0 37.0250n {vdd} 39.4750n {vdd} 39.5250n 0 40.4750n 0 40.5250n {vdd} 42.9750n {vdd} 43.0250n 0 43.9750n 0 44.0250n {vdd} 46.4750n {vdd} 46.5250n 0 47.4750n 0 47.5250n {vdd} 49.9750n {vdd} 50.0250n 0 50.9750n 0 51.0250n {vdd} 53.4750n {vdd} 53.5250n 0 54.4750n 0 54.5250n {vdd} 56.9750n {vdd} 57.0250n 0)
rclk clk_src clk 50
vtrim0 trim0_src 0 pwl(0.0000n 0 4.9750n 0 5.0250n {vdd} 8.4750n {vdd} 8.5250n 0 11.9750n 0 12.0250n {vdd} 15.4750n {vdd} 15.5250n 0 18.9750n 0 19.0250n {vdd} 22.4750n {vdd} 22.5250n 0 25.9750n 0 26.0250n {vdd} 29.4750n {vdd} 29.5250n 0 32.9750n 0 33.0250n {vdd} 36.4750n {vdd} 36.5250n 0 39.9750n 0 40.0250n {vdd} 43.4750n {vdd} 43.5250n 0 46.9750n 0 47.0250n {vdd} 50.4750n {vdd} 50.5250n 0 53.9750n 0 54.0250n {vdd})
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 pwl(0.0000n 0 8.4750n 0 8.5250n {vdd} 15.4750n {vdd} 15.5250n 0 22.4750n 0 22.5250n {vdd} 29.4750n {vdd} 29.5250n 0 36.4750n 0 36.5250n {vdd} 43.4750n {vdd} 43.5250n 0 50.4750n 0 50.5250n {vdd})
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 pwl(0.0000n 0 15.4750n 0 15.5250n {vdd} 29.4750n {vdd} 29.5250n 0 43.4750n 0 43.5250n {vdd})
rtrim2 trim2_src trim2 50
vtrim3 trim3_src 0 pwl(0.0000n 0 29.4750n 0 29.5250n {vdd})
rtrim3 trim3_src trim3 50

* START as the replica's trip inverter drives it
xclkn clkn clk vdd 0 sg13g2_inv_2
xstart start clkn vdd 0 sg13g2_inv_2
xcstart start 0 cparasitic c=2f

xline start trim0 trim1 trim2 trim3 line vdd 0 fine_delay
xcline line 0 cparasitic c=2f

* sense-enable stage and its load, read busy held high
xsae line vdd saen sae saeb vdd 0 sae_gate
* SAE wire: 4.0 fF inside each of the 16 slices, and 2 fF to the array's edge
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

.tran 10p 58.0n 0 20p
.control
save v(vdd) v(start) v(line) v(sae)
run
let half = v(vdd)[0] / 2
meas tran start_0 when v(start)=$&half rise=1 td=1.0n
meas tran sae_0 when v(sae)=$&half rise=1 td=1.0n
meas tran stop_0 when v(start)=$&half fall=1 td=1.0n
meas tran reset_0 when v(line)=$&half fall=1 td=1.0n
let sae_ps_0 = (sae_0 - start_0) * 1e12
print sae_ps_0
meas tran start_1 when v(start)=$&half rise=2 td=1.0n
meas tran sae_1 when v(sae)=$&half rise=2 td=1.0n
meas tran stop_1 when v(start)=$&half fall=2 td=1.0n
meas tran reset_1 when v(line)=$&half fall=2 td=1.0n
let sae_ps_1 = (sae_1 - start_1) * 1e12
print sae_ps_1
meas tran start_2 when v(start)=$&half rise=3 td=1.0n
meas tran sae_2 when v(sae)=$&half rise=3 td=1.0n
meas tran stop_2 when v(start)=$&half fall=3 td=1.0n
meas tran reset_2 when v(line)=$&half fall=3 td=1.0n
let sae_ps_2 = (sae_2 - start_2) * 1e12
print sae_ps_2
meas tran start_3 when v(start)=$&half rise=4 td=1.0n
meas tran sae_3 when v(sae)=$&half rise=4 td=1.0n
meas tran stop_3 when v(start)=$&half fall=4 td=1.0n
meas tran reset_3 when v(line)=$&half fall=4 td=1.0n
let sae_ps_3 = (sae_3 - start_3) * 1e12
print sae_ps_3
meas tran start_4 when v(start)=$&half rise=5 td=1.0n
meas tran sae_4 when v(sae)=$&half rise=5 td=1.0n
meas tran stop_4 when v(start)=$&half fall=5 td=1.0n
meas tran reset_4 when v(line)=$&half fall=5 td=1.0n
let sae_ps_4 = (sae_4 - start_4) * 1e12
print sae_ps_4
meas tran start_5 when v(start)=$&half rise=6 td=1.0n
meas tran sae_5 when v(sae)=$&half rise=6 td=1.0n
meas tran stop_5 when v(start)=$&half fall=6 td=1.0n
meas tran reset_5 when v(line)=$&half fall=6 td=1.0n
let sae_ps_5 = (sae_5 - start_5) * 1e12
print sae_ps_5
meas tran start_6 when v(start)=$&half rise=7 td=1.0n
meas tran sae_6 when v(sae)=$&half rise=7 td=1.0n
meas tran stop_6 when v(start)=$&half fall=7 td=1.0n
meas tran reset_6 when v(line)=$&half fall=7 td=1.0n
let sae_ps_6 = (sae_6 - start_6) * 1e12
print sae_ps_6
meas tran start_7 when v(start)=$&half rise=8 td=1.0n
meas tran sae_7 when v(sae)=$&half rise=8 td=1.0n
meas tran stop_7 when v(start)=$&half fall=8 td=1.0n
meas tran reset_7 when v(line)=$&half fall=8 td=1.0n
let sae_ps_7 = (sae_7 - start_7) * 1e12
print sae_ps_7
meas tran start_8 when v(start)=$&half rise=9 td=1.0n
meas tran sae_8 when v(sae)=$&half rise=9 td=1.0n
meas tran stop_8 when v(start)=$&half fall=9 td=1.0n
meas tran reset_8 when v(line)=$&half fall=9 td=1.0n
let sae_ps_8 = (sae_8 - start_8) * 1e12
print sae_ps_8
meas tran start_9 when v(start)=$&half rise=10 td=1.0n
meas tran sae_9 when v(sae)=$&half rise=10 td=1.0n
meas tran stop_9 when v(start)=$&half fall=10 td=1.0n
meas tran reset_9 when v(line)=$&half fall=10 td=1.0n
let sae_ps_9 = (sae_9 - start_9) * 1e12
print sae_ps_9
meas tran start_10 when v(start)=$&half rise=11 td=1.0n
meas tran sae_10 when v(sae)=$&half rise=11 td=1.0n
meas tran stop_10 when v(start)=$&half fall=11 td=1.0n
meas tran reset_10 when v(line)=$&half fall=11 td=1.0n
let sae_ps_10 = (sae_10 - start_10) * 1e12
print sae_ps_10
meas tran start_11 when v(start)=$&half rise=12 td=1.0n
meas tran sae_11 when v(sae)=$&half rise=12 td=1.0n
meas tran stop_11 when v(start)=$&half fall=12 td=1.0n
meas tran reset_11 when v(line)=$&half fall=12 td=1.0n
let sae_ps_11 = (sae_11 - start_11) * 1e12
print sae_ps_11
meas tran start_12 when v(start)=$&half rise=13 td=1.0n
meas tran sae_12 when v(sae)=$&half rise=13 td=1.0n
meas tran stop_12 when v(start)=$&half fall=13 td=1.0n
meas tran reset_12 when v(line)=$&half fall=13 td=1.0n
let sae_ps_12 = (sae_12 - start_12) * 1e12
print sae_ps_12
meas tran start_13 when v(start)=$&half rise=14 td=1.0n
meas tran sae_13 when v(sae)=$&half rise=14 td=1.0n
meas tran stop_13 when v(start)=$&half fall=14 td=1.0n
meas tran reset_13 when v(line)=$&half fall=14 td=1.0n
let sae_ps_13 = (sae_13 - start_13) * 1e12
print sae_ps_13
meas tran start_14 when v(start)=$&half rise=15 td=1.0n
meas tran sae_14 when v(sae)=$&half rise=15 td=1.0n
meas tran stop_14 when v(start)=$&half fall=15 td=1.0n
meas tran reset_14 when v(line)=$&half fall=15 td=1.0n
let sae_ps_14 = (sae_14 - start_14) * 1e12
print sae_ps_14
meas tran start_15 when v(start)=$&half rise=16 td=1.0n
meas tran sae_15 when v(sae)=$&half rise=16 td=1.0n
meas tran stop_15 when v(start)=$&half fall=16 td=1.0n
meas tran reset_15 when v(line)=$&half fall=16 td=1.0n
let sae_ps_15 = (sae_15 - start_15) * 1e12
print sae_ps_15

* steps, and the reset from START's fall
let min_step_ps = sae_ps_1 - sae_ps_0
let max_step_ps = min_step_ps
let reset_ps = (reset_0 - stop_0) * 1e12
let step = sae_ps_1 - sae_ps_0
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_1 - stop_1) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_2 - sae_ps_1
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_2 - stop_2) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_3 - sae_ps_2
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_3 - stop_3) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_4 - sae_ps_3
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_4 - stop_4) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_5 - sae_ps_4
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_5 - stop_5) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_6 - sae_ps_5
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_6 - stop_6) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_7 - sae_ps_6
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_7 - stop_7) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_8 - sae_ps_7
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_8 - stop_8) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_9 - sae_ps_8
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_9 - stop_9) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_10 - sae_ps_9
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_10 - stop_10) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_11 - sae_ps_10
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_11 - stop_11) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_12 - sae_ps_11
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_12 - stop_12) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_13 - sae_ps_12
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_13 - stop_13) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_14 - sae_ps_13
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_14 - stop_14) * 1e12
if reset > reset_ps
  let reset_ps = reset
end
let step = sae_ps_15 - sae_ps_14
if step < min_step_ps
  let min_step_ps = step
end
if step > max_step_ps
  let max_step_ps = step
end
let reset = (reset_15 - stop_15) * 1e12
if reset > reset_ps
  let reset_ps = reset
end

* code 0 at the line's own output
meas tran line_0 when v(line)=$&half rise=1 td=1.0n
let line_code0_ps = (line_0 - start_0) * 1e12
let sae_code0_ps = sae_ps_0
let code15_ps = sae_ps_15 - sae_ps_0
let mean_step_ps = code15_ps / 15
print sae_code0_ps line_code0_ps min_step_ps max_step_ps mean_step_ps code15_ps reset_ps
.endc
.end
