"""Command benches for the least input setup and hold of the macro's CEN, WE, A and D against CLK.

    python3 benches/setup_hold.py setup|hold

Each trial is a read at code 15, which ends as late as the macro allows and so opens the input latches late, a
write, and a read of another word that changes every bit of Q. The four input groups are bisected together: in a
trial each group moves at its own point, and the trial judges each group by what that group controls (the clock
gate for CEN, read or write for WE, the wordlines for A, the written cells for D). A group whose own effect could
not be seen, because another group broke the access first, counts as failing at its point, so figures only err
late. `--at steps=N --at low=X --at high=Y` widen the search for runs outside CI.
"""

import os
import sys
import time

import macro as m
import search

GROUPS = list(m.INPUT_GROUPS)
CODE = 15

# trial words: every A bit moves into the write, and the last read changes every bit of Q
FIRST_WORD, WRITE_WORD, READ_WORD = 0, 15, 6
READ_DATA = m.CHECKERBOARD
WRITE_DATA = 0x33CC

VERDICT_WORDS = {True: "pass", False: "fail", None: "not seen"}

GO = "xdut.xctl.go"
RBUSY = "xdut.rbusy"
WR = "xdut.wr"
WORDLINES = [f"xdut.wl{w}" for w in range(m.WORDS)]
LATCHED = {"cen": "xdut.xctl.cen_l", "we": "xdut.xctl.we_l"}
# saved for reading the waveforms, not judged
INNER = ["xdut.xctl.open", "xdut.xctl.clkb", "xdut.wlen", "xdut.a_l0", "xdut.din0", "xdut.xdec.pl0", "xdut.xdec.ph0",
         "xdut.xdec.pl3", "xdut.xdec.ph3"]

# The clock gate of a cycle whose CEN came late fires late. Up to GO_SLIP_S later than the trial's earliest
# clock gate counts as on time. The latched enables are looked at from LATCH_WINDOW_NS after
# the edge before (post.LATCH_WINDOW_NS).
GO_SLIP_S = 50e-12
ENABLE_TIE_S = 10e-12
LATCH_WINDOW_NS = 1.0

# A wordline that reaches this level starts to open its cells (search.ACCESS_ON_V), so on a word other than the
# addressed one it counts as a wrong access.
WRONG_WORDLINE_V = search.ACCESS_ON_V

# Bisection brackets in ns. Setup is searched at ss in 4 trials of 75 ps, over a bracket that holds the slowest
# input seen so far (0.8 ns) and has the 0.3 ns limit on its grid. Hold is searched at ff in 3 trials of 50 ps, with
# its 0.1 ns limit on the grid too, and the inputs of the hold trials take their value 1.5 ns before each edge.
SETUP_BRACKET = (0.0, 1.2)
SETUP_STEPS = 4
HOLD_BRACKET = (-0.2, 0.2)
HOLD_STEPS = 3
HOLD_TRIAL_SETUP_NS = 1.5


def trial_cycles():
    return [m.Cycle("read", FIRST_WORD), m.Cycle("write", WRITE_WORD, WRITE_DATA), m.Cycle("read", READ_WORD)]


def trial_memory():
    """The first read's word holds READ_DATA and every other word its inverse, so the last read changes every bit;
    the written word starts with the inverse of what is written."""
    memory = {w: m.inverse(READ_DATA) for w in range(m.WORDS)}
    memory[FIRST_WORD] = READ_DATA
    memory[WRITE_WORD] = m.inverse(WRITE_DATA)
    return memory


def trial_probes(cycles):
    cells = [m.cell_node(j, c.address) for c in cycles if c.op == "write" for j in range(m.BITS)]
    return [GO, RBUSY, WR, *WORDLINES, *LATCHED.values(), *cells, *INNER]


def peak(wave, start, stop):
    times, values = wave
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    return max(inside + [m.value_at(wave, start), m.value_at(wave, stop)])


def rises(wave, vdd, start, stop):
    return m.crossing(wave, vdd / 2, start, stop, rising=True) is not None


