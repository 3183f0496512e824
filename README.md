# daecol

daecol is a 16-word by 16-bit single-port SRAM macro for the packet buffer of a switch chip, on IHP SG13G2 with
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A word is one row and there is no column mux, so each of
the 16 columns has its own precharge, its own merged read-write driver and its own output latch. The driver senses
through the same access devices that it writes through, so a bitline carries one peripheral load. The sense enable
comes from a delay line of current-starved inverters with a 4-bit trim code on pins, and a calibration search sets
that code per die, so the macro does not pay for a fixed worst-case sense delay.

Everything is transistor level in ngspice on the kit's PSP models. The leaf cells are xschem schematics and every
level above them is SPICE.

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

## Results

Every figure below comes from one run, the clean-clone CI of commit 87114db (2026-12-26, `.ci/run` with an empty
HOME on 8 cores, 49.5 minutes), with the column as the drawn slice extracted with capacitance only in all 16
columns ("extracted") and the control block, decoder and delay line as schematic, unless a row names another run.
The driver alone (offset) and the delay line with its load (line) are schematic. The model's figures come from
`daecol_model` in Icarus with terms measured in the same run ("model"), and the logic's from `daecol_cal` in
Icarus and through the stock OpenROAD flow. That run ended in `SIGNOFF OPEN` for the macro, open only on the three
listed rows of the model's split error, and in `SIGNOFF PASS` for the slice, with 273 tests passed. The commits
after it change the documents, the plots and the pending list's wording, and (fc0a7e2) the benches' code without
changing what they run; the clean-clone CIs of d6e47a3, fc0a7e2 and 36c0c0e (which added daecol64 beside the
16-row macro) gave every figure below the same, and so did that of 2775ed2 but for the calibration logic's three
rows, whose constraints changed in 1748f38 and which name their run. Where a row runs at several corners
or samples, the figure is the worst, with the range. signoff's `spec/values.csv` labels the macro rows
"schematic" in its netlist column, although the column in those runs is the extracted slice.

The split and step rows read the bitlines when SAE rises through the level at which the driver decides (23% of
the supply at ss cold, 27.7% at ss, 85 C; `doc/crossings.md`). The same runs read at SAE 50% gave a split of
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
1.5439 and 1.5380, ss 2.3953 and 2.3850, ss at 85 C 2.4134 and 2.4160 (access bench), ff 1.1361 and 1.1420, sf
1.9529 and 1.9460, fs 1.9762 and 1.9630. Ten split samples calibrated to TRIM 5 and six to TRIM 6.

The model's failing code agreed with the transistors in all 22 calibrations of the run (five calibrated, one
access, 16 split samples): no disagreement, so no read one code further and no second code. The check's margins
at the model's code were 0.66 to 1.40 mV at f and 9.1 to 19.4 mV at f + 1 at the five corners.

The project's own rows, from the design review (`doc/design_review.rst`):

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

