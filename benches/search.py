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
import model_check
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

# The split fit of each half-cell runs from the clock edge until the split first reaches this level, the part
# that decides a read at the low codes.
FOOT_HIGH_V = 0.12

# In the offset runs the bitlines' sources let go this long before SAE reaches 5% of the supply.
RELEASE_LEAD_S = 100e-12

# Offsets are bisected to 2.5 mV. A mismatch sample starts from +-40 mV; a run without mismatch, whose offsets sit
# at -6 to -11 mV (the output latch's systematic offset), starts from +-20 mV and saves a run.
OFFSET_RANGE_V = 0.04
OFFSET_STEPS = 5
NOMINAL_OFFSET_RANGE_V = 0.02
NOMINAL_OFFSET_STEPS = 4
# The bisection's steps run at these codes in turn, around the failing codes of every corner, so that SAE's time
# is measured in the macro there too: in a mismatch sample the line's own steps differ from the line deck's by up
# to 20 ps at the low codes. Each run stops once Q has settled after SAE: the driver resolves the last step's
# 1.25 mV in about 0.15 ns and the output latch follows within 0.5 ns at every corner.
OFFSET_CODES = (4, 3, 5, 8, 6)
OFFSET_SETTLE_NS = 1.0

# A differential charge step on the floating bitlines, for the decision bench, as a 10 ps triangle
STEP_WIDTH_S = 10e-12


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
        """Reads of words 0 and 1 at code 15 in both polarities, with the worst-case pattern of the calibration, and
        at code 0 in the first. Returns each half-cell's split from the clock edge to SAE, SAE's 5%, decision and 50%
        times at codes 15 and 0, each column's common bitline level, and the code-15 reads' SAE-to-Q times with
        their splits; also prints code15_reads_right and the R1 figure."""
        probes = ["xdut.sae", "xdut.wl0", "xdut.wl1", *post.bitline_probes()]
        share = decision_level(self.context)
        halves, outputs, right, edges = [], [], True, {15: [], 0: []}
        common = None
        for n, data in enumerate((m.CHECKERBOARD, m.inverse(m.CHECKERBOARD))):
            memory = worst_case_memory(0, data)
            cycles = [m.Cycle("read", 0, trim=HIGHEST_CODE), m.Cycle("read", 1, trim=HIGHEST_CODE)]
            if n == 0:
                cycles += [m.Cycle("read", 0, trim=0), m.Cycle("read", 1, trim=0)]
            waves, timing = self.simulate(cycles, HIGHEST_CODE, memory, m.inverse(data), probes)
            results = read_results(cycles, timing, waves, self.vdd, memory, m.inverse(data))
            right = right and all(results[:2])
            if n == 0:
                self.record_r1(waves, timing, reads=(2, 3))
            for k, cycle in enumerate(cycles):
                word = cycle.address
                edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
                times = [m.crossing(waves["xdut.sae"], level * self.vdd, edge, stop, rising=True)
                         for level in (0.05, share, 0.5)]
                if None in times:
                    raise RuntimeError(f"the read of word {word} at code {cycle.trim} shows no SAE edge")
                edges[cycle.trim].append([(t - edge) * 1e9 for t in times])
            for k, word in enumerate((0, 1)):
                edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
                sae = m.crossing(waves["xdut.sae"], self.vdd / 2, edge, stop, rising=True)
                opening = m.crossing(waves[f"xdut.wl{word}"], ACCESS_ON_V, edge, stop, rising=True)
                if opening is None:
                    raise RuntimeError(f"the code-15 read of word {word} shows no wordline")
                for j in range(m.BITS):
                    stored = m.bit(memory[word], j)
                    split = data_split(waves, j, stored)
                    points = [((t - edge) * 1e9, split(t)) for t in frange(edge, sae, RAMP_STEP_S)]
                    halves.append({"word": word, "stored": stored, "column": j, "points": points,
                                   "leak": -split(opening)})
                    out = m.crossing(waves[f"q{j}"], self.vdd / 2, sae, stop, rising=bool(stored))
                    if out is None:
                        raise RuntimeError(f"column {j} did not drive Q in the code-15 read of word {word}")
                    outputs.append(((out - sae) * 1e9, split(sae)))
            if n == 0:
                # the high bitline of word 0's code-15 read, a level for each column in time
                edge = timing.rise(0) * 1e-9
                common = [high_bitline(waves, j, m.bit(memory[0], j), edge) for j in range(m.BITS)]
        print(f"code15_reads_right = {int(right)}")
        print(f"wl_on_minus_sae_ps = {self.r1:.1f}")
        mean_edges = {code: [statistics.mean(t[i] for t in found) for i in range(3)] for code, found in edges.items()}
        return {"halves": halves, "v_leak": statistics.mean(h["leak"] for h in halves), "edges": mean_edges,
                "common": common, "outputs": outputs}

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

    def offsets(self, plan, span_v, steps):
        """BL minus BLB at which each driver flips, as the read sees it: the selected wordline is held low, each
        column's bitlines are set by sources at its common level and let go shortly before SAE, and each step's
        split is read back on the floating bitlines when SAE passes the decision level. The split set by the
        sources is bisected from +-span_v in steps; each offset is the mean of the floating splits of the two steps
        that bracket its flip. The sources add no device that draws mismatch, so the drivers keep their draws.
        Step k is one read at code OFFSET_CODES[k], and plan(code) gives its (period ns, release ns from the
        edge, 16 common levels). Returns the offsets and {code: (SAE 50%, SAE at the decision level)} in ns from
        the edge, measured in the same runs."""
        share = decision_level(self.context)
        low, high = [-span_v] * m.BITS, [span_v] * m.BITS
        seen_low, seen_high = [None] * m.BITS, [None] * m.BITS
        memory, q_start = worst_case_memory(0, m.CHECKERBOARD), m.inverse(m.CHECKERBOARD)
        cells, sense = floating_column(self.netlist), {}
        for step in range(steps):
            code = OFFSET_CODES[step]
            period, release, common = plan(code)
            timing = m.Timing(period_ns=period)
            edge, stop = timing.rise(0) * 1e-9, timing.sample(0) * 1e-9
            middle = [(a + b) / 2 for a, b in zip(low, high)]
            columns = {"split": middle, "common": common, "release": [edge + release * 1e-9] * m.BITS,
                       "step_at": [stop] * m.BITS, "step_charge": [0.0] * m.BITS}
            waves, timing = self.simulate([m.Cycle("read", 0, trim=code)], code, memory, q_start,
                                          ["xdut.sae", *post.bitline_probes()], timing=timing,
                                          top=(f"floating{step}.spice", cells, held_top(columns)))
            times = [m.crossing(waves["xdut.sae"], level * self.vdd, edge, stop, rising=True) for level in (0.5, share)]
            if None in times:
                raise RuntimeError(f"offset step {step} shows no SAE edge")
            sense[code] = tuple((t - edge) * 1e9 for t in times)
            decision = times[1]
            word = m.q_words(waves, [timing.sample(0)], self.vdd)[0]
            for j in range(m.BITS):
                floating = m.value_at(waves[m.bitline(j)], decision) - m.value_at(waves[m.bitline(j, "blb")], decision)
                if m.bit(word, j):
                    high[j], seen_high[j] = middle[j], floating
                else:
                    low[j], seen_low[j] = middle[j], floating
        if None in seen_low or None in seen_high:
            raise RuntimeError(f"a driver's offset lies outside +-{span_v * 1e3:.0f} mV, so the bisection did not decide it")
        return [(a + b) / 2 for a, b in zip(seen_low, seen_high)], sense

    def parameters(self):
        read = self.read_parameters()
        line = self.line_table()
        tau, _ = self.resolve()
        edges = read["edges"]
        t_out = model.output_delay(read["outputs"], tau, self.vdd / 2)

        # offset runs, each released RELEASE_LEAD_S ahead of SAE 5% at its code
        first_sae = sense_table(edges[0][2], edges[15][2], line)
        lead = [(edges[c][2] - edges[c][0]) for c in (0, 15)]

        def plan(code):
            release = first_sae[code] - (lead[0] + (lead[1] - lead[0]) * code / HIGHEST_CODE) - RELEASE_LEAD_S * 1e9
            return first_sae[code] + OFFSET_SETTLE_NS, release, [level(release) for level in read["common"]]

        span, steps = self.offset_span()
        o, sense = self.offsets(plan, span, steps)
        self.resolution = 2 * span / 2 ** steps

        # SAE's times at every code, from the macro's own codes and the line's steps between them
        sense |= {0: (edges[0][2], edges[0][1]), HIGHEST_CODE: (edges[15][2], edges[15][1])}
        t_sae = anchored_table({code: times[0] for code, times in sense.items()}, line)
        t_dec = anchored_table({code: times[1] for code, times in sense.items()}, line)
        feet = fit_halves(read["halves"], read["v_leak"])
        r, t_wl, t_r = weakest_halves(feet, read["v_leak"], t_dec[OFFSET_CODES[0]])

        params = model.Parameters(vdd=self.vdd, v_leak=read["v_leak"], tau=tau, t_out=t_out, t_sae=t_sae,
                                  t_dec=t_dec, r=r, t_wl=t_wl, t_r=t_r, o=o,
                                  cell_r=feet["r"], cell_t_wl=feet["t_wl"], cell_t_r=feet["t_r"])
        params.check()
        print(f"note: model v_leak {params.v_leak * 1e3:.2f} mV, t_wl {min(t_wl):.4f} to {max(t_wl):.4f} ns, t_r "
              f"{min(t_r) * 1e3:.1f} to {max(t_r) * 1e3:.1f} ps, weakest r {min(r):.3f} V/ns, tau {params.tau * 1e3:.1f} ps, "
              f"t_out {params.t_out:.4f} ns, t_sae(0) {t_sae[0]:.4f} and t_sae(15) {t_sae[-1]:.4f} ns, t_dec "
              f"{t_sae[0] - t_dec[0]:.4f} ns ahead of it, SAE measured at codes {sorted(sense)}, offsets "
              f"{min(o) * 1e3:.2f} to {max(o) * 1e3:.2f} mV{' (mismatch sample)' if self.mismatch else ''}")
        print(f"offset_mean_mv = {statistics.mean(o) * 1e3:.2f}")
        return params

    # calibration on the model, checked on transistors

    def calibrate(self, check=True):
        """The trim from daecol_cal on the model with this corner's parameters, then the transistor check of
        its failing code. A code given as the parameter trim (a recalibration run) is used as it is."""
        trim = given_trim()
        if trim is not None:
            print(f"note: trim {trim} is given, so no calibration runs")
            print(f"trim = {trim}")
            return None, trim, None
        params = self.parameters()
        self.params = params
        params_file = self.folder / "model.params"
        params_file.write_text(params.text(f"daecol_model parameters, {self.context['corner']}, from this run's transistor reads"))
        self.params_file = params_file
        result = model.run_model(params_file, self.folder)
        trim = int(result["trim"])
        if result["cal_error"]:
            print("note: the calibration on the model raised error, so code_fail is not given and the trim stays 15")
            print(f"trim = {trim}")
            self.outcome = model_check.Outcome(None, None, False, 0.0, self.resolution)
            return None, trim, result
        code_fail = int(result["code_fail"])
        print(f"code_fail = {code_fail}")
        # how far the model's code stands from the next one either way
        print(f"model_fail_margin_mv = {-params.read_margin(code_fail) * 1e3:.2f}")
        if code_fail < HIGHEST_CODE:
            print(f"model_pass_margin_mv = {params.read_margin(code_fail + 1) * 1e3:.2f}")
        print(f"trim = {trim}")
        if check:
            self.check_reads(check_cycles(code_fail))
            self.conclude(code_fail)
        return code_fail, trim, result

    def judge_reads(self, cycles, timing, waves, memory, q_start, polarity):
        """Each read of words 0 and 1 at a code: whether it read right and, per column, the transistors' split at
        the decision instant in the direction of the stored bit, with the model's split beside it."""
        share = decision_level(self.context)
        right = read_results(cycles, timing, waves, self.vdd, memory, q_start)
        reads = [k for k, cycle in enumerate(cycles) if cycle.op == "read"]
        self.judged = getattr(self, "judged", [])
        for k, ok in zip(reads, right):
            cycle = cycles[k]
            edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
            decision = m.crossing(waves["xdut.sae"], share * self.vdd, edge, stop, rising=True)
            if decision is None:
                raise RuntimeError(f"the check's read {k} shows no SAE edge")
            splits, modelled, margins = [], [], []
            for j in range(m.BITS):
                stored = m.bit(memory[cycle.address], j)
                splits.append(data_split(waves, j, stored)(decision))
                modelled.append(self.params.split(j, cycle.trim, cycle.address, stored))
                margins.append(splits[-1] - (1 if stored else -1) * self.params.o[j])
            self.judged.append({"code": cycle.trim, "word": cycle.address, "polarity": polarity, "right": ok, "splits": splits, "modelled": modelled,
                                "margin": min(margins)})

    def conclude(self, code_fail):
        """From the judged reads at f and f + 1: model_split_error_mv, then, where the transistors disagree, reads
        one code further (never outside 0 to 15) until they decide. A polarity that has not failed by then is read
        further down on its own, as daecol_cal's search would, since a polarity that reads code 0 right makes it
        raise error."""
        at = lambda code: [read for read in self.judged if read["code"] == code]
        errors = [(abs(s - p), s, p, j, read) for read in at(code_fail) + at(code_fail + 1)
                  for j, (s, p) in enumerate(zip(read["splits"], read["modelled"]))]
        error, measured, modelled, column, worst = max(errors, key=lambda found: found[0])
        print(f"model_split_error_mv = {error * 1e3:.2f}")
        print(f"note: the worst split error is column {column}, word {worst['word']} at code {worst['code']} in "
              f"polarity {worst['polarity']}: {measured * 1e3:.2f} mV on transistors, {modelled * 1e3:.2f} mV in the model")
        fails = lambda code, polarity=None: any(not read["right"] for read in at(code)
                                                if polarity in (None, read["polarity"]))
        found = {code_fail: fails(code_fail)}
        if code_fail < HIGHEST_CODE:
            found[code_fail + 1] = fails(code_fail + 1)
        disagreements = []
        if not found[code_fail]:
            disagreements.append((code_fail, min(read["margin"] for read in at(code_fail))))
            code = code_fail - 1
            while code >= 0 and not any(found.values()):
                self.read_code(code)
                found[code] = fails(code)
                code -= 1
        elif code_fail < HIGHEST_CODE and found[code_fail + 1]:
            failing = [read for read in at(code_fail + 1) if not read["right"]]
            disagreements.append((code_fail + 1, min(read["margin"] for read in failing)))
            code = code_fail + 2
            while code <= HIGHEST_CODE and found[code - 1]:
                self.read_code(code)
                found[code] = fails(code)
                code += 1
        own = model_check.transistor_code(found)
        code0_right = own is None
        for polarity in (0, 1):
            if own is None or any(fails(code, polarity) for code in found):
                continue
            code = min(found) - 1
            while code >= 0 and not fails(code + 1, polarity):
                self.read_code(code, (polarity,))
                code -= 1
            code0_right = code0_right or (code < 0 and not fails(0, polarity))

        print(f"transistors_fail_at_code_fail = {int(found[code_fail])}")
        print(f"transistors_pass_above = {int(code_fail < HIGHEST_CODE and not found[code_fail + 1])}")
        print(f"model_agrees = {int(not disagreements)}")
        if own is not None:
            print(f"transistor_code_fail = {own}")
            print(f"model_code_error = {own - code_fail}")
        for code, margin in disagreements:
            print(f"note: the transistors disagree with the model at code {code}, their least margin there "
                  f"{margin * 1e3:.2f} mV")
        if disagreements:
            print(f"disagreement_margin_mv = {max(abs(margin) for _, margin in disagreements) * 1e3:.2f}")
        self.outcome = model_check.Outcome(code_fail, own, code0_right, error, self.resolution, disagreements)
        for reason in model_check.failures(self.outcome):
            print(f"note: check fails: {reason}")
        return own

    def read_code(self, code, polarities=(0, 1)):
        """The calibration's reads of words 0 and 1 at one code, in these polarities."""
        self.check_reads([m.Cycle("read", 0, trim=code), m.Cycle("read", 1, trim=code)], polarities)

    def check_reads(self, cycles, polarities=(0, 1)):
        """The cycles, reads of words 0 and 1 with the calibration's pattern of each polarity, judged read by
        read."""
        for polarity in polarities:
            data = (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD))[polarity]
            memory = worst_case_memory(0, data)
            waves, timing = self.simulate(cycles, cycles[0].trim, memory, m.inverse(data), ["xdut.sae", *post.bitline_probes()])
            self.judge_reads(cycles, timing, waves, memory, m.inverse(data), polarity)

    def second_code(self, code_fail, trim):
        """The code that the calibration would latch on this die, where it differs from the model's trim."""
        own = getattr(self, "outcome", None) and self.outcome.transistor_code
        if own is None or code_fail is None or own == code_fail:
            return None
        second = min(own + BACK_OFF, HIGHEST_CODE)
        return second if second != trim else None

    def finish(self):
        outcome = getattr(self, "outcome", None)
        if outcome is None:
            return
        reasons = model_check.failures(outcome)
        if reasons:
            raise SystemExit("the model's check fails: " + "; ".join(reasons))

    # benches

    def short_sequence(self, trim, params_file):
        """At a second code: reads that change every bit of Q, a write and reads after it, on transistors and on
        the model. Returns (wrong bits, transistor access, model access, model error in percent)."""
        memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
        cycles = [m.Cycle("read", 1), m.Cycle("read", 0), m.Cycle("write", 6, m.inverse(m.checkerboard(6))),
                  m.Cycle("read", 7), m.Cycle("read", 6)]
        q_start = m.inverse(m.checkerboard(1))
        waves, timing = self.simulate(cycles, trim, memory, q_start, [])
        correct, _ = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        transistor = read_access_times(cycles, timing, waves, self.vdd, memory, q_start)
        modelled = model.run_cycles(params_file, self.folder / "second", cycles, trim, memory, q_start)
        worst, worst_model, error = compare_access(transistor, modelled, m.expected_reads(cycles, memory, q_start))
        reads = sum(1 for cycle in cycles if cycle.op == "read")
        print(f"note: at the transistors' own code + 2 ({trim}) the short sequence read {correct} of "
              f"{reads * m.BITS} bits right, access {worst:.4f} ns, model {worst_model:.4f} ns ({error:.2f}%)")
        return reads * m.BITS - correct, worst, worst_model, error

    def calibrated(self):
        code_fail, trim, result = self.calibrate()
        cycles = m.pattern_cycles()
        memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
        q_start = m.inverse(m.checkerboard(0))
        waves, timing = self.simulate(cycles, trim, memory, q_start, m.TIMING_PROBES + post.bitline_probes())
        correct, moved = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        margin = post.interlock_margin(waves, self.vdd)
        reads = post.read_windows(cycles, timing)
        transistor = read_access_times(cycles, timing, waves, self.vdd, memory, q_start)
        self.report_pattern(code_fail, trim, cycles, memory, q_start, correct, transistor, result)
        print(f"q_write_changes = {moved}")
        if margin is not None:
            print(f"pch_margin_ps = {margin * 1e12:.1f}")
        print(f"bitline_low_mv = {post.lowest_level(waves, post.bitline_probes(), reads) * 1e3:.1f}")
        print(f"sae_edge_ps = {post.sense_edge(waves, self.vdd, reads) * 1e12:.1f}")
        print(f"wl_end_after_sae_ps = {post.wordline_end(waves, self.vdd, cycles, timing) * 1e12:.1f}")

    def access(self):
        code_fail, trim, result = self.calibrate()
        memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
        cycles = [m.Cycle("read", a) for a in range(4)]
        cycles += [m.Cycle("write", 6, m.inverse(m.checkerboard(6))), m.Cycle("read", 4), m.Cycle("read", 6)]
        q_start = m.inverse(m.checkerboard(0))
        waves, timing = self.simulate(cycles, trim, memory, q_start, [])
        correct, _ = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        transistor = read_access_times(cycles, timing, waves, self.vdd, memory, q_start)
        self.report_pattern(code_fail, trim, cycles, memory, q_start, correct, transistor, result, "access_correct_bits")

    def report_pattern(self, code_fail, trim, cycles, memory, q_start, correct, transistor, result,
                       name="correct_bits"):
        """Function and access at the trim, with the model on the same cycles read by read, and where the
        transistors' own code differs, the worse of that and the short sequence at their own code + 2."""
        compared, wrong = None, 0
        if result is not None and not result["cal_error"]:
            modelled = model.run_cycles(self.params_file, self.folder / "pattern", cycles, trim, memory, q_start)
            compared = compare_access(transistor, modelled, m.expected_reads(cycles, memory, q_start))
            second = self.second_code(code_fail, trim)
            if second is not None:
                wrong, *other = self.short_sequence(second, self.params_file)
                compared = tuple(max(a, b) for a, b in zip(compared, other))
        print(f"{name} = {correct - wrong}")
        report_access(compared[0] if compared else max(transistor.values(), default=None), result, compared)

    def split(self):
        share = decision_level(self.context)
        code_fail, trim, _ = self.calibrate(check=False)
        if trim < 1:
            raise SystemExit("the trim is 0, so one code less does not exist")
        probes = ["xdut.sae", "xdut.wl0", f"xdut.wl{m.WORDS - 1}", *post.bitline_probes()]
        rows, rows_half, senses = [], [], []
        for word in (0, m.WORDS - 1):
            for polarity, data in enumerate((m.CHECKERBOARD, m.inverse(m.CHECKERBOARD))):
                memory = worst_case_memory(word, data)
                cycles = [m.Cycle("read", word, trim=trim), m.Cycle("read", word, trim=trim - 1)]
                at_trim, below = 0, 1
                if word == 0 and code_fail is not None:
                    # The calibration's reads at f + 1 and f ride along with word 0's split reads.
                    cycles = check_cycles(code_fail)[:2] + [m.Cycle("read", 0, trim=trim)] + check_cycles(code_fail)[2:]
                    at_trim, below = 2, 0
                waves, timing = self.simulate(cycles, cycles[0].trim, memory, m.inverse(data), probes)
                rows.append(split_rows(waves, timing, self.vdd, word, data, (at_trim, below), share))
                rows_half.append(split_rows(waves, timing, self.vdd, word, data, (at_trim, below)))
                senses.append(sense_after_wordline(waves, timing, self.vdd, word, at_trim, share))
                if word == 0 and code_fail is not None:
                    self.judge_reads(cycles, timing, waves, memory, m.inverse(data), polarity)
        if code_fail is not None:
            self.conclude(code_fail)
            second = self.second_code(code_fail, trim)
            if second is not None:
                # the split and step at the transistors' own code + 2, word 0 and word 15 in both polarities
                for word in (0, m.WORDS - 1):
                    for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
                        memory = worst_case_memory(word, data)
                        cycles = [m.Cycle("read", word, trim=second), m.Cycle("read", word, trim=second - 1)]
                        waves, timing = self.simulate(cycles, second, memory, m.inverse(data), probes)
                        rows.append(split_rows(waves, timing, self.vdd, word, data, (0, 1), share))
                        rows_half.append(split_rows(waves, timing, self.vdd, word, data, (0, 1)))
        split, step = weakest(rows)
        print(f"split_mv = {split * 1e3:.2f}")
        print(f"step_mv = {step * 1e3:.2f}")
        split, step = weakest(rows_half)
        print(f"split_sae50_mv = {split * 1e3:.2f}")
        print(f"step_sae50_mv = {step * 1e3:.2f}")
        print(f"bitline_slew_mv_per_ps = {min(row[2] for row in rows):.3f}")
        print(f"sae_after_wl_ps = {sum(senses) / len(senses) * 1e12:.1f}")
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
        self.calibrate(check=False)
        for j, offset in enumerate(self.params.o):
            print(f"offset_mv_{j} = {offset * 1e3:.2f}")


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


