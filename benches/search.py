"""Command benches that calibrate the macro's trim code on the real-number model, check that code on
transistors, then measure at it.

    python3 benches/search.py calibrated|access|split|offsets

The model's parameters come from transistor runs at the bench's own corner and seed: a read of words 0 and 1 at
code 15 in both polarities with bitline probes (wordline, ramp, leakage, SAE and output latch), the delay line
alone at all 16 codes, the driver's resolve time, and the 16 drivers' offsets measured in the same macro
netlist. The offsets are measured at every corner, not only in mismatch samples, because the drawn driver has a
systematic offset of its own. The calibration logic then runs on the model in Icarus, and the transistors must
fail at its failing code f and pass at f + 1 in the same reads that the logic makes.
"""

import os
import re
import statistics
import sys
from pathlib import Path

import macro as m
import model
import post

BACK_OFF = 2
HIGHEST_CODE = 15

# The level at which the wordline starts to turn the access devices on. It is one level for every corner, so
# where the threshold is lower (fast corners) the R1 figure overstates the margin by the few picoseconds that
# the wordline takes from the threshold to this level.
ACCESS_ON_V = 0.35

# SAE's level at the drivers' decision instant, as a share of the supply: the earliest of the 16 drivers in the
# decision bench (benches/decision.py) on commit 2319c01, run as `make crossings` does, and again at ss on the
# longer line of 46c92ba (Crossings of the ranges, The decision instant). At ss hot it is the earliest of the runs
# without mismatch and of mismatch samples 1 and 2. The split and step rows read the bitlines there, and R1 is
# timed from it.
DECISION_LEVEL = {("tt", 27): 0.306, ("ss", -20): 0.230, ("ss", 85): 0.277, ("ff", 85): 0.415, ("sf", -20): 0.330,
                  ("fs", 85): 0.334}

# Ramp samples are taken from the simulator's points by interpolation at this step.
RAMP_STEP_S = 2e-12

# Bitline levels while a driver's offset is measured: the common level sits where a read's bitlines are at SAE.
OFFSET_COMMON_DROP_V = 0.02

# Offsets are bisected to 2.5 mV. A mismatch sample starts from +-40 mV; a run without mismatch, whose offsets sit
# at -6 to -11 mV (the output latch's systematic offset), starts from +-20 mV and saves a run.
OFFSET_RANGE_V = 0.04
OFFSET_STEPS = 5
NOMINAL_OFFSET_RANGE_V = 0.02
NOMINAL_OFFSET_STEPS = 4
# A mid-range code leaves the latch nodes time to follow the held bitlines. In a calibration the run stops once Q
# has settled after SAE at that code: the driver resolves the last bisection step's 1.25 mV in about 0.15 ns and
# the output latch follows within 0.5 ns at every corner. The offsets bench alone does not know SAE's time and
# keeps a 4 ns cycle.
OFFSET_CODE = 8
OFFSET_SETTLE_NS = 1.0
OFFSET_PERIOD_NS = 4.0


def worst_case_memory(word, data):
    """word holds data, and the other 15 words hold its inverse."""
    return {a: data if a == word else m.inverse(data) for a in range(m.WORDS)}


def given_trim():
    """The code given as the parameter trim (`--at trim=N`), or None."""
    given = os.environ.get("SIGNOFF_TRIM")
    if not given:
        return None
    trim = int(float(given))
    if trim != float(given) or not 0 <= trim <= HIGHEST_CODE:
        raise SystemExit(f"the given trim {given} is not a code")
    return trim


def read_results(cycles, timing, waves, vdd, memory, q_start):
    """For each read, whether every bit of Q was right at its end."""
    expected = m.expected_reads(cycles, memory, q_start)
    seen = m.q_words(waves, [timing.sample(k) for k in range(len(cycles))], vdd)
    return [want == got for (want, is_read), got in zip(expected, seen) if is_read]


def data_split(waves, column, stored):
    """The column's bitline split in the direction of the stored bit, as a function of time."""
    bl, blb = waves[m.bitline(column)], waves[m.bitline(column, "blb")]
    if stored:
        return lambda t: m.value_at(bl, t) - m.value_at(blb, t)
    return lambda t: m.value_at(blb, t) - m.value_at(bl, t)


