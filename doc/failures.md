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

## Implants merged between the bit cells and the driver

In the first drawing of the slice the pSD of the lowest cells' pull-ups and of the driver's PMOS taps stood 0.14 um
apart, and Magic filled the gap, which put pSD within 0.1 um of the lowest pull-down's N+ area (pSD.d). The driver
was moved 0.4 um down.

## Latch nodes shorted to the foot

LVS of the slice reported SA_Q shorted to SA_QB. The generator's drain strips on the 2 um latch devices reach to
within 0.07 um of the diffusion edge, and the foot bar touched them. The foot bar now runs 0.21 um below the strips.

## VSS vias of abutted slices too close

With the VSS lines at the slice edges touching, two abutted slices put their VSS vias 0.03 um apart (V1.b), and
staggering them in y ran into the pull-down drain pads (M1.b). The vias now sit 0.105 um inside each edge line,
which took the pitch from 3.97 to 4.18 um. The VSS Metal1 rows run to the slice edge so that neighbours join;
without that, the second slice of the pair reached VSS only through the substrate and LVS failed.

## Metal1 in the bit cell

The storage-node strap was 0.15 um wide (M1.a) and the cross-coupling link ran 0.12 um from the pull-up drain pads
(M1.b). Widening the strap and moving the link raised the cell from 2.01 to 2.065 um.

## Latch nodes split from the driver's outputs

In the first redrawing of the driver schematic the Q and QB pins were not wired to the latch, so xschem named the
latch nodes net1 and net2, apart from Q and QB. Comparing the netlist with the one before the redrawing showed it,
and labels on the cross-coupling wires mended it. Every leaf's netlist is now the same as before, byte for byte.

## Read wordline outlived its sense enable

At ss, -20 C, code 4, a read's wordline fell 0.59 ns after SAE, so the selected cells pulled the low bitline to
ground (-66 mV) in every read and the precharge restored the whole swing. WLEN fell 0.19 ns after SAE through
four gates, and the decoder took another 0.4 ns through the WLEN-gated high predecode, its driver, the row NAND
and the wordline driver. SAE itself rose in 0.30 ns from one inv_8 into 16 footers and 32 pass gates, so the
latch began to resolve while its access devices still tied it to the bitlines.

The decoder's predecode is now static and each row is a NAND3 of WLEN and the two predecode lines, so a
wordline follows WLEN by two gates. WLEN is the NAND of SAEN (the sense-enable NAND) and the access term into a
rail driver, while SAE comes from SAEN through a taper of three inverters into two own drivers, so the
wordline's fall starts one gate ahead of SAE. At the end of a read SAEN rises one gate after RBUSY falls, ahead
of the access term's own RBUSY input, which would pulse WLEN, so the sense-enable NAND takes RBUSY through a
buffer. A first version drove WLEN from two a21oi gates directly, and their stacked pull-down gave WLEN a
240 ps fall, so the wordline still ended 0.50 ns after SAE.

The sense bench (`signoff sim signoff/daecol.toml sense --corner ss`, code 4, schematic) now gives:

| Figure | ss, -20 C | ss, 85 C |
|---|---|---|
| SAE 10 to 90% | 120 ps | 139 ps |
| Wordline 50% fall after SAE 50% | 82 ps | 83 ps |
| Lowest bitline in a read | 552 mV | 504 mV |
| Code-0 SAE ahead of the wordline at 0.35 V | 837 ps | 838 ps |
| Access, two reads | 2.133 ns | 2.165 ns |

Because SAEN now cuts the wordline off, the split no longer grows while SAE is still rising, and the lowest
codes lose their margin. The access bench at ss (schematic) now fails code 3 and trims to 5 (first build: 2
and 4), which puts the access at 2.249 ns cold and 2.281 ns hot (first build 2.145 and 2.152 ns). At ff, code 4
reads 24 of 32 bits in the sense bench, because its wordline is cut off at about 0.45 V, so the fast corners
will calibrate to a higher code as well.

## Output latch too slow to reset

In the third standby attempt the output latch was a NOR latch of small long-channel devices. A read that reset
Q came 0.33 ns late at ss, 85 C (access 2.46 ns in the sense bench), because qn rose only through the latch's
reset NMOS and then a series pair of 0.3 um PMOS. A series pair gated by SAEB and SA_Q now raises qn directly,
both devices off in standby, and the access is back to 2.17 ns.

## Standby current, attempts 2 and 3

