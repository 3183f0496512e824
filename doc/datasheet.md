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
address is decoded before the rising edge and nothing launched by the edge races the enables. The read-busy flop
takes CEN and WE from the pins as well. At the rising edge
the clock gate turns the precharge off (PCH_B high).

In a write, WLEN and WR rise, the selected wordline follows, and the driver pulls BL (D = 0) or BLB (D = 1) low
through its access devices and a write stack straight to VSS. Its latch regenerates toward the same side. The
wordline and the driver release when CLK falls.

In a read, RBUSY is set, the delay line starts with the clock buffer, and the selected wordline rises once RBUSY
and a hold delay have passed. The cell develops a split on the bitlines until SAE. At SAE the driver's access
devices isolate its latch from the bitlines, its footer turns on and the latch resolves into the output latch.
The driver decides early on SAE's edge, at 23% of its swing at ss cold and 28% hot (41.5% at ff), while its access
devices still tie the latch to the bitlines, so the split that counts is the split at that level.
The delay line's output also ends the wordline, so a read moves the low bitline by a few hundred millivolts
rather than the whole supply. RBUSY clears two buffer delays after the capture, which drops SAE.

The precharge returns only when the clock gate, RBUSY, SAE and a delayed wordline enable are all low, so it never
overlaps a wordline or an active driver. A read therefore ends at its own SAE rather than at the falling clock,
and code 15 fits the 5 ns cycle at the slow corner.

| Parameter | Value | Condition | Row | Source |
|---|---|---|---|---|
| Cycle time | 5 ns min | 200 MHz, every corner | func_tt, func_corners | extracted, CI run |
| Input setup to CLK rising | 0.225 ns cold and hot (CEN, WE; A and D 0.15 ns), 0.3 ns max, 75 ps steps | ss, -20 and 85 C, after a code-15 read | setup_ss, setup_ss_hot | extracted, CI run |
| Input hold after CLK rising | 0.05 ns (CEN and WE; A and D 0.00 ns), 0.1 ns max | ff | hold_ff | extracted, CI run, 50 ps steps |
| Latched inputs settled before the next edge, after a code-15 read | 316.2 ps | ss, 85 C, 40% duty | late_latch_margin | extracted, CI run |
| Read access, CLK to Q | 2.395 ns (cold), 2.413 ns (hot), 3.5 ns max | ss, 1.08 V, calibrated code | access_ss, access_ss_hot | extracted, CI run |
| Write time, wordline 50% to the cell's nodes crossing | 0.267 ns (cold), 0.273 ns (hot), 1.0 ns max | ss, 1.08 V | write_ss, write_ss_hot | extracted, CI run |

The setup and hold benches run a code-15 read, a write and a read of a word that changes every bit of Q, with
each input group (CEN, WE, A, D) moving at its own point, and bisect the groups together. CEN and WE set the
setup, because the read-busy flop wants its D 0.15 to 0.2 ns before its clock at ss. The flop therefore takes CEN
and WE from the pins, and no input passes a hold delay ahead of its latch.

## Trim and calibration

TRIM[3:0] selects the SAE delay. The delay line has a short base path and four groups of 1, 2, 4 and 8
current-starved inverter pairs, each with a mux that passes or bypasses the group, so code c adds c steps. The
starving devices are narrow and at minimum length, so a step is nearly the same cold and hot. At ss and 1.08 V the
line alone, with its SAE load, gives 0.90 ns from START at code 0 and 3.46 ns at code 15 at -20 C, and 0.91 and
3.48 ns at 85 C, a smallest step of 164.4 ps cold and 166.4 ps hot (line bench, schematic, CI run). The smallest
one-code step anywhere is 76.5 ps, at ff (row line_step_positive). Each step adds at least 188 mV of split on the
weakest column at ss at the line bench's nominal slew (rows line_step_split and line_step_split_hot), and at least
97.5 mV in the split bench's mismatch samples read where the driver decides (trim_step_hot), so the two-code
back-off below leaves every column one full step of split above the code at which it last passed.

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