class Bench:
    def __init__(self, context):
        self.context = context
        self.folder = Path(context["dir"])
        self.vdd = float(context["vdd"])
        self.netlist = Path(context["netlist"]).read_text()
        self.mismatch = "_mismatch" in Path(context["header"]).read_text()
        m.use_column_netlist(self.netlist)
        self.cycles = 0
        self.runs = 0

    def run(self, stem, body, top=None):
        """One ngspice run of the macro deck with this body. top = (name, cells, macro top) replaces the cells
        and the macro top with these texts, written to the run folder."""
        context, top_file = self.context, None
        if top is not None:
            name, cells, macro_top = top
            context = dict(context, netlist=str(self.folder / name))
            top_file = self.folder / name.replace(".spice", "_top.spice")
            (self.folder / name).write_text(cells)
            top_file.write_text(macro_top)
        m.run_ngspice(m.macro_deck(f"daecol {stem}", context, body, top=top_file), self.folder, stem)

    def simulate(self, cycles, trim, memory, q_start, probes, timing=None, top=None):
        """Run the cycles from preset cells; returns the waveforms of Q and of the probes."""
        timing = timing or m.Timing()
        self.runs += 1
        stem = f"run{self.runs:02d}"
        names = [f"v(q{j})" for j in range(m.BITS)] + [f"v({p})" for p in probes]
        body = m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim))
        body += m.preset_lines(memory, q_start, cycles[0]) + [m.tran_line(cycles, timing)]
        body += [".control", *m.WRDATA_OPTIONS, "save " + " ".join(names), "run", f"wrdata {stem}.txt " + " ".join(names), ".endc"]
        self.run(stem, body, top)
        self.cycles += len(cycles)
        return m.read_wrdata(self.folder / f"{stem}.txt"), timing

    def block_run(self, stem, deck):
        """A block deck of benches/ (its title, own includes and end dropped) under this bench's header, cells and
        the macro top; returns its printed figures."""
        lines = [line for line in (m.ROOT / "benches" / deck).read_text().split("\n")[1:]
                 if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
        log = m.run_ngspice(m.macro_deck(f"daecol {stem}", self.context, lines), self.folder, stem)
        return model.parse_figures(log)

    def record_r1(self, waves, timing, reads=(0, 1)):
        """Time from the drivers' decision instant (SAE at its decision level) to the wordline reaching
        ACCESS_ON_V at code 0, reads of words 0 and 1 in turn. A wordline that never gets there before SAE falls
        again counts from the fall, since the cell was never opened during the read. Returns SAE's 50% time from
        the clock edge in each read, ns."""
        share, senses = decision_level(self.context), []
        for word, k in enumerate(reads):
            start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
            sense = m.crossing(waves["xdut.sae"], self.vdd / 2, start, stop, rising=True)
            decision = m.crossing(waves["xdut.sae"], share * self.vdd, start, stop, rising=True)
            if sense is None or decision is None:
                raise RuntimeError(f"the code-0 read {k} shows no sense enable")
            end = m.crossing(waves["xdut.sae"], self.vdd / 2, sense, stop, rising=False)
            wordline = m.crossing(waves[f"xdut.wl{word}"], ACCESS_ON_V, start, stop, rising=True)
            opened = wordline if wordline is not None else end
            if opened is None:
                raise RuntimeError(f"the code-0 read {k} neither opened its wordline nor ended")
            margin = (opened - decision) * 1e12
            self.r1 = min(margin, getattr(self, "r1", margin))
            senses.append((sense - start) * 1e9)
        return senses

    # model parameters from transistor runs

    def read_parameters(self):
        """Reads of words 0 and 1 at code 15 in both polarities, with the worst-case pattern of the calibration,
        and at code 0 in the first polarity. Returns the ramp figures, SAE's time at codes 15 and 0 and, for each
        column and code-15 read, the time from SAE to Q with the split at SAE; also prints code15_reads_right and
        the R1 figure."""
        probes = ["xdut.sae", "xdut.wl0", "xdut.wl1", *post.bitline_probes()]
        halves, sense, outputs, right = [], [], [], True
        for n, data in enumerate((m.CHECKERBOARD, m.inverse(m.CHECKERBOARD))):
            memory = worst_case_memory(0, data)
            cycles = [m.Cycle("read", 0, trim=HIGHEST_CODE), m.Cycle("read", 1, trim=HIGHEST_CODE)]
            if n == 0:
                cycles += [m.Cycle("read", 0, trim=0), m.Cycle("read", 1, trim=0)]
            waves, timing = self.simulate(cycles, HIGHEST_CODE, memory, m.inverse(data), probes)
            right = right and all(read_results(cycles, timing, waves, self.vdd, memory, m.inverse(data))[:2])
            if n == 0:
                sense0 = self.record_r1(waves, timing, reads=(2, 3))
            for k, word in enumerate((0, 1)):
                edge = timing.rise(k) * 1e-9
                stop = timing.sample(k) * 1e-9
                sae = m.crossing(waves["xdut.sae"], self.vdd / 2, edge, stop, rising=True)
                opening = m.crossing(waves[f"xdut.wl{word}"], ACCESS_ON_V, edge, stop, rising=True)
                if sae is None or opening is None:
                    raise RuntimeError(f"the code-15 read of word {word} shows no SAE or no wordline")
                sense.append((sae - edge) * 1e9)
                for j in range(m.BITS):
                    stored = m.bit(memory[word], j)
                    split = data_split(waves, j, stored)
                    samples = [(t - edge, split(t)) for t in frange(opening, sae, RAMP_STEP_S)]
                    halves.append({"column": j, "points": model.ramp_window(*zip(*samples), 0.0, sae - edge),
                                   "leak": -split(opening)})
                    out = m.crossing(waves[f"q{j}"], self.vdd / 2, sae, stop, rising=bool(stored))
                    if out is None:
                        raise RuntimeError(f"column {j} did not drive Q in the code-15 read of word {word}")
                    outputs.append(((out - sae) * 1e9, split(sae)))
        print(f"code15_reads_right = {int(right)}")
        print(f"wl_on_minus_sae_ps = {self.r1:.1f}")
        v_leak = statistics.mean(h["leak"] for h in halves)
        starts = []
        for h in halves:
            slope, intercept = model.fit_line([t * 1e9 for t, _ in h["points"]], [s for _, s in h["points"]])
            starts.append(-intercept / slope - v_leak / slope)
        t_wl = statistics.median(starts)
        r = [min(model.ramp_rate(h["points"], t_wl, v_leak) for h in halves if h["column"] == j) for j in range(m.BITS)]
        return {"t_wl": t_wl, "v_leak": v_leak, "r": r, "t_sae15": statistics.mean(sense), "t_sae0": statistics.mean(sense0),
                "outputs": outputs}

    def line_table(self):
        """SAE delay of the delay line with its load at every code, ns from START (benches/line.sp)."""
        figures = self.block_run("line", "line.sp")
        missing = [c for c in range(m.CODES) if f"sae_ps_{c}" not in figures]
        if missing:
            raise RuntimeError(f"the line run printed no SAE time for codes {missing}")
        return [figures[f"sae_ps_{c}"] * 1e-3 for c in range(m.CODES)]

    def resolve(self):
        """tau and the fixed part of the driver's resolve time, ns (benches/resolve.sp)."""
        figures = self.block_run("resolve", "resolve.sp")
        names = [f"{kind}_{k}" for k in range(len(model.RESOLVE_SPLITS)) for kind in ("split_mv", "resolve_ps")]
        if any(name not in figures for name in names):
            raise RuntimeError("the resolve run printed no split or resolve time for some driver")
        splits = [figures[f"split_mv_{k}"] * 1e-3 for k in range(len(model.RESOLVE_SPLITS))]
        delays = [figures[f"resolve_ps_{k}"] * 1e-3 for k in range(len(model.RESOLVE_SPLITS))]
        return model.resolve_fit(splits, delays, self.vdd / 2)

    def offsets(self, period_ns, span_v, steps):
        """BL minus BLB at which each driver flips, bisected from +-span_v in steps on bitlines held by sources
        inside the macro netlist that the bench checks. The sources add no device that draws mismatch, so the
        drivers keep their draws. Each step is one read at OFFSET_CODE in a cycle of period_ns."""
        low, high = [-span_v] * m.BITS, [span_v] * m.BITS
        memory, q_start = worst_case_memory(0, m.CHECKERBOARD), m.inverse(m.CHECKERBOARD)
        cycles = [m.Cycle("read", 0, trim=OFFSET_CODE)]
        timing = m.Timing(period_ns=period_ns)
        for step in range(steps):
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            netlist, top = forced_bitlines(self.netlist, middle)
            waves, timing = self.simulate(cycles, OFFSET_CODE, memory, q_start, [], timing=timing,
                                          top=(f"forced{step}.spice", netlist, top))
            word = m.q_words(waves, [timing.sample(0)], self.vdd)[0]
            for j in range(m.BITS):
                if m.bit(word, j):
                    high[j] = middle[j]
                else:
                    low[j] = middle[j]
        if any(a == -span_v or b == span_v for a, b in zip(low, high)):
            raise RuntimeError(f"a driver's offset lies outside +-{span_v * 1e3:.0f} mV, so the bisection did not decide it")
        return [(a + b) / 2 for a, b in zip(low, high)]

    def parameters(self):
        read = self.read_parameters()
        line = self.line_table()
        tau, _ = self.resolve()
        t_sae = sense_table(read["t_sae0"], read["t_sae15"], line)
        t_out = model.output_delay(read["outputs"], tau, self.vdd / 2)
        params = model.Parameters(vdd=self.vdd, t_wl=read["t_wl"], v_leak=read["v_leak"], tau=tau,
                                  t_out=t_out, t_sae=t_sae, r=read["r"], o=self.offsets(t_sae[OFFSET_CODE] + OFFSET_SETTLE_NS, *self.offset_span()))
        params.check()
        print(f"note: model t_wl {params.t_wl:.4f} ns, v_leak {params.v_leak * 1e3:.2f} mV, weakest r "
              f"{min(params.r):.3f} V/ns, tau {params.tau * 1e3:.1f} ps, t_out {params.t_out:.4f} ns, t_sae(0) "
              f"{t_sae[0]:.4f} and t_sae(15) {t_sae[-1]:.4f} ns, offsets {min(params.o) * 1e3:.2f} to "
              f"{max(params.o) * 1e3:.2f} mV{' (mismatch sample)' if self.mismatch else ''}")
        print(f"offset_mean_mv = {statistics.mean(params.o) * 1e3:.2f}")
        return params

    # calibration on the model, checked on transistors

    def calibrate(self, access=False, check=True):
        """The trim from daecol_cal on the model with this corner's parameters, then the transistor check of
        its failing code. A code given as the parameter trim (a recalibration run) is used as it is."""
        trim = given_trim()
        if trim is not None:
            print(f"note: trim {trim} is given, so no calibration runs")
            print(f"trim = {trim}")
            return None, trim, None
        params = self.parameters()
        params_file = self.folder / "model.params"
        params_file.write_text(params.text(f"daecol_model parameters, {self.context['corner']}, from this run's transistor reads"))
        result = model.run_model(params_file, self.folder, access=access)
        trim = int(result["trim"])
        if result["cal_error"]:
            print("note: the calibration on the model raised error, so code_fail is not given and the trim stays 15")
            print(f"trim = {trim}")
            self.agrees = False
            return None, trim, result
        code_fail = int(result["code_fail"])
        print(f"code_fail = {code_fail}")
        # how far the model's code stands from the next one either way
        print(f"model_fail_margin_mv = {-params.read_margin(code_fail) * 1e3:.2f}")
        if code_fail < HIGHEST_CODE:
            print(f"model_pass_margin_mv = {params.read_margin(code_fail + 1) * 1e3:.2f}")
        print(f"trim = {trim}")
        if check:
            self.check_code(code_fail)
        return code_fail, trim, result

    def check_code(self, code_fail):
        """The calibration's reads at f + 1 (both polarities, every bit right) and at f (some bit wrong)."""
        passes, fails = True, False
        for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
            memory = worst_case_memory(0, data)
            cycles = [m.Cycle("read", 0, trim=code_fail + 1), m.Cycle("read", 1, trim=code_fail + 1),
                      m.Cycle("read", 0, trim=code_fail), m.Cycle("read", 1, trim=code_fail)]
            waves, timing = self.simulate(cycles, code_fail + 1, memory, m.inverse(data), [])
            results = read_results(cycles, timing, waves, self.vdd, memory, m.inverse(data))
            passes = passes and all(results[:2])
            fails = fails or not all(results[2:])
        return self.report_check(fails, passes)

    def report_check(self, fails, passes):
        print(f"transistors_fail_at_code_fail = {int(fails)}")
        print(f"transistors_pass_above = {int(passes)}")
        print(f"model_agrees = {int(fails and passes)}")
        self.agrees = fails and passes
        return self.agrees

    def finish(self):
        if getattr(self, "agrees", True) is False:
            raise SystemExit("the transistors do not agree with the model's failing code, or the model raised error")

    # benches

    def calibrated(self):
        _, trim, result = self.calibrate(access=True)
        cycles = m.pattern_cycles()
        memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
        q_start = m.inverse(m.checkerboard(0))
        waves, timing = self.simulate(cycles, trim, memory, q_start, m.TIMING_PROBES + post.bitline_probes())
        correct, moved = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        print(f"correct_bits = {correct}")
        print(f"q_write_changes = {moved}")
        margin = post.interlock_margin(waves, self.vdd)
        if margin is not None:
            print(f"pch_margin_ps = {margin * 1e12:.1f}")
        reads = post.read_windows(cycles, timing)
        print(f"bitline_low_mv = {post.lowest_level(waves, post.bitline_probes(), reads) * 1e3:.1f}")
        print(f"sae_edge_ps = {post.sense_edge(waves, self.vdd, reads) * 1e12:.1f}")
        print(f"wl_end_after_sae_ps = {post.wordline_end(waves, self.vdd, cycles, timing) * 1e12:.1f}")
        report_access(access_time(cycles, timing, waves, self.vdd, memory, q_start), result)

    def access(self):
        _, trim, result = self.calibrate(access=True)
        memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
        cycles = [m.Cycle("read", a) for a in range(4)]
        cycles += [m.Cycle("write", 6, m.inverse(m.checkerboard(6))), m.Cycle("read", 4), m.Cycle("read", 6)]
        q_start = m.inverse(m.checkerboard(0))
        waves, timing = self.simulate(cycles, trim, memory, q_start, [])
        correct, _ = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        print(f"access_correct_bits = {correct}")
        report_access(access_time(cycles, timing, waves, self.vdd, memory, q_start), result)

    def split(self):
        share = decision_level(self.context)
        code_fail, trim, _ = self.calibrate(check=False)
        if trim < 1:
            raise SystemExit("the trim is 0, so one code less does not exist")
        rows, rows_half, passes, fails = [], [], True, False
        for word in (0, m.WORDS - 1):
            for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
                memory = worst_case_memory(word, data)
                cycles = [m.Cycle("read", word, trim=trim), m.Cycle("read", word, trim=trim - 1)]
                at_trim, below = 0, 1
                if word == 0 and code_fail is not None:
                    # The calibration's reads at f + 1 and f ride along with word 0's split reads: f + 1 first
                    # from Q's opposite word, so every right read changes Q.
                    cycles = [m.Cycle("read", 0, trim=trim - 1), m.Cycle("read", 1, trim=trim - 1),
                              m.Cycle("read", 0, trim=trim), m.Cycle("read", 0, trim=code_fail),
                              m.Cycle("read", 1, trim=code_fail)]
                    at_trim, below = 2, 0
                probes = ["xdut.sae", f"xdut.wl{word}"]
                probes += [m.bitline(j, side) for j in range(m.BITS) for side in ("bl", "blb")]
                waves, timing = self.simulate(cycles, cycles[0].trim, memory, m.inverse(data), probes)
                rows.append(split_rows(waves, timing, self.vdd, word, data, (at_trim, below), share))
                rows_half.append(split_rows(waves, timing, self.vdd, word, data, (at_trim, below)))
                if len(cycles) == 5:
                    results = read_results(cycles, timing, waves, self.vdd, memory, m.inverse(data))
                    passes = passes and all(results[:2])
                    fails = fails or not all(results[3:])
        if code_fail is not None:
            self.report_check(fails, passes)
        split, step = weakest(rows)
        print(f"split_mv = {split * 1e3:.2f}")
        print(f"step_mv = {step * 1e3:.2f}")
        split, step = weakest(rows_half)
        print(f"split_sae50_mv = {split * 1e3:.2f}")
        print(f"step_sae50_mv = {step * 1e3:.2f}")
        print(f"bitline_slew_mv_per_ps = {min(row[2] for row in rows):.3f}")
        cases = [(word, data) for word in (0, m.WORDS - 1) for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD))]
        lines = ["word column data split_mv"]
        lines += [f"{word} {j} {m.bit(data, j)} {s * 1e3:.2f}"
                  for (word, data), row in zip(cases, rows) for j, s in enumerate(row[0])]
        (self.folder / "splits_mv.txt").write_text("\n".join(lines) + "\n")

    def offset_span(self):
        """Where the calibration's bisection of the offsets starts, and its number of steps."""
        if self.mismatch:
            return OFFSET_RANGE_V, OFFSET_STEPS
        return NOMINAL_OFFSET_RANGE_V, NOMINAL_OFFSET_STEPS

    def offset_bench(self):
        offsets = self.offsets(OFFSET_PERIOD_NS, OFFSET_RANGE_V, OFFSET_STEPS)
        for j, offset in enumerate(offsets):
            print(f"offset_mv_{j} = {offset * 1e3:.2f}")
        print(f"offset_mean_mv = {statistics.mean(offsets) * 1e3:.2f}")


