# Design failures

Each entry is a failure met while building daecol, with its cause and the fix.

## Control block dead inside the macro

In the first macro run every node of the control block sat between 0.1 and 0.6 V, while the same block alone
switched normally. ngspice loses the supply connection of a subcircuit with more than 100 ports once any
`.param` is defined, and signoff always defines `vdd`. The control block had 101 ports. GO, which nothing
outside the block reads, became an inner net, and the block now has 100 ports. Keep every subcircuit at
100 ports or fewer.

## Operating point of a preset array

With the cells and output latches preset by `.ic`, the operating point of the whole macro spent minutes in gmin
and source stepping. The macro benches start the transient from the presets (`uic`) and let the periphery
settle in the first nanosecond before the first clock edge.
