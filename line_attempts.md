# Delay line with a longer step

The aim was a one-code step about 1.45 to 1.5 times longer at ss, cold and hot, so that trim_step and
trim_step_hot keep 80 mV once they are read early on SAE's edge. Code 15 must still complete in the 5 ns cycle
at ss, 85 C (R5), and code 0 must stay ahead of the wordline at every corner (R1). All figures are schematic line
and control with the extracted column, from `signoff sim signoff/daecol.toml BENCH` on this worktree. The line
bench times SAE from START, so its code-0 and code-15 figures leave out the clock buffer.

## Before (d5e9d95)

| Figure | ss, -20 C | ss, 85 C |
|---|---|---|
| Smallest step (line) | 112.8 ps, 11 to 12 | 114.7 ps, 11 to 12 |
| Mean step (line) | 124.5 ps | 129.4 ps |
| Code 0, code 15 from START (line) | 979, 2847 ps | 977, 2918 ps |
| line_step_split | 131.3 mV | 130.1 mV |

| Figure | Value |
|---|---|
| wl_on_minus_sae_ps (sense, code 0) | tt 525.5, ss 841.4, ff 378.4, sf 678.4, fs 661.7 |
| Code 15 read at ss, 85 C (sense) | 32 bits right, sae_edge 132.7 ps, wl_end_after_sae 101.7 ps, access 3.592 ns |
| late at ss, 85 C | 64 bits, q_hold 0, latch margin 699.7 ps |
| leakage_ff | 1.4802 uA |

At ss, 85 C the code-0 path from START was: mux 1 107 ps, mux 2 142, mux 3 141, mux 4 158, SAE NAND 83, taper 122
and 106, SAE drivers 117 (977 ps).

## Attempts

1. Longer units and a faster code-0 path. The first taper inverter of the SAE stage doubled, the mux select
   devices three times as wide, the starving devices 0.6 um long and the units' unstarved PMOS (M6 of the rise
   unit, M1 of the fall unit) 0.2 um long. Smallest step 142.6 ps cold (1.26 times) and 149.1 ps hot (1.30), code
   15 at 3414 ps hot, late margin 114.5 ps (missed), leakage 1.4583 uA. The step grew unevenly: the steps at the
   carries into group 3 stayed short.
2. Scratch runs of the line bench's deck (not committed), to find what sets the steps:
   - Wider mux path devices (I and G) cut code 0 by up to 270 ps, but each group's last unit then drives a
     heavier G input, so code 15 did not move and the steps at the carries fell to 60 to 100 ps. Only the select
     devices were kept wide.
   - Group 1's unit had its EN on START, which rises with the set edge and made group 1 about 25 ps longer than
     one unit. Group 3's units saw the buffered enable rise late when the edge came early, so group 3 was
     shorter at code 4 than at code 5. Group 1's EN tied high and the enable buffer twice as wide made the
     steps even (mean over smallest 1.04, against 1.13 before).
   - A long starving device and the 0.2 um PMOS both slowed the line more when hot: the sum of the 15 steps was
     0.92 to 0.94 times as long cold as hot, against 0.96 before, so the cold step fell short first. A narrow
     starving device at minimum length (0.3 um by 0.13 um) loses more current when cold, and the sum came out
     0.99 to 1.03 times as long cold as hot.
3. Starving devices 0.31 um (rise unit) and 0.33 um (fall unit) by 0.13 um, group 1's EN high, enable buffer
   twice as wide. Smallest step 167.1 ps cold and 168.1 ps hot, but the late margin was 75.2 ps. START as a
   NAND2 of two instead of one gave 117.2 ps.
4. The bench's SAE arrives one taper delay after SAEN, but the input latches open from SAEN through the capture
   delay and RBUSY, so the taper did not help R5. The doubled taper inverter moved the wordline's end 90 ps
   later against SAE at code 15 (191 ps, against 102), which read_wordline_end (150 ps at the calibrated code)
   would not stand, so it went back to one. The capture delay became two buffers (193 ps at ss, 85 C, against
   227 for the delay gate) and the starving devices 0.32 um and 0.34 um. This is the committed state.

## After (committed)

| Figure | ss, -20 C | ss, 85 C | Limit |
|---|---|---|---|
| Smallest step (line) | 165.6 ps, 0 to 1 (1.47 times) | 166.2 ps, 13 to 14 (1.45 times) | 1.45 to 1.5 times before |
| Mean step (line) | 171.5 ps | 172.3 ps | |
| Code 0, code 15 from START (line) | 905, 3477 ps | 913, 3497 ps | |
| line_step_split | 192.8 mV | 188.4 mV | at least 100 mV |

| Figure | Value | Limit |
|---|---|---|
| wl_on_minus_sae_ps (sense, code 0) | tt 504.5, ss 805.1, ff 363.4, sf 649.4, fs 635.4 | at least 100 ps |
| Code 15 read at ss, 85 C (sense) | 32 bits right, sae_edge 132.9 ps, wl_end_after_sae 101.7 ps, access 4.139 ns | 32 bits |
| late at ss, 85 C | 64 bits, q_hold 0, latch margin 189.2 ps | 64, 0, at least 150 ps |
| leakage_ff | 1.4429 uA | at most 1.5 uA |
| power_tt | 0.708 mW | at most 1.2 mW |
| Smallest step at tt, ff, sf, fs (line) | tt 104.1, ff 77.7 (was 50.3), sf 139.3, fs 124.2 ps | at least 1 ps |

What changed, by file:

| File | Change |
|---|---|
| xschem/line_unit_rise.sch | M5 0.32/0.13 um (was 0.85/0.4), M6 0.2 um long |
| xschem/line_unit_fall.sch | M7 0.34/0.13 um (was 0.85/0.4), M1 0.2 um long |
| xschem/line_mux.sch | select devices M3, M7 6 um and M6, M10 3.6 um (were 2 and 1.2) |
| xschem/line_enbuf.sch | every device twice as wide |
| spice/delay_line.spice | group 1's EN tied to VDD |
| spice/control.spice | START a NAND2 of two, capture delay two buffers in place of the delay gate |
| benches/sense.py | prints the remaining figures when a read at a low code fails (it stopped with a traceback) |

## Open points

- The access at code 15 grows with the steps (4.139 ns at ss, 85 C, against 3.592). Code 0 fires 65 to 75 ps
  sooner after START in the line bench, yet R1 at ss fell from 841 to 805 ps and at ff from 378 to 363 ps, which
  we have not traced. The calibrated and access benches were not run, so the failing code is only bounded by the
  sense bench's reads at code 4: all 32 bits right at ss, sf and fs (so f is 3 or less there, against 4 and 5
  before), 16 at tt and ff (f is 4 or more). Code 0 fails wherever R1 holds, and the failing code stays well
  inside 0 to 13, but access_ss and the split rows at the new calibrated code are not measured.
- trim_step and trim_step_hot were not rerun. They are read at SAE 50% today and should rise about as much as the
  step.
- The recalibration rule (one code holds across supply and temperature, `doc/recalibration.md`) was found with
  the old line, whose long starving device slowed it when hot. The new line's step is nearly flat from -20 to
  85 C, so `make recal` should be run again.
- The model's SAE table (`daecol_model`) and any recorded step figures in the documents are the old line's.
- The late margin of 189 ps is the thinnest figure. Most of the read's tail after SAEN is the capture delay, the
  flop's reset (about 0.42 ns at ss, 85 C) and the input latch (about 0.5 ns), which this change did not touch.