def decision_level(context):
    """SAE's level at the drivers' decision instant, as a share of the supply, for the bench's corner and
    temperature. A corner that the table lacks at this temperature (a recalibration or crossing run) takes the
    lowest level recorded for its process, the earliest instant."""
    process = os.environ.get("SIGNOFF_PROCESS") or context["corner"]
    temp = round(float(context["temp"]))
    if (process, temp) in DECISION_LEVEL:
        return DECISION_LEVEL[process, temp]
    known = [level for (corner, _), level in DECISION_LEVEL.items() if corner == process]
    if not known:
        raise SystemExit(f"no decision level is recorded for process {process}")
    print(f"note: no decision level at {process}, {temp} C, so the lowest of {process} is taken")
    return min(known)


def sense_table(code0_ns, code15_ns, line):
    """SAE's time from the clock edge at every code: the line deck's steps (line, ns from START), scaled to run
    from the macro's own SAE at code 0 to its SAE at code 15. The macro's transient takes longer steps than the
    line deck's, and its delays come out longer by a share that grows with the code (about 20 ps at code 15 at the
    slow corners), so the deck's steps alone would put the low codes late."""
    if not code15_ns > code0_ns or not line[-1] > line[0]:
        raise ValueError("SAE at code 15 does not come after SAE at code 0")
    scale = (code15_ns - code0_ns) / (line[-1] - line[0])
    return [code0_ns + (delay - line[0]) * scale for delay in line]