def anchored_table(anchors, line):
    """SAE's time at every code (ns from the clock edge): the macro's own times at the codes of anchors
    ({code: ns}, codes 0 and 15 among them), with the line deck's steps scaled between each pair of neighbours."""
    codes = sorted(anchors)
    if codes[0] != 0 or codes[-1] != HIGHEST_CODE:
        raise ValueError("the anchors need codes 0 and 15")
    table = [None] * m.CODES
    for low, high in zip(codes, codes[1:]):
        table[low:high + 1] = sense_table(anchors[low], anchors[high], line[low:high + 1])
    return table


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


def floating_column(netlist):
    """The netlist with every column's bitlines set by sources through switches that open at the parameter
    release, and a differential charge step at step_at, placed last in the column."""
    bl, blb = m._column.net("bl"), m._column.net("blb")
    peak = f"{{step_charge*{2 / STEP_WIDTH_S:g}}}"
    step = f"pwl(0 0 {{step_at}} 0 {{step_at+{STEP_WIDTH_S / 2:g}}} {peak} {{step_at+{STEP_WIDTH_S:g}}} 0)"
    return column_with(netlist, "split=0 common=1.2 release=1e-9 step_at=1e-9 step_charge=0", [
        "vfloat_bl float_bl 0 {common+split/2}",
        "vfloat_blb float_blb 0 {common-split/2}",
        f"sfloat_bl float_bl {bl} let_go 0 bitline_switch",
        f"sfloat_blb float_blb {blb} let_go 0 bitline_switch",
        "vlet_go let_go 0 pwl(0 1 {release} 1 {release+1e-11} 0)",
        f"istep_bl 0 {bl} {step}",
        f"istep_blb {blb} 0 {step}"])


