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

RESULTS_TABLE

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

CPU_TABLE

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
