# Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's supply, temperature
and wiring ranges: the configuration `runs/crossings.toml` on the circuits of commit fdb67c6, 2026-12-25, with the
column as the extracted slice in all 16 columns and the periphery as schematic. The command was that of
`make crossings` with `-j 8` in place of `-j 3` (9.3 minutes). The late bench's rows set 85 C, so at every
crossing it ran hot. Its cold case at ss, 1.32 V was run apart with
`signoff sim runs/crossings.toml late --corner ss_high_cold --at temp=-20`.

| Crossing | Process | Supply | Temperature | Wiring |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | -20 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |

Every row held at every crossing. The worst figure of each row, with the crossing that gave it:

| Block and bench | Row | Worst figure | Where | Limit |
|---|---|---|---|---|
| Driver, offset (40 samples) | offset_sigma | 7.52 mV | ff_wcs | at most 12 |
| Column and driver, write | write_ss, write_ss_hot | 0.271 ns | ss_bcs, 85 C | at most 1.0 |
| Column and driver, write (8 samples) | write_mismatch | 0 bits | every crossing | 0 |
| Whole macro, leakage | leakage_ff | 1.477 uA | ff_wcs | at most 1.5 |
| Control and decoder, late | late_reads | 64 bits | every crossing | at least 64 |
| Control and decoder, late | late_q_hold | 0 bits | every crossing | 0 |
| Control and decoder, late | late_latch_margin | 714.8 ps | ss_bcs, 85 C | at least 150 |
| Control and decoder, late | late_latch_margin | 2127.7 ps | ss_high_cold, -20 C | at least 150 |
| Delay line, line | line_step_positive | 50.4 ps | ff_wcs | at least 1 |
| Delay line, line | line_step_split, line_step_split_hot | 128.7 mV | ff_low_hot | at least 100 |

The fast process at low supply and high temperature gives the smallest split a step adds (128.7 mV), because
the line slows there more than the cell does. The figure nearest its limit is the standby current with fast
devices and worst-case wiring, 23 nA under the limit (1.480 uA at the lock's own ff corner in the CI run of
fdb67c6).

The same configuration ran on commit b0168f6 (2026-12-24), before the driver's write stacks were moved from the
latch's foot to VSS. Every row held there too, with the write at 0.378 ns (ss_bcs), leakage at 1.492 uA (ff_wcs),
a latch margin of 717.7 ps (ss_bcs, 85 C) and a step split of 127.1 mV (ff_low_hot). write_mismatch did not
exist then. An earlier run, on the control block before the input latches stopped waiting for SAE (2026-12-24,
on commits that never reached main), gave the same rows met, with a latch margin of 160.8 ps at ss_bcs,
85 C.

## The decision instant

The driver does not decide at SAE 50%. Its footer starts to conduct at about a third of SAE's swing, while its
access devices tie the latch nodes to the bitlines until about two thirds, so the bitlines keep a say in the
outcome for part of the edge. The decision bench (`benches/decision.py`, in `make crossings`) measures how long.
It runs the macro with the selected wordline held low by a source, so that no cell pulls the bitlines, and sets
every column's bitlines through switches to the common level that a read leaves on them (measured in a first read
with the wordline held). The switches open 100 ps before SAE reaches 5% of the supply, so SAE's kick and the
latch's own charge act on floating bitlines as in a read. The bench then:

1. bisects each driver's flip point on the floating bitlines to 0.625 mV,
2. adds a differential charge step 80 ps before SAE rises and measures the split it leaves once the access
   devices have shared it with the latch nodes (about 6 mV),
3. starts half that step beyond the flip point on either side and moves the same step, toward the other side,
   across SAE's edge, bisecting its time to about 3 ps.

The latest time at which the step still turns the outcome is the decision instant. There the bitlines' weight in
the decision has fallen to a half. The bench prints it as SAE's level at that time for every driver. All 16
drivers are in the macro netlist with their own mismatch draws, and the sources and switches draw none.

The runs were made on commit 2319c01 with the commands of `make crossings` (the five corners, ss at 85 C, and
mismatch samples 1 and 2 at ss, 85 C), started side by side on 8 cores (about 16 minutes for each run of 28
reads).

| Corner | SAE 5% / 50% / 90% after CLK (ns) | Common level | Step | Mean flip point | Decision before SAE 50% | SAE level at the decision (earliest, median, latest) |
|---|---|---|---|---|---|---|
| tt | 1.335 / 1.379 / 1.446 | 1.234 V | 6.14 mV | -8.12 mV | 16.4 ps | 30.6, 32.3, 34.0% |
| ss | 2.120 / 2.178 / 2.253 | 1.111 V | 6.18 mV | -6.25 mV | 29.0 ps | 23.9% at every driver |
| ss, 85 C | 2.150 / 2.215 / 2.305 | 1.109 V | 6.20 mV | -7.50 mV | 23.9 ps | 30.0% at every driver |
| ss, 85 C, sample 1 | 2.147 / 2.212 / 2.301 | 1.109 to 1.110 V | 6.19 mV | -6.05 mV | 26.9 ps | 27.7, 30.6, 30.6% |
| ss, 85 C, sample 2 | 2.139 / 2.203 / 2.293 | 1.109 to 1.110 V | 6.18 mV | -6.80 mV | 26.6 ps | 28.0, 28.0, 30.9% |
| ff | 0.964 / 1.002 / 1.059 | 1.355 V | 6.13 mV | -9.06 mV | 6.3 ps | 41.5% at every driver |
| sf | 1.684 / 1.732 / 1.796 | 1.111 V | 6.11 mV | -6.88 mV | 15.1 ps | 33.0% at every driver |
| fs | 1.729 / 1.787 / 1.876 | 1.110 V | 6.15 mV | -8.12 mV | 18.8 ps | 33.4% at every driver |

Without mismatch the drivers differ only by the data of their columns, and the time bisection's 3 ps step is
about 3% of SAE's swing, so most corners show one level. The instant comes earliest at the slow corner, cold,
where SAE's edge is slowest against the latch. After the delay line's step was lengthened (commit 46c92ba, which leaves SAE's own
stage and the driver as they were), the bench ran again at ss without mismatch: 23.0% cold and 28.7% at 85 C,
within one step of the time bisection of the first runs. The benches take the earliest level of each corner
(`DECISION_LEVEL` in `benches/search.py`): 30.6% at tt, 23.0% at ss, 27.7% at ss, 85 C (the earliest of the runs
there), 41.5% at ff, 33.0% at sf and 33.4% at fs. The split bench's rows read the bitlines when SAE rises
through that level, and code0_before_wordline is timed from it. A corner or temperature that the table lacks takes
the earliest level recorded for its process.

In a read the bitlines carry more than a flip point's split, and the cell goes on pulling the low one through
the edge, so this instant is where a marginal read is decided, not where a strong read has settled. The common
level sits about 30 mV above the supply at every corner, because PCH_B's rising edge kicks both bitlines when the
precharge lets go. The mean flip points on floating bitlines (-6.25 to -9.06 mV) are close to the ones bisected
with held bitlines (-6.25 to -10 mV), so the output latch's systematic offset shows in both.

Two first versions of the bench gave no usable instant. Stepped from the flip point itself, a driver stayed near
balance for so long that the off access device's own capacitance still steered it after SAE 90%, at ff and in
sample 2 at ss, 85 C. Stepped from a bias of half the split that the bitline shows right after the charge, the
step left only about half that split once the latch nodes had taken their share, so the bias nearly cancelled it
and the instant came at SAE 4 to 16%. Measuring the step after it has settled on the latch nodes fixed both.