For example, daecol_cal on the model finds code 3 at every corner, so the macro runs at TRIM 5 (row trim_range,
CI run). The transistors fail the calibration's reads at that code and pass one code higher in every calibration
of the run, at the five corners and in the 16 split samples, of which ten calibrate to TRIM 5 and six to TRIM 6.
Each code takes five clock cycles, because the logic registers Q before it compares it, so a whole calibration
takes at most 195 cycles (a die that fails only at code 0, counted by cal_bench), about 1 us at 200 MHz.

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
ports and writes and reads like the macro, with Q held until the next read. A read at code c gives column i the
split s_i = foot(t_dec(c)) - v_leak in the direction of the stored bit, where foot(t) is 0 before t_wl,
r (t - t_wl)^2 / (2 t_r) while the wordline rises and r (t - t_wl - t_r / 2) after it. The bit is right when s_i
exceeds the driver's offset o_i in the data's direction, and Q moves t_sae(c) + tau ln(v_half / max(|s_i - o_i|,
0.1 mV)) + t_out after CLK 50%. Words 0 and 1, which the calibration reads, carry r, t_wl and t_r for each
half-cell (column, word, stored value), and the other words take the column's weakest half-cell. The terms come
from a parameter file given as `+params=FILE`; the files that the benches write at each corner (`model.params` in
the run folder) are the ones to use. The model includes its file reader, `rtl/daecol_model_params.svh`, by its
path from the repository root, so compile it from the root or give the root as an include directory
(`iverilog -g2012 -I path/to/daecol ...`).

| Term | Unit | ss, 1.08 V, -20 C (CI run, calibrated bench) | Meaning |
|---|---|---|---|
| t_wl | ns | 1.610 to 1.614 | Where the cell's current starts, after CLK 50% |
| t_r | ps | 175 to 186 | The wordline's rise, over which the current grows |
| r | V/ns | 0.876 to 0.881 | The ramp once the wordline is up |
| v_leak | mV | 0.2 | Split lost to the 15 cells of opposite data before the ramp |
| t_sae(c) | ns | 1.038 (code 0) to 3.607 (code 15) | SAE 50% after CLK 50% at each code |
| t_dec(c) | ns | 1.009 (code 0) to 3.578 (code 15) | SAE at the decision level (23% at ss, -20 C) |
| tau, v_half | ps, V | 20.9, 0.54 | The driver's regeneration time constant, half the supply |
| t_out | ns | 0.466 | SAE to Q, less the resolve term |
| o_i | mV | -1.2 in every column | The driver's flip point in the macro, bisected to 2.5 mV |

The offsets are measured in the macro at every corner, with the selected wordline held low and the bitlines let
go shortly before SAE at the read's own level, and each is the floating bitlines' split at the decision instant
where the driver flips. The output latch's reset assist once loaded SA_Q with one gate more than SA_QB and every
driver flipped at -6 to -11 mV. A dummy PMOS on SA_QB now takes most of that load and leaves about -1.5 mV on
purpose, so that a read with no split resolves to ones in every column and code 0 fails in both polarities.

The model's access time is held within 10% of the transistors' at every corner, read by read on the calibrated
bench's pattern (row model_access, 1.28% at worst, at ff, in the CI run). Its failing code was the transistors' in
all 22 calibrations of the run. Each calibration also compares the transistors' split at the decision instant
with the model's over the 128 half-cell reads at f and f + 1 (`model_split_error_mv`). That error is 1.7 to 9.4 mV
at the five corners and 3.9 to 27.3 mV in the split bench's mismatch samples, against an own row of 5 mV, which
stays listed. The transistors' split is the larger in 19 of the 22 worst cases, most where f + 1 leaves 100 to
200 mV on the bitlines, because SAE's own edge adds split in the data's direction before the decision and the
cell's current still grows past the part that the ramp is fitted on. At ff, fs and tt the model is the larger,
because the wordline, which ends on SAE, stops the cell early there. A chip simulation can rely on the model's codes and access
times, and should take its read margins near the calibrated code's failing edge as good to 10 to 30 mV.

## Standby current and power

| Parameter | Value | Limit | Condition | Row | Source |
|---|---|---|---|---|---|
| Standby current | 1.432 uA | 1.5 uA max | ff, 1.32 V, 85 C, idle | leakage_ff | extracted, CI run |
| Active power | 0.706 mW | 1.2 mW max | tt, 1.2 V, 200 MHz, alternating reads and writes | power_tt | extracted, CI run |

## Area

