# Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's supply,
temperature and wiring ranges: `make crossings` (the configuration `runs/crossings.toml`) on commit b0168f6,
2026-12-24, with the column as the extracted slice in all 16 columns and the periphery as schematic. The late
bench's rows set 85 C, so at every crossing it ran hot; its cold case at ss, 1.32 V was run apart with
`signoff sim runs/crossings.toml late --corner ss_high_cold --at temp=-20`.

These runs came before the driver's write stacks were moved from the latch's foot to VSS (commit fdb67c6), so
every figure here is of the earlier driver. They were not run again after that repair.

| Crossing | Process | Supply | Temperature | Wiring |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | -20 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |

Every row held at every crossing. The worst figure of each row, with the crossing that gave it:

| Block and bench | Row | Worst figure | Where | Limit |
|---|---|---|---|---|
| Driver, offset (40 samples) | offset_sigma | 7.49 mV | ff_wcs | at most 12 |
| Column and driver, write | write_ss, write_ss_hot | 0.378 ns | ss_bcs | at most 1.0 |
| Whole macro, leakage | leakage_ff | 1.492 uA | ff_wcs | at most 1.5 |
| Control and decoder, late | late_reads | 64 bits | every crossing | at least 64 |
| Control and decoder, late | late_q_hold | 0 bits | every crossing | 0 |
| Control and decoder, late | late_latch_margin | 717.7 ps | ss_bcs, 85 C | at least 150 |
| Control and decoder, late | late_latch_margin | 2127.7 ps | ss_high_cold, -20 C | at least 150 |
| Delay line, line | line_step_positive | 50.1 ps | ff_wcs | at least 1 |
| Delay line, line | line_step_split, line_step_split_hot | 127.1 mV | ff_low_hot | at least 100 |

The fast process at low supply and high temperature gives the smallest split a step adds (127.1 mV), because
the line slows there more than the cell does. The figure nearest its limit is the standby current with fast
devices and worst-case wiring, 8 nA under the limit (5 nA at the lock's own ff corner, `signoff sim signoff/daecol.toml leakage --corner ff` on
the same commit).

An earlier run of the same configuration, on the control block before the input latches stopped waiting for SAE
(2026-12-24, from a session whose commits did not land), gave the same rows met, with a latch margin of 160.8 ps
at ss_bcs, 85 C, where this run gives 717.7 ps.
