# Recalibration across supply and temperature

A die calibrates once, at whatever supply and temperature it has at power-up, and then runs across the whole
range. `make recal` (`runs/recal.py`) checks that one code is enough. At each process corner it runs the split
bench's search at each of the four corners of supply and temperature, takes the code it chose, and runs the
64-cycle pattern and the split at the opposite corner with that code, on the same seed. The supply and
temperature pairs are opposite in both, so the drift of the delay line against the cell adds up rather than
cancels (1.08 V, 85 C against 1.32 V, -20 C is the worst pair, because the line's long starving device slows
more than the cell both hot and at low supply).

The runs below were made with runs/recal.py of commit 1c07d11 on the circuits of commit fdb67c6, 2026-12-25,
when the benches still found the code by a transistor search (bisection over codes, the same pass rule as the
calibration logic). The benches now take the code from daecol_cal on the model, and `make recal` uses it that way,
but it has not been run again since. The delay line has changed since then: its step is about 1.45 times
longer at ss and its starving devices are 0.13 um long instead of 0.4 um, so its drift against the cell over
supply and temperature is not the one these runs saw, and they do not cover it. The runs used the extracted slice in all 16
columns, with the control block, decoder and delay line as schematic. The nominal die ran at ss and ff. Mismatch ran for one case, ss calibrated at 1.32 V, 85 C, with 2 samples, where the pattern
also ran at the calibration point.

| Process | Calibrated at | Failing code, trim | Split at calibration | Checked at | Split at check | Pattern at check |
|---|---|---|---|---|---|---|
| ss | 1.08 V, -20 C | 4, 6 | 211.1 mV | 1.32 V, 85 C | 173.0 mV | 512 bits |
| ss | 1.08 V, 85 C | 4, 6 | 180.2 mV | 1.32 V, -20 C | 192.3 mV | 512 bits |
| ss | 1.32 V, -20 C | 4, 6 | 192.3 mV | 1.08 V, 85 C | 180.2 mV | 512 bits |
| ss | 1.32 V, 85 C | 4, 6 | 173.0 mV | 1.08 V, -20 C | 211.1 mV | 512 bits |
| ff | 1.08 V, -20 C | 5, 7 | 240.0 mV | 1.32 V, 85 C | 235.2 mV | 512 bits |
| ff | 1.08 V, 85 C | 5, 7 | 216.6 mV | 1.32 V, -20 C | 252.9 mV | 512 bits |
| ff | 1.32 V, -20 C | 5, 7 | 252.9 mV | 1.08 V, 85 C | 216.6 mV | 512 bits |
| ff | 1.32 V, 85 C | 5, 7 | 235.2 mV | 1.08 V, -20 C | 240.0 mV | 512 bits |
| ss, sample 1 | 1.32 V, 85 C | 4, 6 | 131.6 mV | 1.08 V, -20 C | 165.9 mV | 512 bits (512 at 1.32 V, 85 C) |
| ss, sample 2 | 1.32 V, 85 C | 4, 6 | 165.6 mV | 1.08 V, -20 C | 192.4 mV | 512 bits (512 at 1.32 V, 85 C) |

No Q bit moved in a write in any of these patterns. At every check the pattern's own figures stayed inside the
rows that the calibrated bench holds at the corners: the precharge kept at least 211.3 ps from every wordline,
SAE and WR (ff, checked at 1.32 V, -20 C), the lowest bitline stayed at 376.3 mV or above, SAE rose in 141.5 ps
or less, and the read's wordline fell at most 91.4 ps after SAE.

The search chose the same code at all four points of each process, so the line tracks the cell closely enough
that the drift between the ends of the ranges stays inside one code, and the two codes of back-off are untouched.
Because the code is the same everywhere, each check's split is the calibration split of the opposite point. The
smallest nominal split, 173.0 mV at ss, 1.32 V, 85 C, is still twice the 80 mV of the split rows.

## Rule

Calibrate once after power-up, before any data is stored, because the calibration writes all 16 words. The code
then holds across 1.08 to 1.32 V and -20 to 85 C, and supply or temperature changes within those ranges need no
recalibration. The code is not kept through a power-down, so every power-up calibrates again.

These runs support the rule at ss and ff for the nominal die and for two mismatch samples of one case. The tt,
sf and fs corners and the other mismatch pairings were not run.

## Earlier runs

The same script ran on the circuits of commit b0168f6, before the driver's write repair, and gave the same codes
at every point. There mismatch sample 1, calibrated at 1.32 V, 85 C, read 428 of 512 bits at 1.08 V, -20 C
although it read all 512 at its own point and its split at the check was 165.3 mV. The code was not at fault:
writes in six columns stored the cell's old data. That failure and its repair are in `doc/failures.md` ("Writes
lost in mismatch at the low supply, cold"), and the same die reads every bit in the table above.

A first run at ss only, on commit cf5e15a (2026-12-24, a commit that never reached main, on the control
block before the wordline and sense-enable repair), also lost bits in mismatch sample 1 (468, 511 and 510 bits at
three checks) and read every bit without mismatch. That netlist was not run again, so whether those losses were
the same write failure is not known.