Attempt 2 replaced the 22 input latches (kit dlhq) and their hold delay gates (kit dlygate4sd1) with own leaves:
a clocked-inverter latch with a keeper, driven by one shared enable and its complement, and two slow
inverters with a stacked NMOS and a long PMOS. In this kit a longer channel cuts PMOS leakage (0.13 um 4.3 nA/um,
0.2 um 1.0 nA/um at ff, 85 C) but raises NMOS leakage (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um), so the
leaves use long PMOS, minimum-length NMOS and stacks. The faster SAE stage and WLEN driver first cost 0.06 uA in kit cells (an inv_16 and an inv_8).
`signoff sim signoff/daecol.toml leakage --corner ff` gave 1.89 uA (control 0.69 uA).

Attempt 3 added an own output latch with its set and reset PMOS stacked and off in standby, own drivers with
L 0.2 um PMOS for SAE, WLEN, PCH_B and WR, a wordline driver with an L 0.3 um PMOS, predecode gates with L 0.18 um
PMOS, smaller kit gates where they drive little (clock gate, START, precharge complement), and hold delays in
place of two kit delay gates. The same run gives 1.495 uA, against 1.5 uA. Split by supply in a copy of that
deck: control 0.359 uA, decoder 0.106 uA, delay line 0.135 uA, and 0.895 uA for the 16 columns and the bench's
16 Q loads. The control is still over its 0.25 uA share (output latches 66 nA, sense-enable stage 63 nA, input
latches 41 nA, the other kit gates and the read-busy flop most of the rest), and the margin to the limit is 5 nA.

## Latched address late again after the standby attempts

With the own input latches of the third standby attempt, the late bench at ss, 85 C gave a latch margin of
145 ps against its own row's 150 ps. After the code-15 read, SAE fell about 0.5 ns after RBUSY, the latches
opened 0.37 ns after that through the idle gates and their shared enable, and the long-channel latch then took
0.4 ns to drive the predecode gates on A_L0. Nothing that the latches feed acts while SAE is still high once RBUSY
and WLEN are low (the decoder waits for WLEN, the drivers' write pair for WR, and CEN and WE are sampled at the
next edge), so the latches no longer wait for SAE.

## Consecutive writes stored the previous data

After the third standby attempt, the calibrated bench at ss (schematic column, trim 5) read 264 of 512 bits and
moved 128 Q bits in writes: from word 1 on, every write stored the data of the write before it. The kit output
latch in place of the own one gave the same wrong writes. In the macro as merged, with the extracted slice and
the input latches no longer waiting for SAE (above), a deck of the pattern's first six writes and six reads at
ss read 96 of 96 bits with no Q bit moving in a write, and three writes and reads at tt were right too; the
sign-off run's pattern and calibrated benches are the full check. Which of the two changes cured it was not
isolated.

## Read wordline end on the extracted slice

The read's wordline, 137.7 ps after SAE at ss on the schematic column, falls 174.5 ps after it on the extracted
slice (sign-off run of 6b33aa8), against the own row's 150 ps. Each slice carries 1.94 fF of wordline wire, so
the 16 slices add about 31 fF that the schematic's 9 fF estimate left out, and the wordline driver and the WLEN
rail driver were sized for the lighter load.

The second attempt widened the wordline driver's NMOS from 1.2 to 2.4 um and the row NAND3's WLEN PMOS from 1 to
2 um, both on in standby, so they add no subthreshold leakage. The sense bench on the extracted slice at trim 6
(`signoff sim signoff/daecol.toml sense --corner ss --at trim=6`, and `--corner ff`) gives:

| Figure | before, ss | after, ss | before, ff | after, ff |
|---|---|---|---|---|
| Wordline 50% fall after SAE 50% | 175.3 ps | 78.2 ps | 48.0 ps | 6.5 ps |
| Access, two reads | 2.3759 ns | 2.3788 ns | 1.0965 ns | 1.1022 ns |
| Code-0 SAE ahead of the wordline at 0.35 V | 841.3 ps | 841.1 ps | 378.3 ps | 378.3 ps |

leakage_ff went from 1.489 to 1.4949 uA (`signoff sim signoff/daecol.toml leakage --corner ff`), under the 1.5
uA limit with 5 nA to spare. A variant that also widened the rail driver's NMOS from 6 to 9 um (WLEN, PCH_B and
WR) gave 59.8 ps at ss but 1.4991 uA, and at ff its wordline was cut off before half the supply at trim 6, which
the wordline-end measure then could not time; the measure now times such a cut-off wordline at half of its own
peak. In the CI run of fdb67c6 the row held at every corner, 77.5 ps at the worst (ss).