| Item | Value | Source |
|---|---|---|
| Bit cell | 4.18 um by 2.065 um, 8.6 um2 | the slice script |
| Column slice (16 cells, precharge and driver) | 4.18 um by 55.79 um, 233.2 um2 | drawn, column.area_um2 of the slice's signoff configuration, CI run |
| Array of 16 slices | 3731 um2 | 16 drawn slices |
| Periphery (control, decoder, delay line) | about 4728 um2, an estimate (`runs/area.py` on commit ed464d2) | kit cells at their LEF size, own devices at the drawn driver's density, plus 30% for wiring |
| Macro | about 8460 um2, an estimate | array plus the periphery's estimate |

Only the column slice is drawn. The periphery's area is an estimate until it is drawn.

## Results

Every figure in this datasheet, unless it names another run, comes from the CI run: `.ci/run` on a clean clone
of commit 87114db on 2026-12-26, which ended in `SIGNOFF OPEN` for the macro (open only on the three listed rows
of the model's split error) and `SIGNOFF PASS` for the slice. The clean-clone CIs of the later commits d6e47a3 and
fc0a7e2 gave every figure the same, and so did that of 2775ed2 but for the calibration logic's three rows, whose
constraints changed in 1748f38 and which name their run. The column is the drawn slice extracted with
capacitance only; the control block, decoder and delay line are schematic. Where a row runs at several corners
or samples, the worst figure is given, with the range. The split and step rows read the bitlines where the
driver decides (SAE at 23% of the supply at ss cold, 27.7% hot); read at SAE 50% the same runs gave a split of
174.7 mV cold and 148.4 mV hot and a step of 143.8 mV cold and 126.4 mV hot.

| Row | Figure (worst) | Limit | Where | Source | Met |
|---|---|---|---|---|---|
| func_tt | 512 bits | at least 512 | tt, code 15 | extracted | yes |
| func_corners | 512 bits at every corner | at least 512 | tt, ss, ff, sf, fs, calibrated code | extracted | yes |
| access_ss | 2.395 ns | at most 3.5 (stretch 2.5) | ss, -20 C, calibrated bench's 32 reads | extracted | yes, stretch too |
| access_ss_hot | 2.413 ns | at most 3.5 (stretch 2.5) | ss, 85 C, access bench | extracted | yes, stretch too |
| offset_sigma | 7.01 mV | at most 12 (stretch 8) | tt, 40 samples | schematic | yes, stretch too |
| split_ss | 123.3 mV (123.3 to 279.5) | at least 80 | ss, -20 C, 8 samples, at the decision level | extracted | yes |
| split_ss_hot | 111.3 mV (111.3 to 267.3) | at least 80 | ss, 85 C, 8 samples, at the decision level | extracted | yes |
| trim_range | failing code 3 at every corner | 0 to 13 | five corners | model | yes |
| trim_step | 111.7 mV (111.7 to 165.7) | at least 80 | ss, -20 C, 8 samples, at the decision level | extracted | yes |
| trim_step_hot | 97.5 mV (97.5 to 154.9) | at least 80 | ss, 85 C, 8 samples, at the decision level | extracted | yes |
| write_ss | 0.267 ns | at most 1.0 | ss, -20 C | extracted | yes |
| write_ss_hot | 0.273 ns | at most 1.0 | ss, 85 C | extracted | yes |
| leakage_ff | 1.432 uA | at most 1.5 | ff, 1.32 V, 85 C | extracted | yes |
| power_tt | 0.706 mW | at most 1.2 | tt, 200 MHz | extracted | yes |
| model_access | 1.28% (0.45 to 1.28, ff) | at most 10% | five corners, read by read on the calibrated bench's 32 reads | model against extracted | yes |
| cal_bench | 0 failures | 0 | 8 model dies, 11 scripted dies | daecol_cal on the model | yes |
| cal_reset | 0 unknown outputs | 0 | | daecol_cal, Icarus | yes |
| cal_setup_slack | 0.0943 ns | at least 0 | slow and fast Liberty corners, 5% derate, macro_q 4.132 ns after the edge (a code-15 read at ss) | routed daecol_cal, cal_flow on 1748f38 | yes |
| cal_hold_slack | 0.0895 ns | at least 0 | slow and fast Liberty corners, 5% derate | routed daecol_cal, cal_flow on 1748f38 | yes |
| cal_routed | 0 violations | 0 | | routed daecol_cal, cal_flow on 1748f38 | yes |

The access times beside the model's on the same reads (ns, transistors then model, at the calibrated code 5): tt
1.5439 and 1.5380, ss 2.3953 and 2.3850, ss at 85 C 2.4134 and 2.4160, ff 1.1361 and 1.1420, sf 1.9529 and
1.9460, fs 1.9762 and 1.9630.

The design review's own rows:

| Row | Figure (worst) | Limit | Where | Source | Met |
|---|---|---|---|---|---|
| code0_before_wordline | 368.3 ps (368.3 to 831.3) | at least 0 | five corners, from the decision level | extracted | yes |
| precharge_interlock_tt | 314.9 ps | at least 50 | tt, code 15 | extracted | yes |
| precharge_interlock | 226.9 ps (226.9 to 490.9) | at least 50 | five corners, calibrated code | extracted | yes |
| code15_read | 1 at every corner | at least 1 | five corners | extracted | yes |
| q_hold_tt, q_hold | 0 bits | 0 | tt code 15; five corners | extracted | yes |
| late_reads | 64 bits | at least 64 | ss, 85 C, code 15, 40% duty | extracted | yes |
| late_q_hold | 0 bits | 0 | ss, 85 C | extracted | yes |
| late_latch_margin | 316.2 ps | at least 150 | ss, 85 C | extracted | yes |
| write_mismatch | 0 bits in every sample | 0 | ss and sf, 8 samples each | extracted | yes |
| line_step_positive | 76.5 ps (76.5 to 164.4) | at least 1 | five corners | schematic line, extracted column read | yes |
| line_step_split | 191.3 mV | at least 100 | ss, -20 C | schematic line, extracted column read | yes |
| line_step_split_hot | 188.6 mV | at least 100 | ss, 85 C | schematic line, extracted column read | yes |
| read_wordline_end | 78.0 ps (17.4 to 78.0) | at most 150 | five corners, calibrated code | extracted | yes |
| read_bitline_low | 395.8 mV (395.8 to 572.1) | at least 250 | five corners | extracted | yes |
| sense_edge | 123.1 ps | at most 150 | ss, -20 C | extracted | yes |
| offset_mean | -1.22 mV (-1.22 to -1.18) | -2 to 2 | tt, ss, ff | extracted | yes |
| setup_ss | 0.225 ns | at most 0.3 | ss, -20 C, after a code-15 read, 75 ps steps | extracted | yes |
| setup_ss_hot | 0.225 ns | at most 0.3 | ss, 85 C, 75 ps steps | extracted | yes |
| hold_ff | 0.05 ns | at most 0.1 | ff, 1.32 V, 85 C, 50 ps steps | extracted | yes |
| model_split_error | 9.42 mV (1.70 to 9.42, ff) | at most 5 | five corners, calibrated bench | model against extracted | no, listed |
| model_split_error_ss | 19.63 mV (5.06 to 19.63) | at most 5 | ss, -20 C, 8 samples | model against extracted | no, listed |
| model_split_error_ss_hot | 27.27 mV (3.86 to 27.27) | at most 5 | ss, 85 C, 8 samples | model against extracted | no, listed |

Every row above met its limit except the three rows of the model's split error, which stay listed, and
access_ss, access_ss_hot and offset_sigma met their stretch limits too.

## Block failure probability (estimate)

A read fails when the split that a cell puts on the bitlines where the driver decides is smaller than the offset of its column's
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
| Driver read offset | 40 drivers at tt | 0.12 mV | 7.01 mV | | schematic, offset bench, CI run |
| Half-cell split at the calibrated code, ss, 1.08 V, -20 C | 512 (8 samples, 64 each) | 215.22 mV | 70.99 mV | 123.35 mV | extracted, split bench, CI run |
| Half-cell split at the calibrated code, ss, 1.08 V, 85 C | 512 (8 samples, 64 each) | 225.04 mV | 75.23 mV | 111.28 mV | extracted, split bench, CI run |

| Corner | P_col | P_block | log10 P_block |
|---|---|---|---|
| ss, 1.08 V, -20 C | 4.0e-2 | 0.48 | -0.32 |
| ss, 1.08 V, 85 C | 4.5e-2 | 0.52 | -0.28 |

`make estimate` on the CI run therefore prints a block failure probability of 0.52, set by ss at 85 C. That figure
says more about the pooled fit than about the macro. Each split sample writes its 64 half-cell splits at its
calibrated code (`splits_mv.txt` in its run folder). Ten samples calibrate to TRIM 5 and six to TRIM 6, and one
code adds 97 to 166 mV, so the pooled splits form two humps (the split plot below) and a single Gaussian through
them has a sigma of 71 to 75 mV, which puts a large tail below zero. Fitted die by die instead (each sample's own
64 half-cells, 10.3 to 31.5 mV of sigma, with the same offset fit and the same integral, using the script's
functions by hand on the CI run's files), the worst die is sample 2 at ss, 85 C with a block failure probability
of 4.9e-21 (log10 -20.31), and sample 7 at ss, -20 C with 3.6e-22 (log10 -21.45). The die-by-die figure is not
what `make estimate` prints.

The output latch's balance moves the drivers' mean offset in the macro from -8.75 mV to -1.21 mV at tt. Added to
the schematic offsets' mean, on the same splits and die by die, that takes the worst die from 7.9e-19 (log10
-18.10) before to 6.6e-21 (log10 -20.18) after, at ss, 85 C (the pooled figure moves from 0.55 to 0.52).

The fit assumes that the offset and the split are each one Gaussian, pooled over samples, columns, words and
data, that every cell of a column draws its splits from it independently, and that the 16 columns fail
independently. Three things move it:
- Most of the split's spread lies between dice rather than between cells, and a die's code sets its whole split
  distribution, as above. The pooled fit gives that whole spread to every cell, which makes it pessimistic.
- The offsets come from the schematic driver alone, whose mean is 0.12 mV. The drivers in the macro sit at
  -1.2 mV on purpose (see "Real-number model"), which `make estimate` leaves out and the paragraph above adds.
- It ignores that the calibration reads word 0 in every column before it chooses the code, so a driver with a
  large offset moves the code up rather than failing.

Only words 0 and 15, the two ends of the column, were measured, and they stand for all 16 words.

## The 64-row mode (daecol64)

daecol64 has 64 words of 16 bits (A[5:0] in place of A[3:0], the other ports as above) and reads at one fixed
code, TRIM = 1, with no calibration. Its sense enable follows a replica bitline: twelve cells storing 0 pull a
replica line of the same pitch and height beside column 15 when the replica row's RWL rises with the selected
wordline, a trip inverter turns the line's fall into RTRIP, and RTRIP starts a fine delay line and the
sense-enable stage. Code 1 is the lowest code with a step to spare, because everything after the trip keeps
adding split and code 0 already leaves hundreds of millivolts at every corner.

The figures below come from own runs of `signoff sim` on the schematic control block, decoder and fine line with
the 16 columns and the replica as drawn slices extracted with capacitance only: the replica bench at ss, -20 C
in 16 mismatch samples and at ss, 85 C in 16 more (`make replica-mismatch`: the cold half on commit 35a55a6 with
the bench's post-processing of commit d994084, the hot half after the CI on commit 601bc61, whose circuits are
those of 36c0c0e).

| Figure | ss, -20 C, 16 samples | ss, 85 C, 16 samples | Source |
|---|---|---|---|
| Bits read right at the fixed code | 64 of 64 in every sample | 64 of 64 in every sample | extracted |
| Access, clock to the last Q bit | 3.293 to 3.349 ns | 3.339 to 3.393 ns | extracted |
| Weakest split at the decision instant | 585.2 to 664.5 mV | 576.3 to 641.6 mV | extracted |
| RTRIP after the selected wordline | 357.8 to 383.2 ps | 359.3 to 384.5 ps | extracted |
| A read at code 15 and the read after it | fail in every sample | fail in every sample | extracted |
| Precharge interlock margin | 489.9 to 525.2 ps | 490.0 to 519.4 ps | extracted |
| Model's access against the transistors' | 1.06 to 1.56% | 1.01 to 1.44% | model against extracted |

A read at code 15 does not end within the cycle at ss: SAE comes 4.13 ns after the clock, and the next read then
finds the bitlines unprecharged. code15_read64 is listed as unmet with its attempts (Design failures, "Code 15
does not end within the cycle at ss in daecol64"). The fixed code itself is not affected.

### Replica against the trimmed line

The 16-row macro trims its line per die, and daecol64 relies on the replica to follow the die. The same four
mismatch seeds at ss, 1.08 V, -20 C, each run at its own code (the 16-row split bench at its calibrated code,
own run on commit 5beff64, and the replica bench at the fixed code, `make replica-mismatch` on commit 35a55a6):

| Figure, seeds 1 to 4 | 16 rows, calibrated line | 64 rows, replica at code 1 |
|---|---|---|
| Decision instant after the wordline | 247.5, 274.0, 283.0, 291.1 ps | 1321.5, 1324.0, 1338.4, 1306.5 ps |
| Its spread (range, sigma) | 43.6 ps, 19.0 ps (16% of the mean) | 31.9 ps, 13.1 ps (2.4% of the mean) |
| Weakest split at the decision instant | 123.4, 131.0, 151.4, 160.7 mV | 650.4, 620.2, 616.9, 616.5 mV |
| Its spread (range, sigma) | 37.4 mV, 17.5 mV | 33.9 mV, 16.3 mV |

The replica holds the instant within 32 ps over these dice without a search, against 44 ps for the calibrated
line, which moves in whole steps of about 100 mV. It does so at a price: the chain after the trip (the fine line
at code 1 and the sense-enable stage) is about 0.95 ns at ss, so the split is four times the 16-row macro's, the
read is about 0.9 ns slower and the bitlines swing further.

| Figure | 16 rows | 64 rows | Source |
|---|---|---|---|
| Access at ss, -20 C | 2.395 ns (CI of 36c0c0e, calibrated code) | 3.349 ns worst of 16 samples (make replica-mismatch on 35a55a6) | extracted |
| Standby current at ff, 1.32 V, 85 C | 1.432 uA, 5.6 nA a bit | 3.959 uA, 3.9 nA a bit | extracted, own leakage64 run on commit f231175 |
| Slice | 233.2 um2 for 16 bits, 14.6 um2 a bit | 675.1 um2 for 64 bits, 10.5 um2 a bit | drawn, area from the slices' signoff run in the CI of 36c0c0e |
| Macro, an estimate | 8459 um2, 33.0 um2 a bit | 18734 um2 (17 slices with the replica), 18.3 um2 a bit | `runs/area.py` on commit ed464d2, periphery estimated |
| Power at tt, 200 MHz | 0.706 mW | 1.272 mW, over its 1.2 mW row | extracted, CI of 36c0c0e (the 16-row figure the same as in the CI of 87114db) |

The block failure estimate of daecol64 (`make estimate64`, on the clean-clone CI of commit 36c0c0e) takes the
same convolution over 64 cells a column, with the replica bench's half-cell splits at the fixed code in its 4
samples at ss cold and 4 hot and the 16-row run's 40 driver offsets (mean 0.12 mV, sigma 7.01 mV). It is an
estimate, under the same assumptions as the 16-row one below.

| Corner | Half-cells | Split mean | Sigma | Lowest | P_col | P_block |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -20 C | 256 | 714.48 mV | 39.32 mV | 616.54 mV | 9.4e-70 | 1.5e-68 (log10 -67.82) |
| ss, 1.08 V, 85 C | 256 | 685.81 mV | 33.39 mV | 603.13 mV | 4.4e-88 | 7.0e-87 (log10 -86.15) |

The splits are seventeen sigma clear of zero, so the estimate is zero for any purpose. It says that daecol64's
reads fail on timing (code 15 at ss, above), not on the drivers' offsets.

The rows of daecol64 in the CI run are in the README's results (access at ss 3.339 ns cold and 3.380 ns hot in
4 samples each, write time 0.798 ns at ss, standby 3.960 uA at ff).

## Plots

The plots are made by `make plots` (`runs/plots.py`) from the spec folder of a signoff run. Those below come
from the CI run.

![SAE delay against trim code at each corner, line bench, schematic](sae_delay.png)

The SAE delay from START against the trim code, for the delay line alone with its SAE load (schematic).

![Half-cell split at the calibrated code, ss cold and hot](split_histogram.png)

The half-cell splits at the calibrated code (TRIM 5 or 6), read when SAE passes the level where the driver
decides, for 8 mismatch samples at ss, cold and hot (extracted slice). The two humps are the samples at TRIM 5 and
at TRIM 6, one step apart.

![Driver read offset, 40 samples at tt](offset_histogram.png)

The driver's read-mode offset for 40 mismatch samples at tt (schematic).