def frange(start, stop, step):
    count = int((stop - start) / step)
    return [start + i * step for i in range(count + 1)]


def column_with(netlist, parameters, elements):
    """The netlist with parameters (text such as "split=0") on the column subcircuit and elements placed last in
    it, after its devices, so that every device keeps its mismatch draw."""
    out, inside, placed = [], False, False
    for line in netlist.split("\n"):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "column":
            line += " " + parameters
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out += elements
            inside, placed = False, True
        out.append(line)
    if inside or not placed:
        raise RuntimeError("the netlist holds no complete column subcircuit to place the bench's elements in")
    return "\n".join(out)


def column_parameters(top, columns, form=".6g"):
    """The macro top with each column's parameters ({name: 16 values}, written in the format form) on its
    instance."""
    for j in range(m.BITS):
        values = " ".join(f"{name}={value[j]:{form}}" for name, value in columns.items())
        top, count = re.subn(rf"^(xcol{j} .* column)\s*$", rf"\1 {values}", top, flags=re.M | re.I)
        if count != 1:
            raise RuntimeError(f"the macro top has no single instance xcol{j}")
    return top


def forced_bitlines(netlist, splits):
    """The netlist with every column's bitlines held by sources, BL - BLB = the column's parameter split, and the
    macro top with each column's split."""
    cells = column_with(netlist, "split=0", [f"vforce_bl {m._column.net('bl')} 0 {{vdd-{OFFSET_COMMON_DROP_V}+split/2}}",
                                             f"vforce_blb {m._column.net('blb')} 0 {{vdd-{OFFSET_COMMON_DROP_V}-split/2}}"])
    top = column_parameters((m.ROOT / "spice" / "daecol.spice").read_text(), {"split": splits}, ".6f")
    return cells, top