## Writes lost in mismatch at the low supply, cold

`make recal` (runs/recal.py at 1c07d11, 2026-12-25) calibrated mismatch sample 1 at ss, 1.32 V, 85 C (trim 6)
and ran the pattern with that code at 1.08 V, -20 C: 428 of 512 bits. The sample read all 512 at its own point,
and its split at the check point was 165.3 mV, so the code was not at fault. The run's waveforms showed DIN right
at every write, yet in six columns the driver pulled the wrong bitline low: in column 2, BL sat 34 mV under BLB
0.2 ns after WR rose, before the wordline had opened the cell, with DIN high. The write pairs (two 0.5 um NMOS in
series) pulled from the latch's foot, which the 4 um latch pair and the 1 um write footer share, so they only
tipped a latch that then resolved with its own offset and, once the wordline rose, with the cell's old data.
The write bench at ss, 1.08 V, -20 C with 8 mismatch samples
(`signoff sim signoff/daecol.toml write --corner ss --at vdd=1.08 --at temp=-20 --samples 8`) left 1 to 4 bits
unwritten in every sample. No bench in CI ran a write in mismatch, so CI did not see it. The symptom matches the
earlier "Consecutive writes stored the previous data" at ss (the old data was the previous write's there too);
that netlist was not rerun to confirm it.

Fix: the write stacks' sources go straight to VSS (a Metal3 rail across the driver, down to the slice's VSS edge
lines) instead of the foot. The same bench then wrote every bit in all 8 samples, in 0.276 to 0.294 ns from the
wordline (0.266 ns without mismatch, 0.376 ns before), sf with 8 samples too; leakage_ff went from 1.4949 to 1.4802
uA (`signoff sim ... leakage --corner ff`), all on the extracted slice. The slice stays DRC and LVS clean
(`signoff run signoff/column.toml`). The own row write_mismatch holds it: no bit unwritten in 8 samples at ss and
at sf.

The same run printed q_write_changes = 16, although no Q bit moved in a write: the count compared Q in a write
cycle with the last read's expected word, so column 12's wrong read, held through the 16 writes after it, counted
again in each. A move is now a bit that differs from Q at the end of the cycle before; on that run's waveforms
the count is 0 and correct_bits stays 428 (tests/test_measure.py holds both cases).

## Line table shifted by one code in a mismatch sample

In the split bench's first mismatch sample, the model's t_sae at code 0 came out 2.3 ns before the clock edge.
The line deck, which the command benches now run for the model's SAE table, counted START's rising edges from
time 0, and in that sample START glitched high at the first time point as the supply came up, so every START
time belonged to the code before. Codes 1 to 15 came out right only because each period cancelled in the
differences. The deck now counts edges from half way to the first clock edge (`td` in its measures), and the model
rejects a table whose code 0 fires before the clock edge.

## Calibration logic missed setup at the slow corner

The first daecol_cal compared the macro's Q with the expected word in the cycle that Q arrived. With Q budgeted
at 3.5 ns after the edge, the path from macro_q through the 16-bit compare into the search's registers had
-0.415 ns of setup slack at the slow Liberty corner with the 5% derate (cal_flow). Telling synthesis the short
budget, and taking the port buffers out, left it at -0.415 and -0.307 ns. The logic now registers Q first and
compares the registered copy a cycle later, one more cycle a code, and the flow gave +0.726 ns of setup slack
with that budget.

## Model's failing code against the transistors at sf

The first full run of the benches on the model gave code 4 at sf, where the transistors still failed at code 5,
so the check of f + 1 failed. The model took every driver's offset as 0 in a run without mismatch, but the drawn
driver has a systematic offset in the macro: bisected with its bitlines held near the precharge level, every
column flips at -6 to -11 mV (BL below BLB still reads 1) at the five corners, while the schematic driver alone
averages 0.1 mV over 40 samples. At sf, code 5 fires only 9 ps into the bitline ramp (a split of 8 mV), so the
offset decides the read. The offsets are now measured in the macro at every corner, and the model gives code 5
at sf. The margin there stays under 1 mV: with the offsets bisected at code 0 instead of code 8 (tried to save
time), every sf column came out at -6.25 mV instead of -8.75 or -6.25 mV, and the model fell back to code 4. The
benches keep code 8.