def held_top(columns=None, word=0):
    """The macro top with the wordline of word held low and, given columns ({parameter: 16 values}), each
    column's parameters on its instance."""
    top = (m.ROOT / "spice" / "daecol.spice").read_text()
    top, count = re.subn(r"^(\.ends daecol)", f"vhold_wl wl{word} VSS 0\n\\1", top, flags=re.M | re.I)
    if count != 1:
        raise RuntimeError("the macro top has no single end of the daecol subcircuit")
    if columns:
        top = column_parameters(top, columns)
    return top + "\n.model bitline_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12\n"


def high_bitline(waves, column, stored, edge):
    """The bitline that a read of stored leaves high, as a function of the time from the clock edge (ns)."""
    wave = waves[m.bitline(column, "bl" if stored else "blb")]
    return lambda edge_time_ns: m.value_at(wave, edge + edge_time_ns * 1e-9)


def fit_halves(halves, v_leak):
    """The foot fit of every half-cell: {term: [word][stored][column]} for r, t_wl and t_r."""
    feet = {term: [[[None] * m.BITS for _ in range(2)] for _ in range(2)] for term in ("r", "t_wl", "t_r")}
    for half in halves:
        r, t_wl, t_r = model.fit_foot(half["points"], v_leak, FOOT_HIGH_V)
        for term, value in (("r", r), ("t_wl", t_wl), ("t_r", t_r)):
            feet[term][half["word"]][half["stored"]][half["column"]] = value
    if any(value is None for term in feet.values() for word in term for stored in word for value in stored):
        raise RuntimeError("a half-cell of words 0 and 1 has no foot fit")
    return feet