def read_access_times(cycles, timing, waves, vdd, memory, q_start):
    """{K: time in ns from the clock edge to the last Q bit at vdd / 2} over the reads K that change every bit."""
    times, previous = {}, q_start
    for k, (want, is_read) in enumerate(m.expected_reads(cycles, memory, q_start)):
        if not is_read:
            continue
        if want ^ previous == m.ALL_ONES:
            start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
            crossings = [m.crossing(waves[f"q{j}"], vdd / 2, start, stop, rising=bool(m.bit(want, j)))
                         for j in range(m.BITS)]
            if None not in crossings:
                times[k] = (max(crossings) - start) * 1e9
        previous = want
    return times


def access_time(cycles, timing, waves, vdd, memory, q_start):
    """Worst time, in ns, from the clock edge to the last Q bit at vdd / 2, over reads that change every bit."""
    return max(read_access_times(cycles, timing, waves, vdd, memory, q_start).values(), default=None)


def compare_access(transistor, modelled, expected):
    """The transistors' worst access, the model's worst over the same reads and the worst per-read difference in
    percent of the transistors' time, from {K: ns} of read_access_times, {K: (ns or None, q)} of
    model.run_cycles and the cycles' expected_reads. The model must read the expected word on every read it
    shares with the transistors."""
    shared = sorted(set(transistor) & set(modelled))
    if not shared:
        raise ValueError("the model and the transistors share no timed read")
    for k in shared:
        access, q = modelled[k]
        want = expected[k][0]
        if q != want:
            raise ValueError(f"the model read {q:04x} in cycle {k}, not {want:04x}")
        if access is None:
            raise ValueError(f"the model's Q did not move in the read of cycle {k}")
    worst_model = max(modelled[k][0] for k in shared)
    error = max(abs(modelled[k][0] - transistor[k]) / transistor[k] * 100 for k in shared)
    return max(transistor.values()), worst_model, error