## Resolve deck in a mismatch sample

The driver's resolve deck ran its smallest split at 25 mV. In mismatch sample 6 at ss that driver saw 17.6 mV at
SAE and its Q node never fell, so the measure failed and the split bench with it (the other latch node was not
saved, so whether the driver resolved the wrong way or not at all is not known). The deck's splits now
run from 50 to 400 mV, well past any offset seen.

## Systematic offset of the driver in the macro, and the model at the foot of the ramp

Every driver flipped at -8.75 mV in the macro at tt (BL below BLB still read 1), with the schematic column and with
the extracted one alike, while the driver alone averages 0.1 mV. The slice was not the cause. The output latch's
reset assist M20 hangs a gate on SA_Q that SA_QB does not have, so the driver's SA_Q node is the heavier one. A
dummy PMOS (0.5u/0.13u, gate on SA_QB, source and drain on VDD) balanced it: the offsets bench read -1.25 to
+1.25 mV at the five corners (one bisection step either side of zero), and Q's edges moved by under 1 ps. A 0.6u
dummy overshot to +1.6 mV, since M20 turns on with its drain off VDD and holds less gate charge than its size
suggests.

With the offset centred, the calibrated bench failed its check at tt, ss, ff and sf: the transistors read every
bit right at the model's failing code. The old offset had made stored-0 reads need about 9 mV, so the failing
code sat well below the ramp. Without it the failing code is the last one whose SAE comes before the foot of the
bitline ramp, and code 4 lands within 40 ps of the foot at every corner (the split at SAE 50% is 0.2 to 1.8 mV
there, and the driver decides during SAE's rise, later still). The model's straight ramp, fitted between 20 and
150 mV, starts 40 to 80 ps after the real foot, so it put code 4 at -25 to -68 mV and called it failing. A lower
fit window alone does not help, because the ramp keeps bending up to 150 mV. The model needs a foot and the
driver's decision delay before the dummy can go back in, so the design keeps the old latch and offset_mean stays
listed.

The model now has the foot and decides at the decision instant, and the check judges in millivolts, so the dummy
is back (0.42 um, see "Balanced latch waits for the cell in a run without mismatch"). offset_mean is -1.18 to
-1.22 mV at tt, ss and ff in the clean-clone CI of 87114db, and the model's code agreed with the transistors at
every corner.

## Input setup several times its estimate

The datasheet gave an input setup of about 0.3 ns at ss, an estimate that no bench had tried, since every bench
moved its inputs 0.1 ns after the edge. The setup bench found 0.72 ns at ss cold and 0.825 ns hot. A read after
a write failed first on CEN and WE: each passed a hold delay (0.16 ns), an input latch (0.34 ns) and the NOR into
the read-busy flop (0.13 ns), and that flop wants its D 0.15 to 0.2 ns before its clock. A failed too, since its
latch, behind a hold delay, had not flipped when it closed, so a read of word 6 opened wl15.

Widening every input latch and hold delay gave 0.60 ns but raised leakage_ff from 1.480 to 1.5725 uA against 1.5,
and was reverted. Taking the hold delays out of CEN and WE alone, with a wider latch for the two, stopped at
0.45 ns, because the latch still takes 0.23 ns before the NOR and the flop's setup. The read-busy flop now takes
the NOR of the CEN and WE pins, no input latch has a hold delay ahead of it, and A passes the wider latch too.
That gave 0.225 ns at ss, cold and hot, a hold of 0.05 ns at ff and 1.469 uA at ff, and the write, late, power and
leakage rows held. In the clean-clone CI of aebb482 with it, mismatch sample 6 at ss, 85 C read word 1 wrong at
f + 1 (columns 13 and 15, 30 to 36 mV between the bitlines at SAE), a read that passed in the CI of aae9599, so the
model's check failed there. The repair was taken out again and the setup rows stay listed with 0.80 ns. Before it
goes back in, the model must show that read's real margin (see "Simulator options and the delay line").

The repair went back in on f8fcd0e while the model's check is rebuilt. On that commit the setup bench gave
0.225 ns at ss, cold and hot (CEN and WE latest, A and D at 0.15 ns), the hold bench 0.05 ns at ff and the
leakage bench 1.430 uA at ff. The late bench kept 298 ps of latch margin at ss, 85 C with all 64 bits right, the
write bench left no bit unwritten at ss in the nominal run or the 8 mismatch samples, and the pattern read 512
bits at tt with 315 ps of precharge margin. The read at f + 1 of mismatch sample 6 at ss, 85 C has not been run
again with it.
In the clean-clone CI of 87114db, with the check in millivolts, every split sample at ss cold and hot agreed with
the model's code, sample 6 at 85 C among them, and setup_ss and setup_ss_hot read 0.225 ns.

## Simulator options and the delay line

Each read's SAE comes out of a chain of current-starved stages, and its time depends on the integration step
more than anything else in the macro. Against a run at gear and reltol 1e-5, gear at reltol 1e-3 put SAE at code
15 174 ps late at ss and turned the failing read at f into a passing one at sf, and gear at 1e-4, which the
benches use, was 23 to 31 ps late at code 15 with the weakest split at f + 1 6.8 mV high. The trapezoidal rule at
1e-4 was closer than either on every figure of the nominal probe and took 0.69 of the CPU, so the benches moved
to it. In the clean-clone CI on it, mismatch sample 6 at ss failed the model's check, cold and hot: column 13 read
a 0 wrong at f + 1, with 37.6 mV between the bitlines at SAE. Most of that split was SAE's own kick on BLB
through the driver's access devices, which comes after they isolate the latch, so the latch saw a few mV against
an offset of 16 mV. Under gear the same sample passed that read, so the choice of integration rule decided it. The
benches are back on gear at 1e-4, and the model's picture of the bitline at SAE (a straight ramp against a static
offset) is what leaves such reads with less margin than it shows.

