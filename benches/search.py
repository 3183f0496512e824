"""Command benches that calibrate the macro's trim code on transistors, then measure at that code.

    python3 benches/search.py calibrated|access|split

The search reads word 0 against 15 words of the opposite data, then word 1, from preset cells, in both
polarities. A code passes when every bit of both reads is right. Bisection between code 0 (must fail) and
code 15 (must pass) gives the highest failing code f, and the trim is f + 2. The search finds nothing when
code 15 fails, code 0 passes or f is above 13, and code_fail is then not printed.
"""

import os
import sys
from pathlib import Path

import macro as m
import post

BACK_OFF = 2
HIGHEST_CODE = 15
HIGHEST_FAILING = 13

# Where the split and access benches start their walk: with the wordline ended from the sense-enable NAND, code 4
# reads only half of its bits at ss on the extracted slice. A code elsewhere costs one probe a step.
EXPECTED_FAILING = 4

# The level at which the wordline starts to turn the access devices on. It is one level for every corner, so
# where the threshold is lower (fast corners) the R1 figure overstates the margin by the few picoseconds that
# the wordline takes from the threshold to this level.
ACCESS_ON_V = 0.35


def bisect(fails):
    """The highest failing code, or None. fails(code) simulates one probe; codes are probed once each."""
    seen = {}

    def failing(code):
        if code not in seen:
            seen[code] = bool(fails(code))
        return seen[code]

    if failing(HIGHEST_CODE) or not failing(0):
        return None
    low, high = 0, HIGHEST_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if failing(middle):
            low = middle
        else:
            high = middle
    return low if low <= HIGHEST_FAILING else None


def walk(fails, start):
    """The highest failing code found by stepping from start, or None. A failing start walks up to the first
    pass, a passing one walks down to the first failure; each code is probed once."""
    code = start
    if fails(code):
        while code < HIGHEST_CODE and fails(code + 1):
            code += 1
        return code if code <= HIGHEST_FAILING else None
    while code > 0:
        code -= 1
        if fails(code):
            return code
    return None


def trim_of(code_fail):
    return HIGHEST_CODE if code_fail is None else code_fail + BACK_OFF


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


class Bench:
    def __init__(self, context):
        self.context = context
        self.folder = Path(context["dir"])
        self.vdd = float(context["vdd"])
        m.use_column_netlist(Path(context["netlist"]).read_text())
        self.cycles = 0
        self.runs = 0

    def simulate(self, cycles, trim, memory, q_start, probes, timing=None):
        """Run the cycles from preset cells; returns the waveforms of Q and of the probes."""
        timing = timing or m.Timing()
        self.runs += 1
        stem = f"run{self.runs:02d}"
        names = [f"v(q{j})" for j in range(m.BITS)] + [f"v({p})" for p in probes]
        body = m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim))
        body += m.preset_lines(memory, q_start, cycles[0]) + [m.tran_line(cycles, timing)]
        body += [".control", *m.WRDATA_OPTIONS, "save " + " ".join(names), "run", f"wrdata {stem}.txt " + " ".join(names), ".endc"]
        m.run_ngspice(m.macro_deck(f"daecol {stem}", self.context, body), self.folder, stem)
        self.cycles += len(cycles)
        return m.read_wrdata(self.folder / f"{stem}.txt"), timing

    def probe(self, code):
        """Whether both polarities read right at this code. Code 0 also gives the R1 figure."""
        passed = True
        for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
            memory = worst_case_memory(0, data)
            cycles = [m.Cycle("read", 0), m.Cycle("read", 1)]
            probes = ["xdut.wl0", "xdut.wl1", "xdut.sae"] if code == 0 else []
            waves, timing = self.simulate(cycles, code, memory, m.inverse(data), probes)
            correct, _ = m.check_q(cycles, timing, waves, self.vdd, memory, m.inverse(data))
            if code == 0:
                self.record_r1(waves, timing)
            if correct != 2 * m.BITS:
                passed = False
                break
        print(f"probe: code {code} {'passes' if passed else 'fails'}")
        if code == HIGHEST_CODE:
            print(f"code15_reads_right = {int(passed)}")
        return not passed

    def record_r1(self, waves, timing):
        """Time from SAE to the wordline reaching ACCESS_ON_V at code 0. A wordline that never gets there before
        SAE falls again counts from the fall, since the cell was never opened during the read."""
        for k in range(2):
            start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
            sense = m.crossing(waves["xdut.sae"], self.vdd / 2, start, stop, rising=True)
            if sense is None:
                raise RuntimeError(f"the code-0 read {k} shows no sense enable")
            end = m.crossing(waves["xdut.sae"], self.vdd / 2, sense, stop, rising=False)
            wordline = m.crossing(waves[f"xdut.wl{k}"], ACCESS_ON_V, start, stop, rising=True)
            opened = wordline if wordline is not None else end
            if opened is None:
                raise RuntimeError(f"the code-0 read {k} neither opened its wordline nor ended")
            margin = (opened - sense) * 1e12
            self.r1 = min(margin, getattr(self, "r1", margin))

    def calibrate(self, near=None):
        """Bisection from codes 0 and 15, whose probes give the R1 and R5 figures, or a walk from near. A code
        given as the parameter trim (a recalibration run) is used as it is."""
        trim = given_trim()
        if trim is not None:
            print(f"note: trim {trim} is given, so no calibration runs")
            print(f"trim = {trim}")
            return None, trim
        if near is None:
            code_fail = bisect(self.probe)
        else:
            print(f"note: the search walks from code {near}, so codes 0 and 15 are probed only if it reaches them")
            code_fail = walk(self.probe, near)
        if hasattr(self, "r1"):
            print(f"wl_on_minus_sae_ps = {self.r1:.1f}")
        if code_fail is None:
            print("note: the calibration found no failing code in range, so code_fail is not given and the trim stays 15")
        else:
            print(f"code_fail = {code_fail}")
        trim = trim_of(code_fail)
        print(f"trim = {trim}")
        return code_fail, trim

    # benches

    def calibrated(self):
        _, trim = self.calibrate()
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

    def access(self):
        _, trim = self.calibrate(near=EXPECTED_FAILING)
        memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
        cycles = [m.Cycle("read", a) for a in range(4)]
        cycles += [m.Cycle("write", 6, m.inverse(m.checkerboard(6))), m.Cycle("read", 4), m.Cycle("read", 6)]
        q_start = m.inverse(m.checkerboard(0))
        waves, timing = self.simulate(cycles, trim, memory, q_start, [])
        correct, _ = m.check_q(cycles, timing, waves, self.vdd, memory, q_start)
        print(f"access_correct_bits = {correct}")
        worst = access_time(cycles, timing, waves, self.vdd, memory, q_start)
        if worst is None:
            raise SystemExit("no read changed every bit of Q, so there is no access time")
        print(f"access_ns = {worst:.4f}")

    def split(self):
        _, trim = self.calibrate(near=EXPECTED_FAILING)
        if trim < 1:
            raise SystemExit("the trim is 0, so one code less does not exist")
        rows = []
        for word in (0, m.WORDS - 1):
            for data in (m.CHECKERBOARD, m.inverse(m.CHECKERBOARD)):
                memory = worst_case_memory(word, data)
                cycles = [m.Cycle("read", word, trim=trim), m.Cycle("read", word, trim=trim - 1)]
                probes = ["xdut.sae", f"xdut.wl{word}"]
                probes += [m.bitline(j, side) for j in range(m.BITS) for side in ("bl", "blb")]
                waves, timing = self.simulate(cycles, trim, memory, m.inverse(data), probes)
                rows.append(split_rows(waves, timing, self.vdd, word, data))
        at_trim = [(s, j, k) for k, row in enumerate(rows) for j, s in enumerate(row[0])]
        weakest, column, case = min(at_trim)
        print(f"split_mv = {weakest * 1e3:.2f}")
        print(f"step_mv = {(weakest - rows[case][1][column]) * 1e3:.2f}")
        print(f"bitline_slew_mv_per_ps = {min(row[2] for row in rows):.3f}")