def report_access(worst, result, compared=None):
    """Prints the transistors' access time and the model's beside it: read by read where a comparison
    (compare_access) is given, else from the model's own access sequence after a calibration without error."""
    if worst is None:
        raise SystemExit("no read changed every bit of Q, so there is no access time")
    print(f"access_ns = {worst:.4f}")
    if compared is not None:
        _, modelled, error = compared
    elif result is not None and not result["cal_error"]:
        modelled = result["model_access_ns"]
        error = abs(modelled - worst) / worst * 100
    else:
        return
    print(f"model_access_ns = {modelled:.4f}")
    print(f"model_error_pct = {error:.2f}")


def split_rows(waves, timing, vdd, word, data, reads=(0, 1), share=0.5):
    """The split of each column in the direction of the stored bit (volts) when SAE rises through share of the
    supply, in the reads at the trim and one code below, and the weakest column's bitline slew in mV/ps between the
    wordline's 50% and that instant in the read at the trim."""
    splits, slew = [], None
    for k in reads:
        start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
        sense = m.crossing(waves["xdut.sae"], share * vdd, start, stop, rising=True)
        wordline = m.crossing(waves[f"xdut.wl{word}"], vdd / 2, start, stop, rising=True)
        if sense is None or wordline is None:
            raise RuntimeError(f"read {k} of word {word} shows no sense enable or no wordline")
        row = []
        for j in range(m.BITS):
            bl, blb = m.value_at(waves[m.bitline(j)], sense), m.value_at(waves[m.bitline(j, "blb")], sense)
            row.append(bl - blb if m.bit(data, j) else blb - bl)
        splits.append(row)
        if k == reads[0] and sense > wordline:
            j = min(range(m.BITS), key=lambda i: row[i])
            low = "blb" if m.bit(data, j) else "bl"
            drop = m.value_at(waves[m.bitline(j, low)], wordline) - m.value_at(waves[m.bitline(j, low)], sense)
            slew = drop * 1e3 / ((sense - wordline) * 1e12)
    return splits[0], splits[1], slew if slew is not None else float("nan")


def weakest(rows):
    """The weakest split at the trim over every read and column, and the split that one code added there (V)."""
    at_trim = [(s, j, k) for k, row in enumerate(rows) for j, s in enumerate(row[0])]
    split, column, case = min(at_trim)
    return split, split - rows[case][1][column]


def main(argv):
    if len(argv) != 1 or argv[0] not in ("calibrated", "access", "split", "offsets"):
        raise SystemExit("usage: search.py calibrated|access|split|offsets")
    bench = Bench(m.signoff_context())
    # Bench.offsets is the measurement itself, so the bench of that name is offset_bench.
    getattr(bench, "offset_bench" if argv[0] == "offsets" else argv[0])()
    print(f"cycles = {bench.cycles}")


if __name__ == "__main__":
    main(sys.argv[1:])