def stored_word(waves, address, time_ns, vdd):
    word = 0
    for j in range(m.BITS):
        if m.value_at(waves[m.cell_node(j, address)], time_ns * 1e-9) > vdd / 2:
            word |= 1 << j
    return word


def settled(wave, vdd, start, stop):
    """Last time in [start, stop] at which the wave crosses vdd / 2, or start when it stays on one side."""
    last, t = start, m.crossing(wave, vdd / 2, start, stop)
    while t is not None:
        last = t
        t = m.crossing(wave, vdd / 2, t + 1e-15, stop)
    return last


def enables_to_blame(waves, vdd, timing, k):
    """CEN, WE or both: whichever latched enable settled last before cycle k's access went wrong. Both pass the
    read-busy flop and the clock gate, so the later one decides; two within ENABLE_TIE_S of each other share it."""
    start, stop = (timing.rise(k - 1) + LATCH_WINDOW_NS) * 1e-9, (timing.rise(k) + LATCH_WINDOW_NS) * 1e-9
    times = {group: settled(waves[LATCHED[group]], vdd, start, stop) for group in ("cen", "we")}
    latest = max(times.values())
    return [group for group, t in times.items() if t >= latest - ENABLE_TIE_S]


def judge(waves, vdd, timing, cycles, memory, q_start):
    """(whole trial right, {group: True, False or None}). A read must change Q to its word, a write must land in
    its word and leave Q alone, an idle cycle must do nothing, and no wordline but the addressed one may reach
    WRONG_WORDLINE_V. A right trial passes every group. In a wrong one each group is judged by its own effect:
    CEN by the clock gate firing on time and some access starting, WE by the kind of access, A by the wordlines,
    D by the written word; None where that effect could not be seen, and every group fails when none shows
    a fault."""
    expected = m.expected_reads(cycles, memory, q_start)
    seen = m.q_words(waves, [timing.sample(k) for k in range(len(cycles))], vdd)
    verdict = dict.fromkeys(GROUPS, True)

    def fail(group, failed):
        if failed:
            verdict[group] = False
        elif failed is None and verdict[group] is True:
            verdict[group] = None

    # The earliest clock gate of the trial stands for one with CEN in time.
    delays = [m.crossing(waves[GO], vdd / 2, timing.rise(k) * 1e-9, timing.rise(k + 1) * 1e-9, rising=True)
              for k in range(len(cycles))]
    delays = [None if t is None else t - timing.rise(k) * 1e-9 for k, t in enumerate(delays)]
    reference = min((d for d, c in zip(delays, cycles) if d is not None and c.op != "idle"), default=None)
    whole, before = True, q_start
    for k, cycle in enumerate(cycles):
        start, stop = timing.rise(k) * 1e-9, timing.rise(k + 1) * 1e-9
        delay = delays[k]
        go = None if delay is None else start + delay
        busy = rises(waves[RBUSY], vdd, start, stop)
        wrote = rises(waves[WR], vdd, start, stop)
        peaks = [peak(waves[name], start, stop) for name in WORDLINES]

        # idle cycle
        if cycle.op == "idle":
            quiet = go is None and not (busy or wrote) and max(peaks) < WRONG_WORDLINE_V and seen[k] == before
            whole = whole and quiet
            fail("cen", go is not None)
            before = seen[k]
            continue

        # access
        started = busy or wrote
        late = delay is None or reference is None or delay > reference + GO_SLIP_S
        others = max(p for w, p in enumerate(peaks) if w != cycle.address)
        wordlines = peaks[cycle.address] > vdd / 2 and others < WRONG_WORDLINE_V
        if cycle.op == "write":
            landed = stored_word(waves, cycle.address, timing.sample(k), vdd) == cycle.data
            done = landed and seen[k] == before
            wrong_kind = busy
        else:
            landed = None
            done = seen[k] == expected[k][0]
            wrong_kind = wrote
        whole = whole and done and wordlines
        if not started or wrong_kind:
            blamed = enables_to_blame(waves, vdd, timing, k) if k > 0 else ["cen", "we"]
            fail("cen", "cen" in blamed)
            fail("we", "we" in blamed)
        fail("cen", late)
        fail("we", None if go is None else False)
        fail("a", (others >= WRONG_WORDLINE_V or peaks[cycle.address] <= vdd / 2) if started else None)
        if landed is not None and not landed:
            fail("d", True if started and not wrong_kind and wordlines and not late else None)
        before = seen[k]
    if whole:
        return True, dict.fromkeys(GROUPS, True)
    if False not in verdict.values():
        return False, dict.fromkeys(GROUPS, False)
    return False, verdict