The transistors' split was the larger in 19 of the 22 worst cases. The error is largest in the six samples that
calibrate to TRIM 6, where f + 1 leaves 100 to 200 mV on the bitlines (11.1 to 27.3 mV): the model's ramp, fitted
up to 120 mV, stays straight while the cell's current still grows with the wordline, and SAE's own edge adds
split in the data's direction before the decision. Where f + 1 leaves 10 to 65 mV it is 1.7 to 15.9 mV, mostly
on word 1, the second read at a code, whose SAE comes 3 to 9 ps later than the first read's on which the model's
SAE table is anchored. At ff, fs and tt the model is the larger (by 9.4, 3.6 and 3.3 mV), because the wordline,
which ends on SAE, stops the cell early there. The rows stay listed after three attempts (`doc/failures.md`, "The model's
split error at the decision instant").

Other figures of the same run: the planted faults (trim bits swapped, DIN swap in the driver schematic and slice,
one code of back-off in the calibration logic, a bitline via left out of the slice) are all caught; the slice
configuration (`signoff/column.toml`) ends in `SIGNOFF PASS` with DRC, LVS, extraction and its own row. The
datasheet is `doc/datasheet.md` with the block failure estimate, the crossings of the ranges and the decision
instant are in `doc/crossings.md`, and the recalibration runs in `doc/recalibration.md`.

### daecol64

From the clean-clone CI of commit 36c0c0e (83.5 minutes with both modes; the CI of 2775ed2 gave every figure of
this section the same), which ended in `SIGNOFF OPEN` for
daecol64, open only on the two listed rows code15_read64 and power64_tt, in `SIGNOFF PASS` for the slices
(column64 and the replica drawn, DRC and LVS clean, the replica's planted fault caught) and with 291 tests
passed. The 16 columns and the replica are the drawn slices extracted with capacitance only ("extracted"); the
control block, decoder64 and the fine line are schematic. The fixed code is 1.

| Row | Figure (worst) | Limit | Where | Source | Met |
|---|---|---|---|---|---|
| pattern64, q_hold64 | 256 bits, 0 moves | at least 256, 0 | tt, fixed code | extracted | yes |
| replica_reads, _mismatch, _mismatch_hot | 64 bits everywhere | at least 64 | five corners; ss cold and hot, 4 samples each | extracted | yes |
| access64_ss | 3.339 ns (3.297 to 3.339) | at most 3.5 | ss, -20 C, 4 samples | extracted | yes |
| access64_ss_hot | 3.380 ns (3.340 to 3.380) | at most 3.5 | ss, 85 C, 4 samples | extracted | yes |
| split64_ss | 616.5 mV (616.5 to 650.4) | at least 80 | ss, -20 C, 4 samples, at the decision level | extracted | yes |
| split64_ss_hot | 603.1 mV (603.1 to 630.6) | at least 80 | ss, 85 C, 4 samples | extracted | yes |
| split64 | 605.9 mV at sf (605.9 to 758.2) | at least 80 | five corners | extracted | yes |
| code15_read64 | fails at ss (cold), passes at tt, ff, sf, fs | at least 1 | five corners | extracted | no, listed |
| precharge_interlock64 | 224.8 ps (224.8 to 513.2) | at least 50 | five corners | extracted | yes |
| replica_trip64 | 218.3 ps | 196 to 240 | tt | extracted | yes |
| model_access64, model_reads64 | 1.01% (0.45 to 1.01), every word right | at most 10% | five corners | model against extracted | yes |
| write64_ss | 0.798 ns | at most 1.0 | ss, word 63 | extracted | yes |
| leakage64_ff | 3.960 uA | at most 4.0 | ff, 1.32 V, 85 C | extracted | yes |
| power64_tt | 1.272 mW | at most 1.2 | tt, 200 MHz | extracted | no, listed |
| rwl_after_wl | 34.3 ps (34.3 to 71.7) | at least 0 | five corners, lumped row loads | schematic | yes |
| fine_step_positive | 32.9 ps (32.9 to 72.1) | at least 1 | five corners | schematic | yes |
| fine_step_ss, _hot (stretch) | mean step 92.3 and 91.3 ps | 70 to 90 | ss, cold and hot | schematic | no (stretch, gates nothing) |
| slice64_read, replica_trip, replica_restore | read right; 82.8 ps; at most 5.8 mV | 1; 81 to 84.5 ps; at most 20 mV | slices alone | extracted | yes |

The four ss samples at -20 C are the first four of `make replica-mismatch` and gave the same figures there. The
write time of word 63 grew from 0.39 ns to 0.80 ns when the wordline enable moved to the precharge rail driver's
input, because the wordline now rises well before WR, which still waits for the PCH_B rail.

### Runs outside CI

Own `signoff sim` runs made while the check and the three held-back changes went in, one bench at a time:

| Commit | Runs | What they showed |
|---|---|---|
| 6963939 (latch dummy at 0.5 um) | calibrated at tt and ss, access at ss 85 C, split samples 1 and 2 at ss 85 C | at tt and ss, -20 C the balanced latch read codes 3 to 0 right, so the check failed the run (`doc/failures.md`, "Balanced latch waits for the cell in a run without mismatch") |
| 412bed7 (dummy at 0.42 um) | offsets at tt, ss, ff; access at ss, cold and hot | offset_mean -1.17 to -1.22 mV; code 0 fails again; the model agrees |
| 87bebc3 (with the setup repair) | calibrated at the five corners (fs to its end, the others stopped in their pattern once the check had printed), split samples 1 to 3 at ss, -20 C | the model agrees everywhere; split error 1.6 to 12.5 mV (first attempt of the split error) |
| b5d2515 (SAE anchored at the macro's codes) | access at ss, -20 C; split samples 1 and 2 at ss, -20 C | split error 6.8, 5.1 and 10.2 mV (second attempt) |
| 35a55a6 and 601bc61 (daecol64, the circuits of 36c0c0e) | `make replica-mismatch`: 16 samples at ss, -20 C and 16 at 85 C | every fixed-code bit right, access 3.293 to 3.393 ns, split at least 576.3 mV, code 15 failing in every sample (the datasheet's daecol64 section) |

The setup repair's own benches (setup at ss cold and hot, hold at ff, leakage, late, write, pattern at tt) ran on
its branch at f8fcd0e with the figures of the CI run within 20 ps and 0.002 uA.

## Set-up and use

Two commands do all the set-up on a machine with the tools below:

    make sim     # the pattern at typical: checkerboard and inverse, 64 cycles at 200 MHz, code 15
    make test    # netlists, slice, every configuration through signoff, the rule script, then the project's own tests

`make sim` runs for about half an hour on one core. While ngspice runs, it prints a line as the transient
passes the end of each cycle (`pattern: cycle 12 of 64`, taken from the run's log), and it ends with the bench's
figures (bits read right, Q changes during writes, precharge interlock margin), the rows they meet and the path of
the waveform file `pattern.txt`.

`make test` prints `signoff/pending`, the list of open items, before it starts. CI runs `.ci/run`, which installs
pytest and calls `make test`. Runs outside CI have their own targets:

    make layout      # build/layout/column.gds and column_pair.gds from layout/column.tcl
    make rules       # LU.b and the wide-line spacing rules on both, counted by layout/rules.py
    make plot        # doc/column_slice.png from build/layout/column.gds (layout/plot.py)
    make crossings   # each block's shortest bench at the crossings of the ranges (runs/crossings.toml)
    make recal       # calibrate at each end of supply and temperature, check at the opposite end (runs/recal.py)
    make estimate    # the block failure estimate from the last signoff run of the macro (runs/estimate.py)
    make cputime     # core-minutes of the last signoff run of each configuration, by bench and corner (runs/cpu_time.py)
    make plots       # the datasheet's plots from the same run (runs/plots.py, needs matplotlib)

The project needs ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout's Python module under
`$PYTHON_EXE`, IHP SG13G2 under `$PDK_ROOT`, Icarus Verilog 13 (iverilog and vvp), Yosys with `read_slang`,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and `signoff`; `make plots` also needs
matplotlib. signoff is the project's sign-off command: it
runs the benches at every corner and sample that a row names and holds each figure to its limit, and it checks the
drawn slice's DRC and LVS and extracts it. Only a last line of `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending`, a clean run ends in `SIGNOFF OPEN`.

## CPU time

The budget is 330 core-minutes for the runs of `signoff/daecol.toml` (the sum of every run's time in `signoff
run`), 150 for `signoff/daecol64.toml`, and 75 minutes for the whole `.ci/run` on 8 cores with both modes. The
clean-clone CI of commit 2775ed2 took 98.9 minutes: 61.8 for the 16-row configuration and 35.4 for daecol64,
whose wall time is pattern64's single run of 24 cycles. Its runs sum to 436.5 core-minutes for the 16-row macro and
202.4 for daecol64 (`make cputime`), so `ci_time` stays listed. No own run shared the machine with that CI.
The clean-clone CI of commit 36c0c0e ran the same benches in 83.5 minutes (394.9 and 158.2 core-minutes), with
two own runs beside it in its first nine minutes. In the CI of 2775ed2 the 16-row macro's runs summed to 10.5%
more and daecol64's to 28% more, bench by bench from 5% less (access) to 61% more (line). The 16-row
macro's runs took 380.8 core-minutes and 53.0 minutes in the CI of fc0a7e2. The same runs took 354.5 core-minutes and 49.5 minutes in the CI of 87114db and 355.2
and 49.6 in the CI of d6e47a3, with every figure the same, so the machine's own speed moves the sum, by up to 28% (daecol64 between the CIs of
36c0c0e and 2775ed2).
On a machine with 2 cores this CI would take more than four hours and would not finish within 120 minutes.

| daecol64 bench, CI of 2775ed2 | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| replica | 13 | 145.3 | 12.9 |
| pattern64 | 1 | 35.3 | 35.3 |
| power64 | 1 | 13.9 | 13.9 |
| fine_line | 6 | 4.1 | 0.8 |
| write64 | 1 | 2.2 | 2.2 |
| decoder64 | 5 | 1.0 | 0.2 |
| leakage64 | 1 | 0.6 | 0.6 |
| all | 28 | 202.4 | |

A 64-row cycle costs about 70 to 80 s of one core, 3.5 times a 16-row one, and the replica runs take 8 cycles.

| 16-row bench, CI of 2775ed2 | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| split | 16 | 189.6 | 12.7 |
| calibrated | 5 | 153.6 | 31.8 |
| pattern | 1 | 23.8 | 23.8 |
| write | 18 | 12.9 | 0.8 |
| setup | 2 | 11.3 | 5.7 |
| line | 6 | 11.1 | 1.9 |
| access | 1 | 10.2 | 10.2 |
| planted fault trim bits swapped | 1 | 9.8 | 9.8 |
| hold | 1 | 4.7 | 4.7 |
| power, late, cal_flow, offset (40), leakage, cal_bench, cal_reset, the other two faults | 48 | 9.7 | 3.5 |
| all | 99 | 436.5 | |

The floor is set by the macro's cycles that the locked rows need. Each bench prints the cycles it ran, counting
every offset run as one:

| Bench | Runs | Macro cycles a run | Of which |
|---|---|---|---|
| pattern | 1 | 64 | the 64-cycle pattern at code 15, tt |
| calibrated | 5 | 82 | 6 parameter reads, 4 offset runs, the check's 8 reads, 64 of the pattern |
| access | 1 | 25 | 6 parameter reads, 4 offset runs, 8 check reads, 7 of its own |
| split | 16 | 25 | 6 parameter reads, 5 offset runs, 14 reads that carry the check's 8 |

That is 899 macro cycles. These four benches spent 336.6 core-minutes on them in the CI of fc0a7e2, about 22 s of
one core a cycle with the trapezoidal rule (21 s in the CI of 87114db), and the other benches 44.2. A calibration
needs its parameter reads and offset runs before the model can find f, and its check reads after, so with the
pattern at six corners and the split bench's reads the floor of this configuration is 310 to 340 core-minutes at
today's cost of a cycle. The check found no
disagreement in the run, so no calibration read a code further, and in every calibration both polarities failed
by f, so none was read lower on its own (two cycles when it happens).

Against the CI of 6873fcf (506.7 core-minutes, 69.4 minutes) most of the saving is the trapezoidal rule
(below), which took 0.69 of gear's CPU on the probe deck, and the offset runs at codes 3 to 8 end earlier than at code 8
alone. `make sim` (the 64-cycle pattern at tt) took 20.4 minutes of
one core in the CI run.

### Simulator options

The options were chosen by what they do to the figures that rows read, not by speed alone. One probe deck (not
committed) ran the macro for 8 cycles at ss and at sf on the extracted slice: reads of words 0 and 1 at code 15,
a write, reads at f + 1 and at f (the calibration's decisive pair, f = 4 at ss and 5 at sf) and a read at code 15.
Each option set is compared with the same deck at `method=gear reltol=1e-5`. CPU seconds are the ngspice run's
own (`getrusage` of the child). Runs marked "wall" were timed by the clock only while other jobs shared the
machine (load 5 to 9 on 8 cores), so those times are rough.

| Options | Seconds (8 cycles, ss) | Points | SAE, code 15 | SAE, f + 1 | Last Q, code 15 | Weakest split at f + 1 | SAE 10-90%, worst |
|---|---|---|---|---|---|---|---|
| gear, reltol 1e-5 (reference) | 577 wall | 5340 | 3002.9 ps | 1744.3 ps | 3479.2 ps | 58.47 mV | 116.1 ps |
| gear, 1e-4 (used before) | 245.8 CPU | 2241 | +29.3 | +13.2 | +30.9 | +6.89 | +1.9 |
| trap, 1e-4, abstol 1e-10, vntol 1e-5 (used) | 170.4 CPU | 1549 | +23.2 | +3.9 | +25.4 | +1.98 | +2.2 |
| trap, 1e-4 | 223.5 wall | 1551 | +23.2 | +4.4 | +25.4 | +2.52 | +2.5 |
| trap, 2e-4 | 151.9 wall | 1147 | +66.3 | +18.3 | +69.5 | +12.19 | +4.0 |
| trap, 5e-4 | 149.6 wall | 799 | +222.0 | +59.4 | +217.8 | +23.77 | +15.4 |
| trap, 1e-3 | 130.2 wall | 671 | +271.7 | +111.3 | +302.0 | +62.83 | +46.7 |
| gear, 1e-4, abstol 1e-10, vntol 1e-5 | 305.0 wall | 2245 | +29.3 | +13.2 | +30.8 | +7.37 | +1.9 |
| gear, 5e-4 | 129.5 wall | 1126 | +118.3 | +52.6 | +123.1 | +25.63 | +10.2 |
| gear, 1e-3, trtol 1 | 198.1 wall | 1911 | +43.6 | +17.7 | +45.1 | +8.27 | +2.9 |
| gear, 1e-3, trtol 3 | 133.2 wall | 1189 | +107.0 | +43.2 | +113.2 | +12.73 | +8.0 |
| gear, 1e-3 | 107.2 CPU | 846 | +174.3 | +70.3 | +189.2 | +0.51 | +24.0 |

At sf the trapezoidal set stayed as near the reference as gear at 1e-4 or nearer (SAE at code 15 19 ps late
against 23, the weakest split at f + 1 5.1 mV high against 5.4, at f within 0.3 mV against 1.8), on 1648 points
against 2323, and the delay line's deck with its 20 ps maximum step landed within 2 ps of the reference at every
code (gear 26 ps at code 15). The benches first ran on it in the clean-clone CI of commit 2ff96e3, where mismatch sample 6 at ss, cold and hot,
read column 13 wrong at f + 1, a read that gear passes (`doc/failures.md`, "Simulator options and the delay
line"), and it was taken out while the model's check judged only whether the codes agreed. With the check in
millivolts it is back: `method=trap reltol=1e-4 abstol=1e-10 vntol=1e-5` in `signoff/daecol.toml`, with every row
of the CI of 87114db met except the model's split error. That row was only ever run with the trapezoidal rule, so
how much of its error the rule takes or gives is not known.
gear at 1e-3 halves the CPU again, but stretches every delay by 3 to 6%, and at sf it turns one of the two reads at
f from failing to passing.

## Ports

| Port | Dir | Description |
|---|---|---|
| CLK | in | A rising edge starts one access. 200 MHz, duty cycle 40 to 60% |
| CEN | in | Chip enable, active low |
| WE | in | 1 writes, 0 reads |
| A[3:0] | in | Word address |
| D[15:0] | in | Write data |
| TRIM[3:0] | in | Sense-enable delay code, static. 15 is the longest delay |
| Q[15:0] | out | Read data, held until the next read |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

CEN, WE, A and D must be stable from 0.3 ns before a rising edge until 0.1 ns after it (setup and hold benches:
0.225 ns at ss, cold and hot, for CEN and WE, 0.15 ns for A and D, and a hold of 0.05 ns at ff). The read-busy
flop takes CEN and WE from the pins, and the inputs also pass through latches that are open only while CLK is low
and the previous access has ended, so an input may change right after the hold time even when a read
outlives the clock's high phase.

## How an access runs

At the rising edge the clock gate turns the precharge off (PCH_B high). A write then raises WLEN and WR, the
selected wordline follows WLEN by two gates (each row is a NAND3 of WLEN and the two static predecode lines), and
the driver pulls BL (D = 0) or BLB (D = 1) low through its access devices and a write stack of two NMOS (WR and the
data) straight to VSS, while its latch, footed by WR, regenerates toward the same side. A read sets RBUSY, which
holds START high, and raises WLEN once RBUSY and one hold delay have passed. The delay line starts with the clock
buffer, and its output NAND RBUSY (SAEN) ends the read's wordline through WLEN, while SAE follows SAEN through a
taper of three inverters into two drivers. At SAE the driver's access devices isolate its latch, its footer turns
on and the latch resolves, and the output latches capture. The driver decides early on that edge, at 23 to 42%
of SAE's swing depending on the corner, while its access devices still tie the latch to the bitlines (the
decision bench, `doc/crossings.md`), so the split and step rows read the bitlines there. Two buffers later RBUSY clears, which drops SAE. The
precharge comes back only when the clock gate, RBUSY, SAE and a delayed wordline enable are all low. The input
latches open once CLK, the clock gate, RBUSY and WLEN are low, so no wordline can rise and WR is off whatever they
pass. A read therefore ends at its own SAE, and code 15 fits the 5 ns cycle at the slow corner.

Each output latch is set and reset through devices enabled by SAE, so a write leaves Q alone.

## Trim and calibration

TRIM[3:0] sets the sense-enable delay, and 15 is the longest. The calibration logic `daecol_cal`
(`rtl/daecol_cal.sv`, synthesised) sits between the chip's logic and the macro and takes over CEN, WE, A and D
while it runs. On `start` it writes word 0 with 5555 and words 1 to 15 with AAAA, then reads word 0 and word 1 in
turn at codes 15, 14, ... until a read comes back wrong, so every correct read changes Q. It repeats with the
inverse pattern, takes the higher failing code f of the two, and sets TRIM to f + 2. It raises `error`, keeps
TRIM at 15 and sets code_fail to 31 when code 15 fails, when f is 14, or when code 0 passes in either polarity.
Each code costs five cycles, because Q is registered before it is compared.

| Port | Dir | Description |
|---|---|---|
| clk, rst_n | in | The macro's clock, asynchronous active-low reset |
| start | in | Starts a calibration while idle |
| cen, we, a, d | in | The user's macro inputs, passed to the macro while idle |
| q | out | The macro's Q, passed through |
| macro_cen, macro_we, macro_a, macro_d | out | To the macro |
| macro_q | in | From the macro |
| trim[3:0] | out | To the macro's TRIM, 15 after reset |
| code_fail[4:0] | out | f, or 31 when there is none |
| busy, done, error | out | Running, finished, finished without a code |

A die calibrates once after power-up, before any data is stored, because the calibration writes all 16 words.
The code then holds across 1.08 to 1.32 V and -20 to 85 C, so changes of supply or temperature within the
ranges need no recalibration. The code is not kept through a power-down. This rule comes from `make recal`
(`doc/recalibration.md`): calibrated at each corner of supply and temperature and run at the opposite one, the
search chose the same code at all four points of ss and of ff, and every pattern at the opposite point read all
512 bits, with a split of at least 165.9 mV. Those runs were made with the transistor search that the benches
used before the logic existed, and with the delay line before its step was lengthened (its starving devices were
then 0.4 um long, and the line slowed more when hot than the cell). They cover the nominal die at ss and ff and
two mismatch samples of one case. tt, sf, fs and the other mismatch pairings were not run, and `make recal` has
not been run on the present line, so the rule is not confirmed for it.

## Real-number model

`daecol_model` (`rtl/daecol_model.sv`) has the macro's ports and serves the chip's simulations. All its times
count from CLK 50%. A read at code c splits column i, in the direction of the stored bit, by

    s_i = foot(t_dec(c); r, t_wl, t_r) - v_leak
    foot(t) = 0 before t_wl, r (t - t_wl)^2 / (2 t_r) while the wordline rises, r (t - t_wl - t_r / 2) after

which is the integral of a cell current that grows over the wordline's rise t_r and then stays. The split is taken
at t_dec(c), the instant at which the drivers decide (`doc/crossings.md`, The decision instant), not at SAE 50%.
The bit comes out right when s_i exceeds the driver's offset o_i in that direction, and Q moves at
t_sae(c) + tau ln(v_half / max(|s_i - o_i|, 0.1 mV)) + t_out. Words 0 and 1, which the calibration reads, have
r, t_wl and t_r for each half-cell (column, word, stored value), because a column's four half-cells differ by about
15% in a mismatch sample. The other 14 words take the column's weakest half-cell. The model reads its terms from
a file (`+params=FILE`), and a missing or garbled file stops it.

| Term | Taken from |
|---|---|
| r, t_wl, t_r | The bitline split of the calibration's reads of words 0 and 1 at code 15, both polarities, fitted per half-cell from the clock edge up to the first 120 mV, the part that decides a read at the low codes |
| v_leak | The split against the data that the 15 opposite cells leave before the wordline opens the cell |
| t_sae(c), t_dec(c) | SAE at 50% and at the corner's decision level in the macro at code 0 and 15 (the parameter reads; code 0 rides along in the first polarity's run) and at each offset run's code, with the steps of the line bench's circuit (`benches/line.sp`) scaled between each pair of those codes. In a mismatch sample the line deck's own draws give steps up to 20 ps off the macro's at the low codes |
| tau | The driver alone at four splits (`benches/resolve.sp`) |
| t_out | SAE to Q in the code-15 read, less the resolve term at the split measured there |
| o_i | Each driver's flip point as a read sees it: the selected wordline held low by a source, each column's bitlines set at the read's own high-bitline level by two sources placed last in the column and let go through switches 100 ps before SAE 5%, and the split bisected to 2.5 mV, each step at the next of codes 4, 3, 5, 8 and 6. The offset is the floating bitlines' split at the decision instant in the two runs that bracket the flip |

The command benches (calibrated, access, split) measure the terms at their own corner and seed, write them to
`model.params` in the run folder, run daecol_cal on the model in Icarus, and then check its failing code f on
transistors with the calibration's own reads at f and f + 1 (words 0 and 1, both polarities). Each of those reads
saves the bitlines and SAE, and the bench prints `model_split_error_mv`, the worst magnitude over the 128
half-cell reads of the transistors' split at the decision instant less the model's. An own row holds it at 5 mV.
Where the transistors pass at f or fail at f + 1, the bench reads one code further, never outside 0 to 15, until
they decide, and prints `model_code_error` and their least margin at the disagreeing read (split at the decision
instant less the offset). Its rows are then judged both at the model's f + 2 and at the transistors' own failing
code + 2, and the worse is printed. At the second code the calibrated and access benches run a short sequence
(reads that change every bit, a write, reads), and the split bench its two reads. The rules of the check are in
`benches/model_check.py`. A run fails when:

- the calibration on the model raises error;
- the transistors' reads would make daecol_cal raise error (code 0 read right in either polarity, or a failing
  code of 14 or more);
- the two failing codes differ by more than one;
- a disagreement is larger than the model's measured error allows, that is, the magnitude of the transistors'
  margin at the disagreeing read exceeds `model_split_error_mv` plus the offsets' 2.5 mV resolution.

model_access compares model and transistors read by read on the same cycles: `model_top` runs the bench's own
cycle list (`+cycles=FILE +trim=N`, from preset words and Q) on the model, and the bench prints the worst
per-read difference.

Every calibration prints `offset_mean_mv`. The drawn driver flipped at -6 to -11 mV in the macro (BL below BLB
still read 1) while the driver alone averages 0.1 mV, because the output latch's reset assist hangs a gate on
SA_Q that SA_QB lacked. A dummy PMOS on SA_QB takes most of it and leaves -1.18 to -1.22 mV at tt, ss and ff (CI
run), on purpose: a latch balanced exactly waits for the cell in a run without noise and read every low code
right (`doc/failures.md`, "Balanced latch waits for the cell in a run without mismatch"), while this one resolves
a read without split to ones, so code 0 fails in both polarities. Runs without mismatch start the bisection from
+-20 mV, mismatch samples from +-40 mV, and `signoff sim signoff/daecol.toml offsets --corner tt` runs a
calibration's parameters alone and prints each offset.

### The 64-word model

daecol64 uses the same model with the parameter WORDS = 64 (A[5:0]). Its half-cell terms belong to words 0 and
63, the two words that the replica bench reads, so its file names them `r_w63_s0` and so on where a 16-word file
has `r_w1_s0`. Every other word takes the column's weakest half-cell. There is no calibration in this mode, so
`model_top` compiled with WORDS = 64 runs only a bench's cycles.

`benches/model64.py` takes the terms from the replica bench's own waveforms, so no extra transistor run is needed.

| Term | Taken from |
|---|---|
| t_sae(c), t_dec(c) | t_trip + line(c). t_trip is RTRIP at half the supply after the clock edge, the mean of the fixed-code reads. line(c) runs from RTRIP to SAE at 50% (or at the decision level), measured at the fixed code and in the code-15 read, with the fine line's steps at tt (`benches/fine_line.sp`) scaled between the two and carried on below the fixed code |
| r, t_wl, t_r | The fixed-code reads of words 0 and 63 in both polarities, fitted per half-cell as in the 16-word model |
| v_leak | As in the 16-word model, from the same reads |
| tau | 16 ps, the 16-word fit at ss. The splits here are hundreds of millivolts, so the resolve term is a few picoseconds |
| t_out | SAE to Q in the fixed-code reads, less the resolve term |
| o_i | 0, since the drivers' offsets of a few millivolts do not matter against these splits |

`model64.model_figures` then runs the model on the replica bench's cycles and compares each read with the
transistors. It gives `model_access_ns`, `model_access_error_pct` (the worst magnitude over the fixed-code reads
of the model's access less the transistors', in percent of theirs), `model_code15_error_pct` for the code-15
read, and `model_reads_right`.

## The 64-row mode (daecol64)

daecol64 is the same macro with 64 words (A[5:0]): 64 x 16 bits, one word a row, the same drivers, output
latches and ranges, and a sense enable timed by a replica bitline instead of a clock-started line. A 64-row
bitline carries about 81 fF at tt (the extracted column64 with its driver, measured by a scratch deck that is not
committed), so a cell slews it about 2.5 times
slower than in the 16-row column, and a clock-started line would need steps too long for the cycle. The replica
tracks the cells over process, supply and temperature, so daecol64 reads at one fixed code with no calibration.

```
   A[5:0] -> decoder64: two 3-to-8 predecoders, WLEN buffered per 8 rows, NAND3 + wordline driver a row -> WL[63:0]
   WLEN ---> replica row: a row's NAND3 with its predecode inputs tied on and a wordline driver -> RWL
   column 0 .. 15 (column64)                 replica slice beside column 15: precharge, 12 cells on RWL storing 0,
                                             52 cells held off, trip inverter -> RTRIP
   RTRIP -> fine delay (TRIM) -> the sense-enable stage -> SAE
```

| Block | File | What it is |
|---|---|---|
| column64 | `spice/column64.spice`, drawn in `layout/column.tcl` | 64 bit cells mirrored in pairs, a tie row after every eighth cell, the same precharge and driver. 4.18 um by 161.51 um |
| replica | `spice/replica.spice` with the leaves `replica_cell` and `trip_inverter`, drawn | The same pitch and height. Cells 52 to 63 have their storage node tied low and their gates on RWL, the other 52 their gates on VSS. The trip inverter (PMOS 1.8 um, NMOS 0.6 um) trips at 0.64 V at tt |
| decoder64 | `spice/decoder64.spice` (typed out), leaves `pre_nand3`, `pre_driver`, `wlen_buffer`, `wl_driver64` | Static predecode, WLEN buffered for each eight rows, a row NAND3 and a wordline driver with its PMOS at L 0.2 um, and the replica row on the last group's buffer |
| fine delay | `spice/fine_delay.spice`, leaves `fine_unit_rise`, `fine_unit_fall`, `fine_mux` | The delay line's muxed groups of 1, 2, 4 and 8 units with shorter units and wider muxes |
| control64, high_address | `spice/control64.spice`, `spice/high_address.spice` | The 16-row control block without START and without the hold delay ahead of the read's wordline, its wordline enable taken from the precharge rail driver's input and its sense enable also waiting for RTRIP; the latches of A4 and A5 beside it |

A read sets RBUSY and turns the precharge off as in the 16-row macro. WLEN then rises without the hold delay,
since a sense enable that follows the replica cannot come ahead of the wordline, and without waiting for the
PCH_B rail of 17 slices (0.4 ns at ss), since the wordline is still six gates away. The selected wordline and
RWL rise together, RWL last because it carries the replica's gates as well. Twelve cells pull the replica line
about twelve times faster than one cell pulls a bitline, and RTRIP rises at the trip inverter's threshold,
218 ps after the wordline at tt (replica bench, clean-clone CI of 36c0c0e, extracted slices). The fine delay and the sense-enable stage follow, so SAE comes at a fixed code
of 1. A missing replica cell moves the trip by 3.5 ps at tt, which the replica slice's own row catches, and with
16 cells it moved only 2 ps, which no window could tell from a sound replica (replica_trip bench on the extracted
slice, own runs with 12 cells on commit a6b5f35 and with 16 cells on an uncommitted variant of it). Everything after the trip adds
split, so code 0 would also read right everywhere: the fixed code is the lowest with a step to spare.

The benches of `signoff/daecol64.toml` are pattern64 (words 0, 9, 18, 27, 36, 45, 54 and 63 read from the
checkerboard, written with its inverse and read again, at tt; the eight words select each of the 16 predecode
lines once, so a dead predecode gate fails it, but a single row's stuck-low wordline outside these eight words
is not covered), replica (words 0 and 63 in both polarities at the fixed code and word 63 at code 15, at the five
corners and in 4 mismatch samples at ss cold and 4 hot; it also runs the 64-word model on the same cycles),
write64, leakage64, power64, decoder64 and fine_line. `make replica-mismatch` runs 16 samples at ss cold and 16
hot outside CI.

## Layout

One column slice is drawn by `layout/column.tcl` in Magic with the kit's device generators and plain paint for the
wiring. The driver sits at the bottom, with its NMOS and PMOS latch pairs each drawn as one row of four fingers
mirrored about the column's centre line and dummy poly outside. Above it, 16 bit cells are mirrored in pairs, with
a row of substrate and well ties after cells 3 and 11, and the precharge sits on top. BL and BLB run straight on
Metal2 with a VSS line at each edge of the slice. The wordlines, the VDD, PCH_B, SAE and WR rails and the write
stacks' VSS rail run across on Metal3, so copies abut at the pitch. Two copies side by side (`column_pair`) are
drawn too, to show that slices abut without a DRC error.

| Figure | Value | Source |
|---|---|---|
| Pitch and height | 4.18 um by 55.79 um (driver 16.8, cells 35.24, precharge 3.75) | the script |
| Bit cell | 4.18 um by 2.065 um, 8.6 um2 | the script |
| Slice area (column.area_um2) | 233.2 um2 | `signoff run signoff/column.toml` |
| Macro area | about 8460 um2, an estimate: 16 slices (3731 um2) and the periphery (control, decoder and delay line) at 4728 um2 | `python3 runs/area.py 233.2` on commit ed464d2 (the control block grew with the setup repair since the earlier 7700 um2) |
| Bitline wire, each line | 15.7 fF | extracted slice |
| column64 and replica slices | 4.18 um by 161.51 um each, 675.1 um2; a tie row after every eighth cell | the script, `signoff run signoff/column.toml` |
| column64 bitline with its driver | 47.9 fF of wire, about 81.5 fF in all at tt (71.9 at ss) | extracted column64; the totals from scratch decks on commit 8edf856, not committed |
| Replica bitline (8 cells on RWL then) | 45.7 fF of wire, about 64.6 fF in all at tt | extracted replica, the same scratch decks |
| Wire inside a slice: wordline, PCH_B, SAE, WR | 1.94, 7.6, 4.0, 2.6 fF | extracted slice |

The periphery is not drawn. Its estimate takes the kit cells at their LEF size and our own devices at the density
of the drawn driver, plus 30% for wiring. The pitch is set by the bit cell, whose width goes on the pull-downs, two
well gaps, the pull-up gate spacing and the VSS vias at the edges; a denser cell was not attempted.

The extraction holds capacitance only. Magic writes plain capacitors, so the extracted slice does not follow the
corners' cap setting (checked once in each corner's netlist): the slow and fast corners see the nominal wiring of
the slice, while the wire loads outside it (the kit's cparasitic) do follow. With the edge shields in place, two
abutted slices read with the same data in both (one slice's falling BLB beside its neighbour's high BL) differ in
split by 1.3 mV out of 428 mV at ss (`signoff sim signoff/column.toml pair --corner ss`, extracted pair), and the
extracted coupling between the two lines is 0.145 fF.

Benches that preset or probe nets inside a column build their names from the netlist that they include, so the
same bench code serves the schematic (`xcol3.xb5.q`) and the extracted slice (`xcol3.xb5_q`). A preset that names
no node fails the run, because ngspice only warns about it.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics: bit cell, precharge, driver, decoder gates, delay-line units and mux, and the control block's own latches; for daecol64 the replica cell, trip inverter, predecode NAND3 and driver, WLEN buffer, wordline driver and the fine line's units and mux |
| `spice/` | The column, decoder, delay line, control and macro top, and daecol64's column64, replica, decoder64, fine delay, control64, high_address and top. `typeout.py` types out the columns, the replica, decoder64 and both macro tops (with `generate.py`); the others are hand-written |
| `rtl/` | The calibration logic `daecol_cal` and the real-number model `daecol_model` (16 or 64 words) with its parameter file reader |
| `flow/` | The stock OpenROAD flow's configuration and constraints for `daecol_cal` |
| `layout/` | The slice script, the rule script and `plot.py`, which draws `doc/column_slice.png` from the slice's GDS (`make plot`) |
| `benches/` | The plain decks (`typeout.py` types out the macro decks and the line bench), the command benches in `search.py` with the model's parameters in `model.py`, the setup and hold benches in `setup_hold.py`, the post-processing in `post.py` and `macro.py`, the logic's testbenches (`cal_bench.sv`, `cal_standin.sv`, `cal_reset.sv`, `model_top.sv`, run by `logic.py`), the flow script `cal_flow.py`, the slice's own decks, and for daecol64 the decks that `typeout.py` and `typeout64.py` type out and the model's terms from the replica bench in `model64.py` |
| `runs/` | Crossings and recalibration runs outside CI, the area estimate, the block failure estimate (`estimate.py`), the core-minutes of a signoff run (`cpu_time.py`) and the datasheet's plots (`plots.py`) |
| `signoff/` | The configurations of the macro, of daecol64 and of the slices, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, the model's parameters, the logic, the flow's parser, the estimate, the names, the rule script and the typed-out files, and the planted faults |
| `doc/` | The datasheet and its plots, the design review table, the design failures met so far, the crossings and recalibration records, and the picture of the slice |