def weakest_halves(feet, v_leak, at):
    """Per column, the (r, t_wl, t_r) of the half-cell with the least split at time at (ns), for the words that
    the calibration does not read."""
    r, t_wl, t_r = [], [], []
    for j in range(m.BITS):
        cells = [(feet["r"][w][s][j], feet["t_wl"][w][s][j], feet["t_r"][w][s][j]) for w in (0, 1) for s in (0, 1)]
        weakest = min(cells, key=lambda cell: model.foot(at, *cell))
        r.append(weakest[0])
        t_wl.append(weakest[1])
        t_r.append(weakest[2])
    return r, t_wl, t_r


def check_cycles(code_fail):
    """The calibration's reads at f + 1, first from Q's opposite word so that every right read changes Q, then at
    f."""
    return [m.Cycle("read", 0, trim=code_fail + 1), m.Cycle("read", 1, trim=code_fail + 1),
            m.Cycle("read", 0, trim=code_fail), m.Cycle("read", 1, trim=code_fail)]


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


def sense_after_wordline(waves, timing, vdd, word, k, share):
    """Seconds from the read's wordline at half the supply to the drivers' decision instant (SAE at share of the
    supply), read k."""
    start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
    wordline = m.crossing(waves[f"xdut.wl{word}"], vdd / 2, start, stop, rising=True)
    sense = m.crossing(waves["xdut.sae"], share * vdd, start, stop, rising=True)
    if wordline is None or sense is None:
        raise RuntimeError(f"read {k} of word {word} shows no wordline or no sense enable")
    return sense - wordline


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
    bench.finish()


if __name__ == "__main__":
    main(sys.argv[1:])
