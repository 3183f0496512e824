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

All figures below come from the schematic (no layout is drawn yet) and from one run: `CI, clean clone of commit ebe55d1, 2026-12-24` (the `.ci/run`
of this checkout with an empty HOME, which ended in `SIGNOFF OPEN`). Where a row runs at several corners or
samples, the figure is the worst, with the range. The model does not exist yet, so no figure comes from it.

| Row | Figure (worst) | Limit | Where | Met |
|---|---|---|---|---|
| func_tt | 512 bits | at least 512 | tt, code 15 | yes |
| func_corners | 512 bits at every corner | at least 512 | tt, ss, ff, sf, fs, calibrated code | yes |
| access_ss | 2.145 ns | at most 3.5 (stretch 2.5) | ss, -20 C | yes, stretch too |
| access_ss_hot | 2.152 ns | at most 3.5 (stretch 2.5) | ss, 85 C | yes, stretch too |
| offset_sigma | 7.00 mV | at most 12 (stretch 8) | tt, 40 samples | yes, stretch too |
| split_ss | 222.6 mV (222.6 to 364.5) | at least 80 | ss, -20 C, 8 samples | yes |
| split_ss_hot | 246.3 mV (246.3 to 318.1) | at least 80 | ss, 85 C, 8 samples | yes |
| trim_range | failing code 2 at every corner | 0 to 13 | five corners | yes |
| trim_step | 177.8 mV (177.8 to 225.2) | at least 80 | ss, -20 C, 8 samples | yes |
| trim_step_hot | 181.9 mV (181.9 to 228.9) | at least 80 | ss, 85 C, 8 samples | yes |
| write_ss | 0.478 ns | at most 1.0 | ss, -20 C | yes |
| write_ss_hot | 0.461 ns | at most 1.0 | ss, 85 C | yes |
| leakage_ff | 2.39 uA | at most 1.5 | ff, 1.32 V, 85 C | **no**, listed in `signoff/pending` |
| power_tt | 0.757 mW | at most 1.2 | tt, 200 MHz | yes |
| model_access | none: the model is not built | at most 10% | | **no**, listed |
| cal_bench, cal_reset, cal_setup_slack, cal_hold_slack, cal_routed | none: the calibration logic is not built | | | **no**, listed |

The project's own rows, from the design review (`doc/design_review.rst`):

| Row | Figure (worst) | Limit | Where | Met |
|---|---|---|---|---|
| code0_before_wordline | 339.1 ps (339.1 to 772.9) | at least 0 | five corners | yes |
| precharge_interlock_tt | 175.8 ps | at least 50 | tt, code 15 | yes |
| precharge_interlock | 134.8 ps (134.8 to 263.4) | at least 50 | five corners, calibrated code | yes |
| code15_read | 1 at every corner | at least 1 | five corners | yes |
| q_hold_tt, q_hold | 0 bits | 0 | tt code 15; five corners | yes |
| late_reads | 64 bits | at least 64 | ss, 85 C, code 15, 40% duty | yes |
| late_q_hold | 0 bits | 0 | ss, 85 C | yes |
| late_latch_margin | 248.3 ps | at least 150 | ss, 85 C | yes |

Other figures of the same run: the calibrated trim is 4 at every corner; the weakest column's bitline slew is 0.87 to 1.10 mV/ps
in the split samples; the planted DIN swap is caught (the faults check passed). The bitline with its driver is 32.7 fF
(`signoff sim signoff/daecol.toml column_cap --corner ss`, schematic, outside CI).

## Set-up and use

Two commands do all the set-up on a machine with the tools below:

    make sim     # the pattern at typical: checkerboard and inverse, 64 cycles at 200 MHz, code 15
    make test    # netlists, every configuration through signoff, then the project's own tests

`make test` prints `signoff/pending`, the list of open items, before it starts. CI runs `.ci/run`, which installs
pytest and calls `make test`.

The project needs ngspice 45 with the kit's OSDI models, xschem, IHP SG13G2 under `$PDK_ROOT`, Python 3 and
`signoff`. signoff is the project's sign-off command: it runs the benches at every corner and sample that a row
names and holds each figure to its limit. Only a last line of `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending`, a clean run ends in `SIGNOFF OPEN`.

## CPU time

Wall time of each run in the same CI run, on 8 cores with eight runs at a time; each run is one ngspice thread.
The whole `.ci/run` took 70.3 minutes (4216 s), against the specification's aim of 30 minutes, which stays listed
as `ci_time`. A 5 ns cycle of the whole macro costs about 30 s.

| Bench | Cycles a run | Runs in CI | Minutes a run |
|---|---|---|---|
| pattern | 64 | 1 (tt) | 34.1 |
| calibrated | 82 to 84 (search and pattern) | 5 corners | 36.7 to 41.1 |
| access | 25 to 27 | 6 (every corner, and ss hot) | 10.9 to 13.9 |
| split | 28 | 16 (8 samples at ss, cold and hot) | 13.0 to 15.4 |
| offset | driver alone, bisection | 40 samples | under 0.1 |
| write | 2 | 2, and 2 more for the planted DIN swap | 0.8 to 0.9 |
| late | 5 | 1 | 2.4 |
| power | 8 | 1 | 3.9 |
| leakage | 30 ns, clock stopped | 1 | 0.2 |

The access bench runs at every corner because model_access names no corner; until the model exists those four
extra runs give only access times.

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

CEN, WE, A and D must be stable from the setup time before a rising edge until 0.1 ns after it. They pass
through latches that are open only while CLK is low and the previous access has ended, so an input may change
right after the hold time even when a read outlives the clock's high phase.

## How an access runs

At the rising edge the clock gate turns the precharge off (PCH_B high). A write then raises the selected
wordline and WR, and the driver pulls BL (D = 0) or BLB (D = 1) low through its access devices, latch pull-down
and footer. A read sets RBUSY, which holds START high, and raises the wordline once RBUSY and one delay gate have
passed. The delay line starts with the clock buffer, and its output AND RBUSY is the sense enable (SAE). At SAE
the driver's access devices isolate its latch, its footer turns on and the latch resolves, the wordline falls,
and the output latches capture. A delay gate later RBUSY clears, which drops SAE. The precharge comes back only
when the clock gate, RBUSY, SAE and a delayed wordline enable are all low. The input latches open once CLK,
the clock gate, RBUSY, SAE and the wordline enable are low, so no wordline can rise and WR is off whatever they pass.
A read therefore ends at its own SAE, and code 15 fits the 5 ns cycle at the slow corner.

Each output latch is set and reset through gates enabled by SAE, so a write leaves Q alone.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics: bit cell, precharge, driver, decoder gates, delay-line units and mux. `typeout_column.py` and `typeout_periph.py` type them out from their size tables |
| `spice/` | The column, decoder, delay line, control and macro top. `typeout.py` types out column, control and daecol; decoder and delay line are hand-written |
| `benches/` | The plain decks (pattern, write, leakage, power, offset, late, column_cap; `typeout.py` types out the macro decks), the command benches in `search.py`, and the post-processing in `post.py` and `macro.py` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code and of the typed-out files, and the planted DIN swap |
| `doc/` | The design review table and the design failures met so far |