With the model's foot, the decision instant and the check in millivolts the trapezoidal rule is back. In the
clean-clone CI of 87114db the model's code agreed with the transistors in every calibration, sample 6 at ss cold
and hot among them.

## Model's code at sf after the options change

With the trapezoidal options the calibrated bench failed its check at sf: the model gave code 4, and the
transistors failed at code 5 as well. The model's SAE table took SAE at code 15 from the macro and the steps
between codes from the line deck. The line deck runs with a 20 ps maximum step and now lands within 2 ps of a
reltol 1e-5 run, while the macro's transient, with its 0.1 ns maximum step, still puts SAE at code 15 about 20 ps
late at the slow corners and nearly on time at code 0. The deck's steps hung from the macro's late code 15 put the
low codes 20 to 30 ps late, and at sf that lifted the model's split at code 5 from below the driver's -8.75 mV
offset to 11 mV above it. Under gear at 1e-4 both runs were late alike, which had hidden it. Every calibration now
also reads words 0 and 1 at code 0 and scales the deck's steps to run from the macro's SAE at code 0 to its SAE at
code 15. Recomputed from the failing run's waveforms, the model then gives code 5 at sf and keeps its code at the
other four corners. Back on gear the scaled table stays, and the sf check passes with 5.2 mV between the model's
split and the offset at code 5 (access bench at sf, own run), where it had under 1 mV before.

## The model's check never failed a run

The command benches print `model_agrees`, and `Bench.finish` raises when it is 0, but `main` in
`benches/search.py` never calls `finish`, so a disagreement between the model's code and the transistors left the
run passing. The clean-clone CI of aebb482 ended in `SIGNOFF OPEN` with split sample 6 at ss, 85 C printing
`model_agrees = 0`. It was found after the CI of aebb482 had ended. `main` now calls `finish`, whose rules
(`benches/model_check.py`) fail a run on an error of the model's calibration, on transistors whose own search
would end in error, on codes more than one apart, or on a disagreement larger than the model's measured split
error allows. In the clean-clone CI of 87114db all 22 calibrations agreed.

## Step too short at the decision instant

The split and step rows read the bitlines at SAE 50%, but the decision bench found that the driver decides
earlier, at 23 to 24% of SAE's swing at ss cold and 28% at ss, 85 C (`doc/crossings.md`). Read there, with the delay
line of d5e9d95 (smallest step 112.8 ps at ss cold, 114.7 ps hot), the split bench at ss, 85 C gave a step of
77.1 to 106.7 mV in mismatch samples 1 to 4 (sample 3 under the 80 mV limit) and a split of 94.2 to 129.4 mV,
against 103.0 to 139.1 mV and 131.2 to 172.0 mV at SAE 50% in the same runs (own run on commit b08dae8).

