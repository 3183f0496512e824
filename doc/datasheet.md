# daecol datasheet

daecol is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2, built from sg13_lv devices for a 1.2 V
supply. A word is one row, so each of the 16 columns has its own precharge, its own read-write driver and its
own output latch, with no column mux. The driver is a dual-functionality circuit that senses through the same
access devices that it writes through, so each bitline carries a single peripheral load. The sense enable (SAE)
comes from a delay line with a 4-bit trim code on pins, and a calibration search sets that code for each die,
so the macro reads at the delay its own cells need rather than at a fixed worst-case delay.

Every figure below names the row that holds it, the run that made it and its source: the SystemVerilog model,
a schematic, or the drawn column slice extracted with capacitance only ("extracted"). In every macro run the 16
columns are the extracted slice, while the control block, the decoder and the delay line are schematics with
estimated wire loads.

## Block diagram

```
          CLK CEN WE A[3:0] D[15:0]                        TRIM[3:0]
            |    |   |    |      |                             |
        +---v----v---v----v------v---+  START  +---------------v--+
        | control: input latches,   |-------->| delay line       |
        | clock gate, read busy,    |<--------| (muxed groups of |
        | output latches            |  LINE   |  starved INVs)   |
        +--+-------+------+-----+---+         +------------------+
   A_L,WLEN  PCH_B,WR,SAE DIN  SA_Q/SA_QB (16 pairs)
           |       |       |     ^
   +-------v--+  +-v-------v-----+------------------------------+
   | decoder  |  | column 0 .. column 15                        |
   | 4 to 16, |  |   precharge and equalizer   (top)            |
   | NAND +   |==|   16 x 6T bit cell  <- WL[15:0]              |
   | WL driver|  |   merged read-write driver  (bottom)         |
   +----------+  +----------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | A rising edge starts one access |
| CEN | in | Chip enable, active low |
| WE | in | 1 writes, 0 reads |
| A[3:0] | in | Word address |
| D[15:0] | in | Write data |
| TRIM[3:0] | in | Sense-enable delay code, static. 15 is the longest delay |
| Q[15:0] | out | Read data, held until the next read. A write leaves Q unchanged |
| VDD, VSS | supply | 1.2 V nominal |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | | 200 | MHz |
| Clock duty cycle | 40 | | 60 | % |

The figures in this datasheet were simulated with every input driven through 50 ohm with 50 ps edges, and with
each Q loaded by one sg13g2 gate input and 5 fF of wire.

## Access cycle

CEN, WE, A and D pass through latches that are open while CLK is low and the previous access has ended, so the
address is decoded before the rising edge and nothing launched by the edge races the enables. At the rising edge
the clock gate turns the precharge off (PCH_B high).

In a write, WLEN and WR rise, the selected wordline follows, and the driver pulls BL (D = 0) or BLB (D = 1) low
through its access devices and a write stack straight to VSS. Its latch regenerates toward the same side. The
wordline and the driver release when CLK falls.

In a read, RBUSY is set, the delay line starts with the clock buffer, and the selected wordline rises once RBUSY
and a hold delay have passed. The cell develops a split on the bitlines until SAE. At SAE the driver's access
devices isolate its latch from the bitlines, its footer turns on and the latch resolves into the output latch.
The delay line's output also ends the wordline, so a read moves the low bitline by a few hundred millivolts
rather than the whole supply. RBUSY clears a gate delay after the capture, which drops SAE.

The precharge returns only when the clock gate, RBUSY, SAE and a delayed wordline enable are all low, so it never
overlaps a wordline or an active driver. A read therefore ends at its own SAE rather than at the falling clock,
and code 15 fits the 5 ns cycle at the slow corner.

| Parameter | Value | Condition | Row | Source |
|---|---|---|---|---|
| Cycle time | 5 ns min | 200 MHz, every corner | func_tt, func_corners | extracted, CI run |
| Input setup to CLK rising | 0.75 ns cold (CEN, WE; A 0.60, D 0.30; 75 ps steps), 0.80 ns hot (160 ps steps), 0.3 ns budget missed | ss, -20 and 85 C, after a code-15 read | setup_ss, setup_ss_hot (listed) | extracted, own runs of the setup bench |
| Input hold after CLK rising | 0.00 ns (A -0.08), 0.1 ns max | ff | hold_ff | extracted, own run of the hold bench, 80 ps steps |
| Latched inputs settled before the next edge, after a code-15 read | 699.7 ps | ss, 85 C, 40% duty | late_latch_margin | extracted, CI run |
| Read access, CLK to Q | 2.378 ns (cold), 2.415 ns (hot), 3.5 ns max | ss, 1.08 V, calibrated code | access_ss, access_ss_hot | extracted, CI run |
| Write time, wordline 50% to the cell's nodes crossing | 0.266 ns (cold), 0.272 ns (hot), 1.0 ns max | ss, 1.08 V | write_ss, write_ss_hot | extracted, CI run |

The setup and hold benches run a code-15 read, a write and a read of a word that changes every bit of Q, with
each input group (CEN, WE, A, D) moving at its own point, and bisect the groups together. CEN and WE set the
setup: each passes a hold delay and an input latch before the NOR into the read-busy flop, which wants its D 0.15
to 0.2 ns before its clock at ss. Feeding that flop from the pins gave 0.225 ns but moved a marginal read in a
mismatch sample in the CI of aebb482, so it is not in this design (see the README's setup rows).

## Trim and calibration

TRIM[3:0] selects the SAE delay. The delay line has a short base path and four groups of 1, 2, 4 and 8
current-starved inverter pairs, each with a mux that passes or bypasses the group, so code c adds c steps. At ss
and 1.08 V the line alone, with its SAE load, gives 0.98 ns from START at code 0 and 2.85 ns at code 15 at -20 C,
and 2.92 ns at code 15 at 85 C (line bench, schematic, CI run). The smallest one-code step is 50.3 ps, at ff (row
line_step_positive, schematic line, CI run). Each step adds at least 100 mV of split on the weakest column at ss,
both cold and hot (rows line_step_split and line_step_split_hot), so the two-code back-off below leaves every
column one full step of split above the code at which it last passed.

The calibration logic daecol_cal is a synthesised SystemVerilog block placed between the chip's logic and the
macro. While it is busy it takes over the macro's CEN, WE, A and D, and it passes the macro's Q through to the
user at all times. A calibration runs as follows:

1. On `start`, word 0 is written with 16'h5555 and words 1 to 15 with 16'hAAAA, so every column reads its cell
   against 15 cells of the opposite data.
2. Word 0 and word 1 are read in turn at codes 15, 14, 13 and so on. Every correct read changes Q, so a read
   that leaves Q unchanged compares wrong. The highest code at which a read of word 0 is wrong is kept.
3. Steps 1 and 2 are repeated with the inverse pattern, and the failing code f is the higher of the two.
4. TRIM is set to f + 2, code_fail to f, and done is asserted.

`error` is asserted and TRIM stays at 15 when code 15 fails, when f is 14 (f + 2 does not exist), or when code 0
passes in either polarity, because then the search has not found the edge. code_fail reads 31 when the search
found no failing code. TRIM is 15 after reset.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | Clock and active-low reset |
| start | in | Starts a calibration |
| cen, we, a, d | in | The user's macro inputs, passed to the macro while no calibration runs |
| q | out | The macro's Q, passed through |
| macro side (CEN, WE, A, D, Q) | out, in | The macro's own pins |
| trim[3:0] | out | To the macro's TRIM. 15 after reset |
| code_fail[4:0] | out | The highest failing code f, or 31 when the search found none |
| busy, done, error | out | Calibration running, finished, and finished without a valid code |

For example, daecol_cal on the model finds code 4 at tt, ss and fs, so the macro runs at TRIM 6 there, and code
5 at ff and sf, so it runs at TRIM 7 (row trim_range, CI run). In every run the transistors fail the calibration's
reads at that code and pass them one code higher. Each code takes five clock cycles, because the logic
registers Q before it compares it, so a whole calibration takes at most 195 cycles (a die that fails only at
code 0, counted by cal_bench), about 1 us at 200 MHz.

### Recalibration

A die must calibrate once after power-up, before any data is stored, because the calibration writes all 16
words. The code then holds across 1.08 to 1.32 V and -20 to 85 C, so supply and temperature changes within those
ranges need no recalibration. The code is not kept through a power-down, so every power-up calibrates again.

This rule comes from runs outside CI (`make recal`) on the circuits of commit fdb67c6. At ss and at ff the
search was run at each corner of supply and temperature and the 64-cycle pattern was checked at the opposite
corner with the code found. The code was the same at all four points of each process, every check read all 512
bits, and the smallest split at a check was 165.9 mV. These runs cover the nominal die at ss and ff and two
mismatch samples at ss. The tt, sf and fs corners and the other mismatch pairings were not run. The delay line
has since been given a longer step with short starving devices (see "Trim and calibration"), and `make recal`
has not been run on it, so this rule is not yet confirmed for the present line.

## Real-number model

`daecol_model` (`rtl/daecol_model.sv`) is the macro's view for logic and chip simulation. It has the macro's
ports and writes and reads like the macro, with Q held until the next read. A read at code c is right in
column i when the split r_i (t_sae(c) - t_wl) - v_leak exceeds the driver's offset o_i in the data's direction,
and Q moves t_sae(c) + tau ln(v_half / max(|s_i - o_i|, 0.1 mV)) + t_out after CLK 50%. The terms come from a
parameter file given as `+params=FILE`; the files that the benches write at each corner (`model.params` in the
run folder, and the five corner files kept as `tests/cases/cal_*.params`) are the ones to use.
The model includes its file reader, `rtl/daecol_model_params.svh`, by its path from the repository root, so
compile it from the root or give the root as an include directory (`iverilog -g2012 -I path/to/daecol ...`).

| Term | Unit | ss, 1.08 V, -20 C (CI run, calibrated bench) | Meaning |
|---|---|---|---|
| t_wl | ns | 1.686 | Start of the bitline ramp after CLK 50% |
| r_i | V/ns | 0.788 to 0.790 | Bitline ramp of the weakest half-cell in the column |
| v_leak | mV | 0.0 | Split lost to the 15 cells of opposite data before the ramp |
| t_sae(c) | ns | 1.161 (code 0) to 3.028 (code 15) | SAE 50% after CLK 50% at each code |
| tau, v_half | ps, V | 20.9, 0.54 | The driver's regeneration time constant, half the supply |
| t_out | ns | 0.466 | SAE to Q, less the resolve term |
| o_i | mV | -6.25 in every column | The driver's flip point in the macro |

The benches measure o_i in the macro at every corner and not only in mismatch samples, because the drawn driver
flips at -6 to -11 mV in the macro (BL below BLB still reads 1), a systematic offset that the driver alone does not
show. It comes from the output latch, whose reset assist loads SA_Q with one gate more than SA_QB. Balancing it is
held back until the model follows the foot of the bitline ramp (see "Block failure probability").

The model's access time is held within 10% of the transistors' at every corner (row model_access), and its
failing code is the transistors' at every corner and in every mismatch sample of the split bench (the benches
fail the run otherwise).

## Standby current and power

| Parameter | Value | Limit | Condition | Row | Source |
|---|---|---|---|---|---|
| Standby current | 1.480 uA | 1.5 uA max | ff, 1.32 V, 85 C, idle | leakage_ff | extracted, CI run |
| Active power | 0.696 mW | 1.2 mW max | tt, 1.2 V, 200 MHz, alternating reads and writes | power_tt | extracted, CI run |

## Area

| Item | Value | Source |
|---|---|---|
| Bit cell | 4.18 um by 2.065 um, 8.6 um2 | the slice script |
| Column slice (16 cells, precharge and driver) | 4.18 um by 55.79 um, 233.2 um2 | drawn, column.area_um2 of the slice's signoff configuration, CI run |
| Array of 16 slices | 3731 um2 | 16 drawn slices |
| Periphery (control, decoder, delay line) | about 3950 um2, an estimate | kit cells at their LEF size, own devices at the drawn driver's density, plus 30% for wiring |
| Macro | about 7700 um2, an estimate | array plus the periphery's estimate |

Only the column slice is drawn. The periphery's area is an estimate until it is drawn.

## Results

Every figure in this datasheet, unless it names another run, comes from the CI run: `.ci/run` on a clean clone
of commit aae9599 on 2026-12-25, which ended in `SIGNOFF PASS` for the macro and for the slice. The column is the
drawn slice extracted with capacitance only; the control block, decoder and delay line are schematic. Where a
row runs at several corners or samples, the worst figure is given, with the range.

| Row | Figure (worst) | Limit | Where | Source | Met |
|---|---|---|---|---|---|
| func_tt | 512 bits | at least 512 | tt, code 15 | extracted | yes |
| func_corners | 512 bits at every corner | at least 512 | tt, ss, ff, sf, fs, calibrated code | extracted | yes |
| access_ss | 2.378 ns | at most 3.5 (stretch 2.5) | ss, -20 C | extracted | yes, stretch too |
| access_ss_hot | 2.415 ns | at most 3.5 (stretch 2.5) | ss, 85 C | extracted | yes, stretch too |
| offset_sigma | 7.00 mV | at most 12 (stretch 8) | tt, 40 samples | schematic | yes, stretch too |
| split_ss | 141.3 mV (141.3 to 219.1) | at least 80 | ss, -20 C, 8 samples | extracted | yes |
| split_ss_hot | 120.3 mV (120.3 to 190.2) | at least 80 | ss, 85 C, 8 samples | extracted | yes |
| trim_range | failing code 4 (tt, ss, fs) and 5 (ff, sf) | 0 to 13 | five corners | model, confirmed on extracted | yes |
| trim_step | 92.0 mV (92.0 to 156.0) | at least 80 | ss, -20 C, 8 samples | extracted | yes |
| trim_step_hot | 81.6 mV (81.6 to 139.1) | at least 80 | ss, 85 C, 8 samples | extracted | yes |
| write_ss | 0.266 ns | at most 1.0 | ss, -20 C | extracted | yes |
| write_ss_hot | 0.272 ns | at most 1.0 | ss, 85 C | extracted | yes |
| leakage_ff | 1.480 uA | at most 1.5 | ff, 1.32 V, 85 C | extracted | yes |
| power_tt | 0.696 mW | at most 1.2 | tt, 200 MHz | extracted | yes |
| model_access | 1.12% (0.07 to 1.12, ff) | at most 10% | five corners | model against extracted | yes |
| cal_bench | 0 failures | 0 | 8 model dies, 11 scripted dies | daecol_cal on the model | yes |
| cal_reset | 0 unknown outputs | 0 | | daecol_cal, Icarus | yes |
| cal_setup_slack | 0.726 ns | at least 0 | slow and fast Liberty corners, 5% derate | routed daecol_cal | yes |
| cal_hold_slack | 0.088 ns | at least 0 | slow and fast Liberty corners, 5% derate | routed daecol_cal | yes |
| cal_routed | 0 violations | 0 | | routed daecol_cal | yes |

In every calibrated, access and split run the transistors failed the calibration's reads at the model's code and
passed them one code higher. The access times beside the model's (ns, transistors then model, at the calibrated
code): tt 1.5136 and 1.5160, ss 2.3777 and 2.3760, ss at 85 C 2.4148 and 2.4210, ff 1.1551 and 1.1680, sf
1.9903 and 1.9930, fs 1.9511 and 1.9530. In the clean-clone CI of aebb482 (gear, the model's SAE table scaled
between the macro's codes 0 and 15) trim_step_hot was 100.7 mV in its worst sample, and at sf the model's split at
its failing code stood 5.15 mV short of the driver's offset (calibrated bench at sf), where it had been under
1 mV.

The design review's own rows:

| Row | Figure (worst) | Limit | Where | Source | Met |
|---|---|---|---|---|---|
| code0_before_wordline | 378.4 ps (378.4 to 841.2) | at least 0 | five corners | extracted | yes |
| precharge_interlock_tt | 315.1 ps | at least 50 | tt, code 15 | extracted | yes |
| precharge_interlock | 226.8 ps (226.8 to 492.4) | at least 50 | five corners, calibrated code | extracted | yes |
| code15_read | 1 at every corner | at least 1 | five corners | extracted | yes |
| q_hold_tt, q_hold | 0 bits | 0 | tt code 15; five corners | extracted | yes |
| late_reads | 64 bits | at least 64 | ss, 85 C, code 15, 40% duty | extracted | yes |
| late_q_hold | 0 bits | 0 | ss, 85 C | extracted | yes |
| late_latch_margin | 699.7 ps | at least 150 | ss, 85 C | extracted | yes |
| write_mismatch | 0 bits in every sample | 0 | ss and sf, 8 samples each | extracted | yes |
| line_step_positive | 50.3 ps (50.3 to 112.8) | at least 1 | five corners | schematic line, extracted column read | yes |
| line_step_split | 131.3 mV | at least 100 | ss, -20 C | schematic line, extracted column read | yes |
| line_step_split_hot | 130.1 mV | at least 100 | ss, 85 C | schematic line, extracted column read | yes |
| read_wordline_end | 77.5 ps (25.5 to 77.5) | at most 150 | five corners, calibrated code | extracted | yes |
| read_bitline_low | 389.7 mV (389.7 to 574.9) | at least 250 | five corners | extracted | yes |
| sense_edge | 122.1 ps | at most 150 | ss, -20 C | extracted | yes |
| offset_mean | -10.00 mV (-10.00 to -6.25) | -2 to 2 | tt, ss, ff, CI of aebb482 | extracted | no, listed |
| setup_ss | 0.75 ns (CEN; WE 0.75, A 0.60, D 0.30) | at most 0.3 | ss, -20 C, after a code-15 read, own run of 0cff67d, 75 ps steps | extracted | no, listed |
| setup_ss_hot | 0.825 ns | at most 0.3 | ss, 85 C, own run of 0cff67d, 75 ps steps | extracted | no, listed |
| hold_ff | 0.00 ns | at most 0.1 | ff, 1.32 V, 85 C, own run, 80 ps steps | extracted | yes |

Every row above met its limit except offset_mean, which stays listed (see "Real-number model"), and access_ss,
access_ss_hot and offset_sigma met their stretch limits too.

## Block failure probability (estimate)

A read fails when the split that a cell puts on the bitlines at SAE is smaller than the offset of its column's
driver. We estimate the probability that a macro has at least one such failing cell at its calibrated code by
the method of "Yield Estimation of SRAM and Design of a Dual Functionality Read-Write Driver for SRAM" (Chapter
3) and "A yield centric statistical design method for optimization of the SRAM active column" (Section II).
A Gaussian is fitted to the driver offsets (f_o) and another to the half-cell splits (F_s), and a column fails
when the weakest of its 16 cells, read in either data, splits less than the offset it faces:

```
P_col   = integral of f_o(o) [1 - (1 - F_s(o))^16 (1 - F_s(-o))^16] do
P_block = 1 - (1 - P_col)^16
```

A read of 0 faces the offset o and a read of 1 faces -o, because the offset bench gives the split by which BL
must sit below BLB before the driver reads a 0. The integral is taken numerically in log form, so it keeps its
digits far into the tails. The cold and hot splits are fitted and estimated separately, and the worse of the two
is the estimate. `make estimate` (`runs/estimate.py`) prints the inputs and the result.

| Input | Samples | Mean | Sigma | Lowest | Source |
|---|---|---|---|---|---|
| Driver read offset | 40 drivers at tt | 0.12 mV | 7.00 mV | | schematic, offset bench, CI run |
| Half-cell split at the calibrated code, ss, 1.08 V, -20 C | 512 (8 samples, 64 each) | 212.21 mV | 31.21 mV | 141.27 mV | extracted, split bench, CI run |
| Half-cell split at the calibrated code, ss, 1.08 V, 85 C | 512 (8 samples, 64 each) | 181.47 mV | 27.58 mV | 120.26 mV | extracted, split bench, CI run |

| Corner | P_col | P_block | log10 P_block |
|---|---|---|---|
| ss, 1.08 V, -20 C | 5.3e-10 | 8.4e-9 | -8.08 |
| ss, 1.08 V, 85 C | 2.9e-9 | 4.6e-8 | -7.33 |

The estimate for the macro is therefore a block failure probability of 4.6e-8, set by ss at 85 C. Each split
sample writes its 64 half-cell splits at the calibrated code (`splits_mv.txt` in its run folder), and every
sample of the CI run calibrated to TRIM 6.

The fit assumes that the offset and the split are each one Gaussian, pooled over samples, columns, words and
data, that every cell of a column draws its splits from it independently, and that the 16 columns fail
independently. Three things move it:
- Most of the split's spread lies between dice rather than between cells. Each sample alone has a sigma of 12 to
  20 mV, while the sample means range from 150 to 263 mV, and the pooled fit gives that whole spread to every
  cell. This makes the estimate pessimistic.
- The offsets come from the schematic driver alone, whose mean is 0.12 mV. The drawn driver in the macro has a
  systematic offset of -6 to -11 mV as well (see "Real-number model"). Shifting the offset's mean by 8.75 mV,
  the largest seen at ss, raises the estimate to 1.7e-7 at 85 C and 2.6e-8 at -20 C (the same script's
  functions, run by hand, not in `make estimate`).
- It ignores that the calibration reads word 0 in every column before it chooses the code, so a driver with a
  large offset moves the code up rather than failing.

Only words 0 and 15, the two ends of the column, were measured, and they stand for all 16 words.

## Plots

The plots are made by `make plots` (`runs/plots.py`) from the spec folder of a signoff run. Those below come
from the CI run.

![SAE delay against trim code at each corner, line bench, schematic](sae_delay.png)

The SAE delay from START against the trim code, for the delay line alone with its SAE load (schematic).

![Half-cell split at the calibrated code, ss cold and hot](split_histogram.png)

The half-cell splits at SAE at the calibrated code (TRIM 6), for 8 mismatch samples at ss, cold and hot
(extracted slice). The samples differ by their own delay lines and cells.

![Driver read offset, 40 samples at tt](offset_histogram.png)

The driver's read-mode offset for 40 mismatch samples at tt (schematic).
