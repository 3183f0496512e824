Design review
=============

The plan of daecol was reviewed before any design work by readers who had only the specification and the plan.
Each finding below came with a failing case, and the plan was fixed before the circuits were drawn. A second
review of the plan added the cases S1 to S4, a review after the first build added T1 to T8, and a review of the
finished build added V1 to V7, and a review of the model's check and of where the driver decides added W1 to
W6. The plan of the 64-row mode (daecol64) added U1 to U5. The last column names the bench and figure that now covers each finding. Figures are printed by those benches in every sign-off run, and the README gives their values.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The trim only bypassed the starving devices, so code 0 still fired after the wordline and passed at every
       corner, and every calibration ended in error.
     - serious
     - Each binary group of the delay line has a mux that takes it out of the path. START comes from the clock
       buffer, and a read's wordline waits for RBUSY and one delay gate, so the sense enable of code 0 comes
       before the wordline opens the cell.
     - ``wl_on_minus_sae_ps`` of the code-0 probe in calibrated (time from SAE to the wordline reaching 0.35 V,
       or to the end of the read where it never does), code0_before_wordline; trim_range.
   * - R2
     - SAE reset through the whole delay line, so the precharge fought a footed latch in every read.
     - serious
     - SAE = line AND RBUSY falls one gate after the read ends. PCH_B is the OR of the clock gate, RBUSY, SAE and a
       delayed wordline enable, and the wordline enable and WR both wait for PCH_B.
     - ``pch_margin_ps`` in pattern (tt) and calibrated (every corner): the least margin between the precharge
       and any wordline, SAE or WR, negative for an overlap.
   * - R3
     - The bitline budget left out the driver's latch nodes, so the slew and the step's split were lower than
       planned.
     - serious
     - The driver's latch nodes are counted in the bitline. The bitline with the driver attached is 32.7 fF
       (column_cap bench at ss, schematic, run outside CI).
     - ``bitline_slew_mv_per_ps`` in split; split_ss.
   * - R4
     - A 50 mV step leaves the weakest column below 80 mV after the two-code back-off.
     - serious
     - One code adds about 120 ps at ss, which is well over 100 mV at the measured slew.
     - ``step_mv`` in split (trim_step, trim_step_hot); split_ss, split_ss_hot.
   * - R5
     - Code 15 at ss hot ended after the clock's high phase, so the search failed at its first code.
     - serious
     - A read ends at its own SAE: RBUSY holds START and the wordline until the output latches have captured, and
       the input latches stay closed until the access has ended (S1).
     - ``code15_reads_right`` of the code-15 probe in calibrated at every corner (code15_read); the late bench (S1).
   * - R6
     - Enables launched from the clock raced flops that launched WE, A and D, so a write followed by a read pulled
       the bitlines with stale data.
     - serious
     - CEN, WE, A and D pass through latches that are closed from the clock edge until the access has ended.
     - The pattern's write of word 15 followed by a read of word 0; ``access_correct_bits`` of the access bench,
       which writes word 6 and then reads word 4.
   * - R7
     - TRIM = f + 2 wrapped to 0 for f = 14, and the error exits were not told apart from a real f = 13.
     - serious
     - daecol_cal raises error, keeps TRIM at 15 and sets code_fail to 31 when code 15 fails, when f is 14 or
       15, or when code 0 passes in either polarity. The command benches print no code_fail after an error, so
       trim_range fails.
     - cal_bench: the model cases "code 15 fails", "14 fails with 15 passing" and "code 0 passes", and the
       scripted stand-in dies of ``benches/cal_standin.sv`` (one polarity never fails, f = 14 or 15 in either
       polarity, a repeat after an error).
   * - R8
     - A read that never updated Q compared equal, and the model's resolve time was undefined for a split of 0.
     - serious
     - The search alternates word 0 and word 1, so a correct read always changes Q. The model takes
       max(abs(s - o), 0.1 mV) in the resolve time and returns the wrong bit when the split is not above the
       offset in the data's direction.
     - cal_bench; the model tests in ``tests/test_logic.py`` (a split of exactly 0, just above and just below
       the offset, for both data values).
   * - R9
     - A 64-cycle macro run takes 40 to 50 minutes, so the first count of runs overran CI.
     - serious
     - Input latches in place of flops, a short access bench, and ``minutes = 75`` on the long benches. The
       benches take the trim from the calibration logic on the model and check only codes f and f + 1 on
       transistors, from preset cells. The 30-minute aim of CI is listed as unmet (66.8 minutes).
     - The README records each bench's CPU time and the CI time; ``ci_time`` in the pending list.
   * - R10
     - The access budget gave the clock and flops less than half the kit flop's clock-to-output.
     - minor
     - Re-budgeted with input latches. The read's wordline also waits for RBUSY, a kit flop, and a delay gate.
     - access_ss, access_ss_hot.
   * - R11
     - The control block had no inputs for the drivers' outputs.
     - minor
     - SA_Q and SA_QB of every column go to the control block's output latches.
     - The macro netlist.
   * - R12
     - The model's times were taken from different points.
     - minor
     - Every time of the model counts from CLK 50%: t_wl, t_sae and the access are measured from the clock's
       50% crossing in the same macro read.
     - model_access.
   * - R13
     - The offset row ran at typical only, while the model needs offsets at each corner.
     - minor
     - offset_sigma is held at tt. The model's offsets are bisected inside the macro at each bench's own corner
       and sample (see S4). Runs without mismatch measure them too, because the drawn driver has a systematic
       offset (V2).
     - offset_sigma; split (model_agrees in every sample); model_access.
   * - R14
     - The first read of the inverse pass returned the same word as the last read, so Q did not move.
     - minor
     - The inverse pass reads from word 15 down, and every read changes every bit of Q.
     - func_tt, func_corners; ``test_pattern_changes_every_bit_on_every_read``.
   * - R15
     - The reset test would see Q unknown if the macro's Q were X at power-up.
     - minor
     - The reset test drives every input of daecol_cal, macro_q included, to a known value, and counts the
       output bits that are X or Z after reset.
     - cal_reset, and a test in ``tests/test_logic.py`` that leaves a register out of the reset in a copy and
       sees a non-zero count.
   * - S1
     - At ss hot, code 15 and 40% duty, a read ends about 0.6 ns after the clock falls. Input latches that
       reopen at the falling clock let the next address or data reach the array while the wordline or WR is on.
     - serious
     - The latches open only while CLK, the clock gate, RBUSY and the wordline enable are all low; with the
       wordline enable low no wordline can rise and WR is off. Each input also passes a hold delay, which gives
       the hold time its margin. Waiting for the precharge, as first built, or for SAE to fall, as the second
       build did, left the latched inputs only 0.1 to 0.15 ns ahead of the next edge after a code-15 read at ss hot.
     - The late bench at ss 85 C: code 15, 40% duty, inputs moving 0.1 ns after every edge, reads around a write
       (late_reads, late_q_hold), and ``latch_margin_ps``, the latched inputs' lead on the edge that uses them
       (late_latch_margin).
   * - S2
     - The driver's latch nodes swing fully in a write, so an output latch set from them would take the written
       data, and Q would not hold until the next read.
     - serious
     - Both inputs of each output latch are gated by SAE, which stays low in a write.
     - ``q_write_changes`` of pattern, calibrated and late (Q bits that move in a cycle without a read).
   * - S3
     - A code calibrated once at one supply and temperature is never checked at the others, and the user has no
       rule for when to recalibrate.
     - serious
     - Calibration at each end of supply and temperature, checked at the opposite end, at ss and ff. The code
       was the same at all four points of each process and every check read all 512 bits, so the README's rule
       is to calibrate once after power-up, before data is stored. A mismatch sample that lost bits at the
       opposite point turned out to lose writes, which the driver's write repair fixed.
     - ``make recal`` (outside CI), results in ``doc/recalibration.md``; write_mismatch for the write failure it
       found.
   * - S4
     - The model's offsets would come from a separate deck of 16 drivers, whose mismatch draws differ from the
       macro's at the same seed.
     - serious
     - The offsets are bisected with each column's bitlines held by two sources placed last in the column
       subcircuit of the same netlist, so no device that draws mismatch moves. A run with an extra element
       placed the same way reproduced the sample's bitline waveforms within 0.3 uV (ss sample 1, run once
       outside CI).
     - split: the model's f fails and f + 1 passes on the same sample (model_agrees).
   * - T1
     - The extracted slice is flat (``xb3/q`` becomes ``xb3_q``), so presets and probes under the schematic's names
       would miss, and ngspice only warns about a preset on a missing node.
     - serious
     - Every bench builds the inner names from the netlist that it includes (``ColumnNames`` in the bench code),
       and a run whose log shows a preset on a missing node fails, as does a probe of a missing vector.
     - ``tests/test_names.py`` (schematic and flat netlists, a real ngspice run of each, a wrong name); every macro
       bench in CI simulates the extracted slice.
   * - T2
     - A 100 mV nominal step leaves the weakest column at 80 mV, and steps across a carry can be shorter.
     - serious
     - The line bench times SAE at all 16 codes with its real load, and holds the smallest step and the split it
       adds on the weakest column, taken as 0.78 of the bench's nominal bitline slew.
     - ``line_step_positive`` at every corner, ``line_step_split`` and ``line_step_split_hot`` at ss;
       trim_step, trim_step_hot.
   * - T3
     - Recalibration runs that pair the benign corners would hide the drift between the line and the cell.
     - serious
     - Calibration at each of the four supply and temperature corners, checked at the opposite one, at ss and ff,
       with mismatch for ss calibrated at 1.32 V, 85 C and checked at 1.08 V, -20 C.
     - ``make recal`` (outside CI), results in ``doc/recalibration.md``; the README gives the rule.
   * - T4
     - A lone slice's extraction drops the coupling to the neighbouring slice's bitline.
     - serious
     - A VSS line on Metal2 at each edge of the slice shields the bitlines.
     - The extracted pair of abutted slices: 0.145 fF between one slice's BLB and the next slice's BL.
   * - T5
     - A wordline on budget would open the cell before the code-0 sense enable.
     - serious
     - The wordline waits for the code-0 path plus a margin.
     - code0_before_wordline at every corner; trim_range.
   * - T6
     - The macro top counted the wire inside the slices a second time.
     - minor
     - The top keeps only the runs from the decoder and the control block to the array's edge. Magic's
       capacitances are plain capacitors, so they do not follow the corners' cap setting.
     - The macro netlist; the README's notes on the extracted figures.
   * - T7
     - The standby estimate did not add up, and a faster SAE needs a wider driver.
     - minor
     - Control 0.25 uA, decoder and delay line 0.25 uA, array with drivers 0.8 uA.
     - leakage_ff.
   * - T8
     - With trim bits 1 and 2 swapped every listed row still passed.
     - minor
     - The line bench's every-step-positive row.
     - The planted fault ``trim_bits_swapped``, caught by ``line_step_positive``.
   * - V1
     - CI ran 66.8 to 74 minutes on 8 cores (about 560 core-minutes), so on a machine of 2 cores it would pass the
       120-minute limit and nothing could land.
     - serious
     - Simulator options measured against a reltol 1e-5 reference. The trapezoidal rule at 1e-4 came nearer it on
       0.69 of the CPU. It flipped a marginal read at f + 1 in a mismatch sample while the check judged only
       codes, and is back now that the check judges in millivolts. Offset runs stop once Q has settled and start
       from a narrower span without mismatch, and the access bench runs at ss, 85 C only. The budget, now 330
       core-minutes (W4), is still missed by about 25 and stays listed.
     - The README's table of core-minutes by bench from the clean-clone CI (``make cputime``,
       ``runs/cpu_time.py``); ``ci_time`` in the pending list.
   * - V2
     - Every driver flipped at -6 to -11 mV in the macro while the driver alone averages 0.1 mV.
     - serious
     - The output latch hangs one gate more on SA_Q than on SA_QB (reset assist M20). A dummy PMOS on SA_QB at
       0.42 um takes most of it and leaves about -1.5 mV, so that a read without split resolves to ones (a latch
       balanced exactly read every low code right in runs without mismatch). It came back once the model had
       its foot and the check judged in millivolts.
     - ``offset_mean_mv`` printed by every calibration, own row offset_mean at tt, ss and ff; the offsets bench
       for single runs.
   * - V3
     - The input setup was an estimate, and random reads and writes with 0.3 ns of setup at ss read wrong words.
     - serious
     - The setup and hold bench bisects CEN, WE, A and D on a code-15 read, a write and a read. It found 0.72 to
       0.80 ns at ss, limited by the enables' path into the read-busy flop. Taking CEN and WE from the pins into
       that flop, with no hold delays, gives 0.225 ns cold and hot and a hold of 0.05 ns at ff. It was out for a
       while because a marginal read in a mismatch sample failed the model's code check, and is back with the
       check in millivolts.
     - setup_ss, setup_ss_hot, hold_ff; ``tests/test_setup_hold.py``.
   * - V4
     - Most of the model's file parsed its parameter file, so the model did not read like its equations.
     - minor
     - The reader is an include of its own, and the model's file starts with the terms and the read.
     - ``tests/test_logic.py`` and ``tests/test_model_params.py`` unchanged; cal_bench, cal_reset.
   * - V5
     - trim_step_hot stood 1.6 mV over its limit, and the model's failing code at sf on less than 1 mV.
     - minor
     - Both are printed with their margin after the options change, from the clean-clone CI (README, Results).
     - ``model_fail_margin_mv`` and ``model_pass_margin_mv`` of every calibration; trim_step_hot; the README's
       margins.
   * - V6
     - ``make sim`` ran for about half an hour without printing anything.
     - minor
     - The pattern deck stops at the end of every cycle and prints it, and the target follows the run's log.
     - ``make sim``; the pattern deck's tests.
   * - V7
     - The constraints gave macro_q the 3.5 ns access limit, but the search reads first at code 15, whose Q comes
       4.132 ns after the edge at ss.
     - minor
     - macro_q's budget is the code-15 read at ss.
     - cal_setup_slack.
   * - W1
     - The offsets were bisected with the bitlines held by sources near the precharge level, so SAE's kick and the
       read's own common level were missing, and a bisection on floating bitlines in a real read would have let the
       cell pull them before the decision.
     - serious
     - The selected wordline is held low by a source in the offset runs, the bitlines are set at the read's own
       high-bitline level and float from 100 ps before SAE 5%, and each offset is the floating bitlines' split at
       the decision instant in the two runs that bracket the flip.
     - Every calibration (``Bench.offsets``); offset_mean at tt, ss and ff; ``tests/test_search_flow.py``.
   * - W2
     - The model's r was a column's weakest half-cell with one t_wl, so it was pessimistic on the other three
       half-cells by 9 to 25 mV at f + 1 in a mismatch sample, and that error would have explained every
       disagreement.
     - serious
     - r, t_wl and the wordline's rise t_r are fitted per half-cell for words 0 and 1, from the clock edge to the
       first 120 mV of the code-15 read. The other 14 words take the column's weakest half-cell.
     - model_split_error in the calibrated bench at five corners and in the split bench's 16 samples.
   * - W3
     - At the ends of the code range the check passed a die whose own calibration would end in error, and R1
       timed SAE 50% while the driver decides earlier.
     - serious
     - The run fails when the transistors' reads would make daecol_cal raise error: a polarity that has not failed
       is read further down on its own, and a failing code of 14 or more fails. No read leaves codes 0 to 15. R1
       is timed from the decision level.
     - ``benches/model_check.py`` with ``tests/test_model_check.py``; the stand-in flows in
       ``tests/test_search_flow.py``; code0_before_wordline at five corners.
   * - W4
     - The budgets sat below the plan's own count of macro cycles.
     - serious
     - 330 core-minutes for ``signoff/daecol.toml`` and 55 minutes for CI, from the count; the trapezoidal rule is
       back and the code-0 reads ride in the first polarity only. ci_time stays listed while missed.
     - The README's core-minute table from the clean-clone CI.
   * - W5
     - Judging rows at both codes would have added a second pattern to the calibrated bench, and the model timed
       its own 7-read sequence, not the bench's cycles.
     - serious
     - At the transistors' own code + 2 the calibrated and access benches run a short sequence, and the split bench
       its two reads. ``model_top`` runs the bench's own cycle list at a given TRIM (``+cycles=FILE``), and
       model_access compares model and transistors read by read.
     - model_access from the calibrated bench; ``tests/test_model_cycles.py``.
   * - W6
     - The split and step rows read the bitlines at SAE 50%, while the driver's footer conducts from about a third
       of SAE's swing. Read earlier on the same edge, trim_step_hot fell under 80 mV.
     - serious
     - The decision bench measures the instant at five corners and in two mismatch samples at ss, 85 C (23% of
       SAE's swing at ss cold, 28% hot). The split and step rows read there, R1 is timed from it, and the delay
       line's step is 1.45 times longer at ss, with code 0 ahead of the wordline and code 15 inside the cycle.
     - ``make crossings`` (``benches/decision.py``, ``doc/crossings.md``); split_ss, split_ss_hot, trim_step,
       trim_step_hot, code0_before_wordline, line_step_split.
   * - U1
     - Behind a replica, code 0 cannot fail, because everything after the trip keeps adding split, so a per-die
       search would end in error on every die.
     - serious
     - daecol64 reads at one fixed code with no search. The replica (12 cells on RWL) trips soon after the
       wordline, and the fine line and the sense-enable stage add the rest. Code 0 still leaves hundreds of
       millivolts (the chain after the trip alone is about 1 ns at ss), so the fixed code is 1, the lowest with a
       step to spare.
     - replica_reads, split64, split64_ss, split64_ss_hot in the replica bench (``signoff/daecol64.toml``).
   * - U2
     - A step of 100 mV on the 64-row bitline would put code 15 past the 5 ns cycle.
     - serious
     - The fine line's step is shorter, and the read's wordline has no hold delay in daecol64 (control64) and
       waits for the precharge rail driver's input. A code-15 read ends inside the cycle at tt, ff, sf and fs,
       but not at ss, where SAE comes 4.13 ns after the clock at code 15 and the steps are 92 ps, so the row is
       listed with three recorded attempts.
     - code15_read64 (the code-15 read and the read after it) and precharge_interlock64.
   * - U3
     - The plan's standby limit for 64 rows sat below what the array alone draws.
     - serious
     - The row holds 4.0 uA, the sum of the parts' estimate, and the datasheet compares both modes per bit.
     - leakage64_ff.
   * - U4
     - A per-die search with the model's terms would have cost about 650 core-minutes in the 64-row mode.
     - serious
     - No search; seven cycles a replica run, 4 mismatch samples at ss cold and 4 hot in CI and 16 of each in
       ``make replica-mismatch``.
     - The README's core-minute table.
   * - U5
     - Words 0, 1, 31, 32, 62 and 63 select only half of the predecode lines, so a dead predecode gate could pass.
     - serious
     - pattern64 reads words 0, 9, 18, 27, 36, 45, 54 and 63, each of the 16 predecode lines once. A single row's
       stuck-low wordline outside them is not covered.
     - pattern64 at tt.