The step was lengthened in the circuit, keeping code 0 ahead of the wordline, code 15 inside the cycle at ss,
85 C, the late bench's latch margin and the standby current. Figures from the line, sense, late and leakage
benches at ss unless named:

1. The first taper inverter of the SAE stage doubled, the muxes' select devices three times as wide, the
   starving devices 0.6 um long and the units' unstarved PMOS 0.2 um long. The smallest step grew only 1.26 times
   cold and 1.30 hot, because the steps at the carries into group 3 stayed short, and the late margin fell to
   114.5 ps against its 150 ps limit.
2. Wider mux path devices cut code 0 by up to 270 ps, but each group's last unit then drove a heavier input, so
   code 15 did not move and the carries' steps fell to 60 to 100 ps. Only the select devices stayed wide. Group
   1's unit had its enable on START, which rises with the set edge and stretched group 1 by about 25 ps, and
   group 3 saw the buffered enable late at some codes. Group 1's enable is now tied high and the enable buffer
   is twice as wide, which evens the steps (mean over smallest 1.04, against 1.13). A long starving device slowed
   the line more when hot than cold, so the cold step fell short first. A narrow starving device at minimum
   length loses more current when cold, and the sum of the steps came out nearly the same at both temperatures.
3. Starving devices 0.31 by 0.13 um (rise unit) and 0.33 by 0.13 um (fall unit): 167.1 ps cold and 168.1 ps hot,
   but code 15's read at ss, 85 C now ended so late that the late margin fell to 75.2 ps. START as a two-wide
   NAND2 gave 117.2 ps. The doubled taper inverter did not help, because the input latches open from SAEN
   through the capture delay and RBUSY, and it moved the wordline's end 90 ps later against SAE (191 ps at code
   15, against read_wordline_end's 150 ps), so it went back to one. The capture delay became two buffers (193 ps
   at ss, 85 C, against 227 ps for the kit's delay gate) and the starving devices 0.32 and 0.34 um wide.

The third is the design now: smallest step 165.6 ps cold and 166.2 ps hot (1.47 and 1.45 times), code 0 905 ps
and code 15 3477 ps from START cold (913 and 3497 ps hot), code 0 still 363 to 805 ps ahead of the wordline
(SAE 50%, sense bench at the five corners), code 15 reading all 32 bits at ss, 85 C, the late margin 189.2 ps,
leakage_ff 1.443 uA and power_tt 0.708 mW (own runs on the line's branch, 07702c8). The recalibration rule of
`doc/recalibration.md` was found with the old line and has not been run again on this one.

## Model's code one low at the foot of the ramp with the longer step

With the longer step the model's failing code f moved down to 3 at ss in most samples, and code f + 1 now puts
SAE only 20 to 60 ps after the model's t_wl, on the foot of the bitline ramp. The model's straight ramp gives a
split there that the cell does not have yet: in the split bench at ss (own runs on commit 46c92ba, 8 samples
cold and 8 hot) the transistors failed at f + 1 in samples 2 and 5 cold and 1, 2 and 4 hot, where the model gave
5.95 to 25.72 mV of margin. At f every sample failed as the model said. The die would therefore calibrate one
code higher than the model, and at the model's f + 2 every split and step row still held (worst split 98.8 mV
and step 93.5 mV hot, read at the decision level). The check does not fail a run (`model_check_gate` in the
pending list), so these runs passed. A model that follows the foot of the ramp and decides at the decision
instant is the mend; it is not built yet, and the line's step is not shortened to hide it.

## Balanced latch waits for the cell in a run without mismatch