def bisect(trial, low, high, steps):
    """Least passing point of each group in [low, high], where trial({group: point}) gives {group: True, False or
    None} and a later point passes more easily. None leaves the group's bracket as it was, so the next trial tries
    the same point again. Returns ({group: point}, groups that passed at every point); a group that passed at no
    point fails the run, since the search could not decide it."""
    if not low < high or steps < 1:
        raise ValueError(f"bracket {low} to {high} ns with {steps} steps")
    lower, upper = dict.fromkeys(GROUPS, low), dict.fromkeys(GROUPS, high)
    passed = dict.fromkeys(GROUPS)
    for step in range(steps):
        points = {group: (lower[group] + upper[group]) / 2 for group in GROUPS}
        verdict = trial(points)
        for group in GROUPS:
            if verdict[group] is True:
                upper[group] = passed[group] = points[group]
            elif verdict[group] is False:
                lower[group] = points[group]
    undecided = [group for group in GROUPS if passed[group] is None]
    if undecided:
        raise SystemExit(f"{', '.join(undecided)} passed at no point up to {high} ns, so the search is undecided")
    return passed, [group for group in GROUPS if lower[group] == low]


def worst(figures):
    """The group with the latest figure, and that figure."""
    group = max(figures, key=lambda name: figures[name])
    return group, figures[group]


def parameter(name, default, kind=float):
    given = os.environ.get(f"SIGNOFF_{name.upper()}")
    return default if not given else kind(float(given))


class Bench(search.Bench):
    def trial(self, mode, points):
        cycles, memory = trial_cycles(), trial_memory()
        q_start = m.inverse(READ_DATA)
        if mode == "setup":
            timing = m.Timing(setup=dict(points))
        else:
            timing = m.Timing(hold=dict(points), setup=dict.fromkeys(GROUPS, HOLD_TRIAL_SETUP_NS))
        waves, timing = self.simulate(cycles, CODE, memory, q_start, trial_probes(cycles), timing=timing)
        whole, verdict = judge(waves, self.vdd, timing, cycles, memory, q_start)
        print(f"note: trial {self.runs}, {mode} " + ", ".join(f"{g} {points[g]:.3f} ns {VERDICT_WORDS[verdict[g]]}"
                                                             for g in GROUPS) + f"; trial {'right' if whole else 'wrong'}")
        return verdict

    def search(self, mode):
        low, high = SETUP_BRACKET if mode == "setup" else HOLD_BRACKET
        low, high = parameter("low", low), parameter("high", high)
        steps = parameter("steps", SETUP_STEPS if mode == "setup" else HOLD_STEPS, int)
        began = time.monotonic()
        figures, always = bisect(lambda points: self.trial(mode, points), low, high, steps)
        for group in always:
            print(f"note: {group} passed at every point, so its least {mode} is at most the figure")
        for group in GROUPS:
            print(f"{mode}_{group}_ns = {figures[group]:.3f}")
        group, figure = worst(figures)
        print(f"note: the latest {mode} is that of {group}")
        print(f"{mode}_ns = {figure:.3f}")
        print(f"resolution_ps = {(high - low) / 2 ** steps * 1e3:.1f}")
        print(f"seconds = {time.monotonic() - began:.0f}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("setup", "hold"):
        raise SystemExit("usage: setup_hold.py setup|hold")
    bench = Bench(m.signoff_context())
    bench.search(argv[0])
    print(f"cycles = {bench.cycles}")


if __name__ == "__main__":
    main(sys.argv[1:])
