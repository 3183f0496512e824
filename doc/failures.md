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

## Spurious access at power-up

The first read of a probe, 1 ns after the supply came up, often showed no sense enable. With the transient
starting from the presets, the read-busy flop came up set, so the delay line ran and its capture reset the flop
across the first clock edge. The benches now preset the flop, SAE and the capture path to their idle state along
with the cells, the bitlines and the driver nodes.

## First read lost in mismatch samples

In the split bench's mismatch samples at ss cold, the code-15 probe failed in most samples, so the search gave
no code. The first read at 1 ns never raised the clock gate GO. ngspice does not hold the `.ic` values of nodes inside the
kit cells at the first time point, so the clock gate's buffer, the delay gates and the input latches came up
half-way: PCH_B rose to about 0.4 V for 0.3 ns, which closed the input latches, and they reopened only 0.2 ns
before the edge, too late for the hold gates to pass CEN at ss. The benches now preset every node of the control
block to its idle state, and the input latches and their hold gates to the first cycle's inputs, so the first
cycle no longer depends on the latches passing it. In a sample deck at ss cold the control block settles by
0.3 ns and the latches are open from 0.5 ns on, and the code-15 probe reads right in the samples tried; the first
edge stays at 1 ns.

## Code 15 did not fit the cycle at ss

At ss cold a read at code 15 ended 3.9 ns after the clock, and the precharge began only 0.9 ns later, after the
next edge, so the next read used the old address. Two parts of the interlock were slow. A NOR4 with four stacked
PMOS formed the precharge OR and took 0.9 ns to release, and a long delay gate held RBUSY 0.8 ns after SAE. The
OR is now two NOR2 and a NAND2 into a buffer, and the capture delay is the shortest kit delay gate, which still
covers the driver's resolve and the output latch at ss. The delay line's starving devices were widened from 0.6
to 0.85 um, which shortened a step from 133 to 122 ps at ss cold. Code 15 then ends its read 2.9 ns after the clock
at ss cold and 3.0 ns at ss hot.

## Code 0 sense enable after the wordline

With the read's wordline timed from RBUSY alone, SAE at code 0 came only about 90 ps ahead of the wordline
reaching 0.35 V at typical, which left little for the corners where the delay line is slow against the decoder. A
code-0 read that sees real split can pass, and the calibration then ends in error.
The read's wordline enable now also waits for a delay gate on RBUSY. RBUSY itself still ends the wordline, so the
read cannot restart when RBUSY clears ahead of its delayed copy.

## Standby current over the limit

The macro draws 2.39 uA at ff, 1.32 V, 85 C against 1.5 uA. The control block's kit cells draw 1.11 uA of it (22
input latches, 22 hold delay gates, 16 output latches and the large drivers), the 16 columns 0.73 uA, and the
decoder and delay line 0.27 uA. Own latches and hold gates with longer-channel PMOS, at a quarter of the kit cells'
leakage, were drawn as a next attempt but are not in the macro yet; with them the estimate is about 1.8 uA, so
the drivers and the bit cell's widths have to follow.

## Latched inputs only 0.1 ns ahead of the edge after a code-15 read

With the benches at reltol 1e-3 (tried for speed), the late bench at ss, 85 C moved all 16 Q bits in its write
cycle. The read before the write ended late: at code 15 its precharge came back 4.2 ns after the clock, the
input latches opened only then (they waited for PCH_B), and WE reached its latch output 0.77 ns later, after the
next edge, so the read-busy flop took the stale read request and ran a read inside the write. At reltol 1e-4 the
same run passed, but with WE settled only about 0.1 ns ahead of the edge. The latches waited for the delayed
wordline enable that only the precharge needs. They now open once CLK, the clock gate, RBUSY, SAE and WLEN are
low; with WLEN low no wordline can rise and WR is low, whatever the latches pass. The late bench now prints
latch_margin_ps, the least time from the last latched input settling to the edge that uses it, held by an own
row at ss, 85 C.