With the dummy PMOS on SA_QB at 0.5 um (the width that balances the reset assist's gate), the nominal runs at
tt and ss, -20 C read every low code right: Q showed the stored words at codes 3, 2, 1 and 0 in both polarities
(calibrated bench, own runs on commit 6963939), although SAE at code 1 comes about 400 ps before the wordline at
ss. In a run without mismatch and without noise the latch is then exactly balanced at zero split, so it stays
near its metastable point after SAE and the cell's split, arriving later through the closed access devices,
decides the read. The transistors' own search would have found no failing code, and daecol_cal raises error on
such a die, which the check reports. At ss, 85 C the 15 opposite cells' leakage (0.58 mV) was enough to tip the
latch, and the low codes failed as they should. On silicon the latch's noise and mismatch decide a read without
split, so a perfectly balanced latch gives a random word there, which fails the calibration's reads only with high
probability.

The dummy is now 0.42 um, which leaves a preference of about -1.5 mV (BL below BLB still reads 1). A read without
split then resolves to ones in every column, so code 0 fails in both polarities by design, and the offsets'
mean stays within the 2 mV of offset_mean (-1.17 to -1.22 mV at tt, ss and ff, offsets bench on commit
412bed7, bisected to 2.5 mV).

## The model's split error at the decision instant

The check compares, in every calibration, the transistors' split at the decision instant with the model's, over
the half-cell reads at f and f + 1, against an own row of 5 mV. The model's foot, fitted per half-cell on the
code-15 read, follows that read's split to within a millivolt up to 120 mV, yet the check's reads differed by
more. Three attempts:

1. The model as first built, with SAE's time at every code taken from the macro at codes 0 and 15 and the line
   deck's steps scaled between them (own runs on commit 87bebc3, calibrated at five corners and split samples 1
   to 3 at ss, -20 C): 1.6 mV at sf, 3.9 at tt, 4.5 at fs, 8.0 at ss, 11.9 at ff, and 10.9, 12.5 and 8.5 mV in the
   samples. The model's code agreed with the transistors in all eight. In the samples the line deck's own
   mismatch draws differ from the macro's line, so SAE in the macro came up to 22 ps off the table at codes 3 to
   5, about 10 mV of split.
2. The offset runs now run at codes 4, 3, 5, 8 and 6 in turn, and SAE's table is anchored at each code that the
   macro itself ran (commit b5d2515; own runs at ss, -20 C): samples 1 and 2 went to 5.1 and 10.2 mV, the
   nominal run to 6.8 mV, again with the model's code agreeing.
3. Replayed on the recorded waveforms of the first attempt, fits up to 60 mV or 180 mV instead of 120 mV moved
   the worst error by less than 0.4 mV, and the exact SAE time of each read in place of the table left 2.9 mV at
   tt, 4.2 at fs, 4.9 at ss, 10.2 at ff and 4.2 to 9.1 mV in the samples.

The clean-clone CI of 87114db (the second attempt's code) gave 1.7 to 9.4 mV at the five corners and 3.9 to 27.3
mV in the split samples, with the model's code agreeing with the transistors in all 22 calibrations. What is left:

- SAE's own edge acts on the read before the decision. In a read at code c the high bitline rises with SAE's edge
  more than the low one, which adds split in the data's direction at ss (2 to 10 mV against the code-15 read at the
  same time after the clock), and the wordline, which ends on SAE, stops the cell early at ff, where the model is
  9.4 mV the larger.
- Where f + 1 leaves 100 to 200 mV (the six samples that calibrate to TRIM 6), the cell's current is still growing
  past the 120 mV that the ramp is fitted on, and the transistors' split is 11 to 27 mV the larger.
- SAE in the second read at a code (word 1) comes 3 to 9 ps later than in the single-cycle offset runs that anchor
  the table, worth up to 10 mV at a ramp of 1.2 V/ns.

A term for the first would need a read near f + 1 before the calibration has found f, and the last is a change
from one cycle to the next that a table by code cannot hold, so the 5 mV row stays listed with its figure.

## The 64-row wordline two nanoseconds after the clock

The first replica run at ss, -20 C put the wordline 2.0 ns after the clock edge and SAE at code 2 3.6 ns after it,
so the precharge came back after the next edge and that read failed (replica bench on commit f50389c). The read's
wordline waited for the 16-row control block's hold delay, about 1.1 ns at ss, which exists only to keep the
16-row wordline behind code 0's sense enable. Behind a replica SAE cannot come ahead of the wordline, so
daecol64 has its own control block without the hold delay and without START (control64).

## Replica cell count and the trip window

One replica cell was worth about 8 ps of the replica's trip time at tt (101.5 ps with 8 cells on RWL, 109.3 ps with
7), so a window of 25% around the design value would pass a missing cell. To bring the trip sooner we tried 16
cells (73.2 ps at tt), but then one missing cell moved the trip by only 2.0 ps (75.1 ps), too little for a window
to tell a broken replica from a normal run. The replica now has 12 cells (52 to 63): 82.8 ps at tt, 86.3 ps with
11, and the slice's own row holds 81 to 84.5 ps.

## Wordline driver leakage at 64 rows