def access_time(cycles, timing, waves, vdd, memory, q_start):
    """Worst time, in ns, from the clock edge to the last Q bit at vdd / 2, over reads that change every bit."""
    worst, previous = None, q_start
    for k, (cycle, (want, is_read)) in enumerate(zip(cycles, m.expected_reads(cycles, memory, q_start))):
        if not is_read:
            continue
        if want ^ previous == m.ALL_ONES:
            start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
            last = None
            for j in range(m.BITS):
                t = m.crossing(waves[f"q{j}"], vdd / 2, start, stop, rising=bool(m.bit(want, j)))
                if t is None:
                    last = None
                    break
                last = t if last is None else max(last, t)
            if last is not None:
                delay = (last - start) * 1e9
                worst = delay if worst is None else max(worst, delay)
        previous = want
    return worst


def split_rows(waves, timing, vdd, word, data):
    """Per read: the split of each column at SAE 50% in the direction of the stored bit (volts), and the
    weakest column's bitline slew in mV/ps between the wordline's 50% and SAE."""
    splits, slew = [], None
    for k in range(2):
        start, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
        sense = m.crossing(waves["xdut.sae"], vdd / 2, start, stop, rising=True)
        wordline = m.crossing(waves[f"xdut.wl{word}"], vdd / 2, start, stop, rising=True)
        if sense is None or wordline is None:
            raise RuntimeError(f"read {k} of word {word} shows no sense enable or no wordline")
        row = []
        for j in range(m.BITS):
            bl, blb = m.value_at(waves[m.bitline(j)], sense), m.value_at(waves[m.bitline(j, "blb")], sense)
            row.append(bl - blb if m.bit(data, j) else blb - bl)
        splits.append(row)
        if k == 0 and sense > wordline:
            j = min(range(m.BITS), key=lambda i: row[i])
            low = "blb" if m.bit(data, j) else "bl"
            drop = m.value_at(waves[m.bitline(j, low)], wordline) - m.value_at(waves[m.bitline(j, low)], sense)
            slew = drop * 1e3 / ((sense - wordline) * 1e12)
    return splits[0], splits[1], slew if slew is not None else float("nan")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("calibrated", "access", "split"):
        raise SystemExit("usage: search.py calibrated|access|split")
    bench = Bench(m.signoff_context())
    getattr(bench, argv[0])()
    print(f"cycles = {bench.cycles}")


if __name__ == "__main__":
    main(sys.argv[1:])
