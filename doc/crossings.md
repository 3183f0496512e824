# Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's supply, temperature
and wiring ranges: the configuration `runs/crossings.toml` on the circuits of commit fdb67c6, 2026-12-25, with the
column as the extracted slice in all 16 columns and the periphery as schematic. The command was that of
`make crossings` with `-j 8` in place of `-j 3` (9.3 minutes). The late bench's rows set 85 C, so at every
crossing it ran hot. Its cold case at ss, 1.32 V was run apart with
`signoff sim runs/crossings.toml late --corner ss_high_cold --at temp=-20`.

| Crossing | Process | Supply | Temperature | Wiring |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | -20 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |

Every row held at every crossing. The worst figure of each row, with the crossing that gave it:

| Block and bench | Row | Worst figure | Where | Limit |
|---|---|---|---|---|
| Driver, offset (40 samples) | offset_sigma | 7.52 mV | ff_wcs | at most 12 |
| Column and driver, write | write_ss, write_ss_hot | 0.271 ns | ss_bcs, 85 C | at most 1.0 |
| Column and driver, write (8 samples) | write_mismatch | 0 bits | every crossing | 0 |
| Whole macro, leakage | leakage_ff | 1.477 uA | ff_wcs | at most 1.5 |
| Control and decoder, late | late_reads | 64 bits | every crossing | at least 64 |
| Control and decoder, late | late_q_hold | 0 bits | every crossing | 0 |
| Control and decoder, late | late_latch_margin | 714.8 ps | ss_bcs, 85 C | at least 150 |
| Control and decoder, late | late_latch_margin | 2127.7 ps | ss_high_cold, -20 C | at least 150 |
| Delay line, line | line_step_positive | 50.4 ps | ff_wcs | at least 1 |
| Delay line, line | line_step_split, line_step_split_hot | 128.7 mV | ff_low_hot | at least 100 |

The fast process at low supply and high temperature gives the smallest split a step adds (128.7 mV), because
the line slows there more than the cell does. The figure nearest its limit is the standby current with fast
devices and worst-case wiring, 23 nA under the limit (1.480 uA at the lock's own ff corner in the CI run of
fdb67c6).

The same configuration ran on commit b0168f6 (2026-12-24), before the driver's write stacks were moved from the
latch's foot to VSS. Every row held there too, with the write at 0.378 ns (ss_bcs), leakage at 1.492 uA (ff_wcs),
a latch margin of 717.7 ps (ss_bcs, 85 C) and a step split of 127.1 mV (ff_low_hot). write_mismatch did not
exist then. An earlier run, on the control block before the input latches stopped waiting for SAE (2026-12-24,
on commits that never reached main), gave the same rows met, with a latch margin of 160.8 ps at ss_bcs,
85 C.