The 16-row wordline driver's PMOS is 0.3 um long, which kept the wordline 0.19 ns behind WLEN at ss into a row of
16 column64 slices. At minimum length the rise is 0.14 ns faster, but the 65 drivers of decoder64 then leak
0.98 uA at ff, 85 C, with the macro already at 3.82 uA of its 4.0 uA. The 64-row driver (wl_driver64) uses
L 0.2 um at 3 um, which gains 66 ps at ss for 82 nA more standby current.

## Drawing the replica slice

LVS found the trip inverter's NMOS sources open, because the Metal1 strips to the VSS bar stopped short of the
generator's contact pads; they now run to the device centre at the pad's full width. DRC then found M1.b in the
trip inverter (the PMOS source bar 0.17 um from the drain pad, and a notch beside the RTRIP via pad), mended by
raising the bar 0.2 um and merging the via pad into the drain pad, and M4.c1 at the bottom cell's VDD via, where
the replica has no driver to carry the Metal4 line on, mended by extending it 0.5 um down.

## Predecode too slow for 64 rows

With the 16-row decoder's pre_inv driving the predecode lines, a line took 0.91 ns at ss to fall after its
address changed: its 0.3 um NMOS discharged 28 fF of wire and eight row NANDs. The lines now have their own
driver (pre_driver, 1.2 um NMOS) and the predecode NAND3 is narrower, so the predecode settles in 0.46 ns at ss.

## Control block wrapped in a larger block

The first daecol64 top wrapped the 16-row control block in one with the two extra address latches, 104 ports.
In signoff's runs its gates sat between 0.1 and 0.6 V with VDD at 1.2 V, as in the failure "Control block dead
inside the macro", while the same deck run by hand without signoff's spare parameters came up right. The
latches for A4 and A5 now sit beside the control block (high_address), and control64 has 99 ports.

## Rows and replica line left floating at power-up

The macro benches start from presets, and in daecol64 the row NANDs and the replica line started at 0 V: every
wordline driver and RWL rose with the supply and the replica's trip ran the line before the first edge. The
64-row decks preset the row NAND outputs high and the replica bitline precharged.

## Fine line code 0 and step at ss

With the 64-row wordline 2.0 ns after the clock at ss, we tried to shorten the fine line's code 0 (0.93 ns from
RTRIP to SAE at ss, four inverting mux stages and the sense-enable stage). A mux with path devices twice as wide
took only about 90 ps off code 0 and lengthened the mean step from 84 to 92 ps, because each stage also loads its
group's last unit, so a code-15 read ended 30 ps later. Wider starving devices did not shorten the step, which
is set by the gates' own delay and the difference between a group's path and its bypass. A line of kit gates
entered at each stage (tried, not kept) gave code 0 in 0.31 ns but steps of 140 ps. The fine line stays as it
was. A shorter code 0 needs fewer stages between START and OUT, which is a redesign of the line.

## Code 15 does not end within the cycle at ss in daecol64

A read at code 15 must end, and its precharge run 1.0 ns, before the next read turns the precharge off (0.76 ns
after the next edge at ss). SAE must therefore fall by 4.16 ns after its clock edge and rise by about 3.34 ns,
so code 15 may add at most about 0.5 ns to the fixed code's SAE at ss. The fine line's steps are 84 to 92 ps at
ss, so code 15 adds 1.3 ns. Three attempts moved the read earlier, and each is kept:

1. control64 without the 16-row hold delay ahead of the read's wordline (replica bench at ss, -20 C on commit
   dc210ca): the wordline came 1.97 ns after the clock and SAE at code 2 at 3.55 ns.
2. Twelve replica cells instead of eight, wl_driver64, WLEN buffered for each eight rows, and wider muxes in the
   fine line (commits 698aca7 to f231175): wordline at 1.89 ns, SAE at code 1 at 3.25 ns, code 15 at 4.49 ns.
3. The wordline enable taken from the precharge rail driver's input instead of the PCH_B rail (commit
   ecba356): wordline at 1.47 ns, SAE at code 1 at 2.82 ns and at code 15 at 4.13 ns at ss, -20 C (4.15 ns at
   85 C), so SAE still falls 4.96 ns after the edge and the read after it fails.

The plan's budget had the wordline about 0.6 ns after the clock and everything after the trip at 0.4 to 0.5 ns;
here the precharge alone turns off 0.76 ns after the clock and the fine line with the sense-enable stage takes
0.83 ns at code 0. Ending code 15 within the cycle needs steps of about 35 ps or a read that starts about 0.8 ns
sooner, so code15_read64 stays listed at ss with its figure.
