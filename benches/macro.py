"""Stimulus, decks and waveform checks for benches that run the whole daecol macro.

A bench is a list of cycles. Each cycle is a read, a write or an idle clock, and the inputs of cycle k are
applied a hold time after the clock edge of cycle k - 1, which is the hardest timing the port table allows.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

WORDS = 16
ADDRESS_BITS = 4
BITS = 16
CODES = 16
ROOT = Path(__file__).resolve().parent.parent

# The macro that the decks instantiate: its subcircuit (also its file under spice/) and its column
TOP = "daecol"
COLUMN = "column"

PERIOD_NS = 5.0
FIRST_EDGE_NS = 1.0
EDGE_NS = 0.05
HOLD_NS = 0.1
SOURCE_OHMS = 50
TRIM_LEAD_NS = 1.0
Q_LOAD_FF = 5

CHECKERBOARD = 0x5555
ALL_ONES = (1 << BITS) - 1


@dataclass
class Cycle:
    op: str  # "read", "write" or "idle"
    address: int = 0
    data: int = 0
    trim: int = None


@dataclass
class Timing:
    period_ns: float = PERIOD_NS
    duty: float = 0.5
    hold_ns: float = HOLD_NS
    first_edge_ns: float = FIRST_EDGE_NS
    # Input groups (cen, we, a, d) that move at their own time: hold[g] ns after each edge in place of hold_ns,
    # and, where setup[g] is given, into the next cycle's value only setup[g] ns before its edge.
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)

    def rise(self, k):
        return self.first_edge_ns + k * self.period_ns

    def fall(self, k):
        return self.rise(k) + self.duty * self.period_ns

    def sample(self, k):
        """Where Q is read back for cycle k: just before the next edge."""
        return self.rise(k + 1) - 0.15


def inverse(word):
    return word ^ ALL_ONES


def bit(word, index):
    return (word >> index) & 1


def checkerboard(address):
    return CHECKERBOARD if address % 2 == 0 else inverse(CHECKERBOARD)


def pattern_cycles():
    """Checkerboard written and read upwards, then its inverse written and read from word 15 down, so that
    every read changes every bit of Q."""
    cycles = [Cycle("write", a, checkerboard(a)) for a in range(WORDS)]
    cycles += [Cycle("read", a) for a in range(WORDS)]
    cycles += [Cycle("write", a, inverse(checkerboard(a))) for a in range(WORDS)]
    cycles += [Cycle("read", a) for a in reversed(range(WORDS))]
    return cycles


# daecol64 reads at one code, the lowest at which its rows hold with a step to spare. The pattern's eight words
# select each of the 16 predecode lines once.
FIXED_CODE = 1
PATTERN64_WORDS = [0, 9, 18, 27, 36, 45, 54, 63]
REPLICA_PROBES = ["xdut.rwl", "xdut.rtrip", "xdut.line"]


def pattern64_cycles():
    """Reads of the eight words from their checkerboard presets, the inverse written, and the words read again from
    the top down, so that every read changes every bit of Q."""
    words = PATTERN64_WORDS
    cycles = [Cycle("read", a) for a in words]
    cycles += [Cycle("write", a, inverse(checkerboard(a))) for a in words]
    cycles += [Cycle("read", a) for a in reversed(words)]
    return cycles


def replica_cycles():
    """Words 0 and 63 read in both polarities at the fixed code, then word 63 at code 15 and word 0 after it, whose
    bits show that the code-15 read and its precharge ended within the cycle. Every read changes every bit of Q.
    The other 62 words hold the inverse of word 0's first data. Returns the cycles, the presets and Q's starting
    word."""
    top = WORDS - 1
    cycles = [Cycle("read", 0), Cycle("read", top), Cycle("write", 0, inverse(CHECKERBOARD)), Cycle("write", top, CHECKERBOARD),
              Cycle("read", top), Cycle("read", 0), Cycle("read", top, trim=15), Cycle("read", 0)]
    memory = {a: inverse(CHECKERBOARD) for a in range(WORDS)}
    memory[0] = CHECKERBOARD
    return cycles, memory, inverse(CHECKERBOARD)


# Decks name inner nets as in the schematic, so they are the probes that the post scripts read.
WRITE_WORD = 3
TIMING_PROBES = ["xdut.pch_b", "xdut.sae", "xdut.wr", *(f"xdut.wl{i}" for i in range(WORDS))]
LATE_DUTY = 0.4

# The split bench reads 512 half-cells (8 samples, 16 columns, 2 words, 2 sides), whose expected worst lies about
# 2.9 sigma below the mean, about 0.78 of the nominal slew that the line bench measures without mismatch.
WEAKEST_SLEW_SHARE = 0.78


def late_cycles():
    """Reads at code 15 that end after the clock's fall, with every input moving right after the hold time, and a
    write between them: the inputs must not reach the array until the read and the write have ended."""
    return [Cycle("read", 0), Cycle("read", 1), Cycle("write", 2, CHECKERBOARD), Cycle("read", 2), Cycle("read", 1)]


def expected_reads(cycles, memory, q_start):
    """For each cycle, the Q that must stand at its end, and whether the cycle is a read."""
    memory, q, out = dict(memory), q_start, []
    for cycle in cycles:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            if cycle.address not in memory:
                raise ValueError(f"read of word {cycle.address}, which holds no known data")
            q = memory[cycle.address]
        out.append((q, cycle.op == "read"))
    return out


# deck text

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def _levels(values, times, edge=EDGE_NS):
    """PWL points for a logic signal that takes values[k] from times[k] on (50% at that time)."""
    level = lambda v: "{vdd}" if v else "0"
    points = [(0.0, level(values[0]))]
    for value, previous, time in zip(values[1:], values, times[1:]):
        if value != previous:
            points += [(time - edge / 2, level(previous)), (time + edge / 2, level(value))]
    return points


def input_groups():
    return {"cen": ["CEN"], "we": ["WE"], "a": [f"A{i}" for i in range(ADDRESS_BITS)], "d": [f"D{i}" for i in range(BITS)]}


INPUT_GROUPS = input_groups()


def input_levels(cycles):
    """{pin: level in each cycle} for CEN, WE, A and D."""
    levels = {"CEN": [int(c.op == "idle") for c in cycles], "WE": [int(c.op == "write") for c in cycles]}
    for i in range(ADDRESS_BITS):
        levels[f"A{i}"] = [bit(c.address, i) for c in cycles]
    for i in range(BITS):
        levels[f"D{i}"] = [bit(c.data, i) if c.op == "write" else 0 for c in cycles]
    return levels


def input_moves(values, timing, group):
    """(values, times) of one input pin of the group, for _levels. Cycle k's value stands from the hold time after
    edge k - 1. With a setup for the group, the pin instead carries the complement of cycle k - 1's value from that
    hold time and the complement of cycle k's value from halfway, and takes cycle k's value only its setup before
    edge k, so every bit moves at both ends of the window."""
    hold = timing.hold.get(group, timing.hold_ns)
    setup = timing.setup.get(group)
    out_values, out_times = [values[0]], [0.0]
    for k in range(1, len(values)):
        released = timing.rise(k - 1) + hold
        if setup is None:
            out_values.append(values[k])
            out_times.append(released)
            continue
        taken = timing.rise(k) - setup
        halfway = (released + taken) / 2
        if not released + EDGE_NS < halfway < taken - EDGE_NS:
            raise ValueError(f"{group}: hold {hold} ns and setup {setup} ns leave no room between edges {k - 1} and {k}")
        out_values += [1 - values[k - 1], 1 - values[k], values[k]]
        out_times += [released, halfway, taken]
    return out_values, out_times


def input_waves(cycles, timing, trim):
    """{pin: pwl points} for CLK, CEN, WE, A, D and TRIM."""
    n = len(cycles)
    clock = [(0.0, "0")]
    for k in range(n):
        r, f = timing.rise(k), timing.fall(k)
        clock += [(r - EDGE_NS / 2, "0"), (r + EDGE_NS / 2, "{vdd}"), (f - EDGE_NS / 2, "{vdd}"), (f + EDGE_NS / 2, "0")]
    waves = {"CLK": clock}
    unknown = (set(timing.setup) | set(timing.hold)) - set(INPUT_GROUPS)
    if unknown:
        raise ValueError(f"no input group {sorted(unknown)[0]}")
    levels = input_levels(cycles)
    for group, pins in INPUT_GROUPS.items():
        for pin in pins:
            waves[pin] = _levels(*input_moves(levels[pin], timing, group))
    # The trim moves only while the line is reset, well after the last read ended and before the next edge.
    codes = [trim if c.trim is None else c.trim for c in cycles]
    moves = [0.0] + [timing.rise(k) - TRIM_LEAD_NS for k in range(1, n)]
    for i in range(4):
        waves[f"TRIM{i}"] = _levels([bit(code, i) for code in codes], moves)
    return waves


def instance_lines():
    pins = ["CLK", "CEN", "WE", *(f"A{i}" for i in range(ADDRESS_BITS)), *(f"D{i}" for i in range(BITS)),
            *(f"TRIM{i}" for i in range(4)), *(f"Q{i}" for i in range(BITS)), "vdd", "0"]
    split = 3 + ADDRESS_BITS + BITS
    lines = ["xdut " + " ".join(pins[:split]), "+ " + " ".join(pins[split:]) + f" {TOP}", "vsupply vdd 0 {vdd}"]
    for i in range(BITS):
        lines.append(f"xload{i} qload{i} Q{i} vdd 0 sg13g2_inv_1")
        lines.append(f"xcq{i} Q{i} 0 cparasitic c={Q_LOAD_FF}f")
    return lines


def source_lines(waves):
    lines = []
    for pin, points in waves.items():
        lines.append(f"v{pin.lower()} {pin.lower()}_src 0 {_pwl(points)}")
        lines.append(f"r{pin.lower()} {pin.lower()}_src {pin} {SOURCE_OHMS}")
    return lines


# names inside the column

def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, in lower case, continuation lines joined."""
    joined = []
    for line in text.lower().split("\n"):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(words)
    return found


def _nodes(words, known):
    """Nodes of one element line, and the subcircuit it instantiates when that is one of known."""
    plain = [w for w in words[1:] if "=" not in w]
    kind = words[0][0]
    if kind == "x":
        model = plain[-1]
        return plain[:-1], model if model in known else None
    count = {"m": 4, "q": 3}.get(kind, 2)
    return plain[:count], None


class ColumnNames:
    """Nets inside the column as the netlist that a bench includes spells them. A schematic column keeps its
    instances (xb3.q), an extracted slice is flat (xb3_q), and a net that neither has is an error."""

    def __init__(self, text):
        self.cells = subcircuits(text)
        if COLUMN not in self.cells:
            raise ValueError(f"the netlist holds no {COLUMN} subcircuit")
        ports, lines = self.cells[COLUMN]
        self.nets, self.instances = set(ports), {}
        for words in lines:
            nodes, model = _nodes(words, self.cells)
            self.nets.update(nodes)
            if model:
                self.instances[words[0]] = model
        self.flat = not self.instances

    def _inner(self, model):
        ports, lines = self.cells[model]
        return set(ports).union(*(_nodes(words, self.cells)[0] for words in lines))

    def net(self, path):
        """The name of path (bl, or instance.net such as xb3.q) inside one column."""
        path = path.lower()
        if "." not in path:
            found = path in self.nets
        else:
            instance, net = path.split(".", 1)
            if instance in self.instances:
                found = net in self._inner(self.instances[instance])
            else:
                path = f"{instance}_{net}"
                found = path in self.nets
        if not found:
            raise ValueError(f"the column netlist has no net {path}")
        return path


_column = None


def use_column_netlist(text):
    """Take the column's net names from this netlist text for every name built afterwards."""
    global _column
    _column = ColumnNames(text)
    return _column


def inside(instance, path):
    """path inside a column instance, such as xdut.xcol3 or a bench's own xcol."""
    if _column is None:
        raise RuntimeError("no column netlist has been read, so inner names cannot be built")
    return f"{instance}.{_column.net(path)}"


def column_net(column, path):
    return inside(f"xdut.xcol{column}", path)


def cell_node(column, word, side="q"):
    return column_net(column, f"xb{word}.{side}")


def bitline(column, side="bl"):
    return column_net(column, side)


def bitline_probes():
    return [bitline(j, side) for j in range(BITS) for side in ("bl", "blb")]


# The control block's input latches: the input pin (lower case, as in the latch's instance name) and the latched
# node as the macro names it.
def latches():
    return [("cen", "xdut.xctl.cen_l"), ("we", "xdut.xctl.we_l"), *((f"a{i}", f"xdut.a_l{i}") for i in range(ADDRESS_BITS)),
            *((f"d{i}", f"xdut.din{i}") for i in range(BITS))]


LATCHES = latches()


def _latch(latched, pin, high):
    """.ic of one input's open latch (own leaf), input at high. daecol64's A4 and A5 latches sit beside the control
    block."""
    one, zero = ("{vdd}", "0") if high else ("0", "{vdd}")
    block = "xdut.xhigh" if pin in ("a4", "a5") else "xdut.xctl"
    return [f".ic v({block}.xlatch_{pin}.x)={zero} v({latched})={one}"]


def idle_lines(first):
    """.ic of the control block at rest with the clock low, its input latches open and holding the first
    cycle's inputs: read busy clear, clock gate off, precharge on (PCH_B low), no wordline, write or sense
    enable. Nodes left to uic start at 0 V, and a buffer or delay gate that starts there glitches its output
    as the supply comes up, which can close the input latches just before the first edge."""
    first = first or Cycle("read", 0)
    enabled, write = first.op != "idle", first.op == "write"
    level = {"cen": not enabled, "we": write, **{f"a{i}": bit(first.address, i) for i in range(ADDRESS_BITS)},
             **{f"d{i}": write and bit(first.data, i) for i in range(BITS)}}
    lines = []
    for pin, node in LATCHES:
        lines += _latch(node, pin, level[pin])
    v = lambda high: "{vdd}" if high else "0"
    ctl = {"clkn": 1, "clkb": 0, "req": enabled, "gon": 1, "go": 0, "rd": enabled and not write, "open": 1,
           "saen": 1, "saeb": 1, "capturedn": 1, "rbusyn": 1, "rbusy_late": 0, "xrbusy_late.net1": 1, "xrbusy_d.n": 1,
           "xsae.taper1": 0, "xsae.taper2": 1, "wa": 1, "rbusy_d": 0, "wr_read": 1, "wany": 0, "wlenb": 1, "wlen_d": 0,
           "idle_access": 1, "idle_read": 1, "busy_any": 0, "pchn": 1, "wr0": 0, "openb": 0, "idle_fast": 1, "busy_fast": 0,
           "pch_pre": 1, "wr_pre": 1}
    top = {"start": 0, "rbusy": 0, "sae": 0, "wlen": 0, "pch_b": 0, "wr": 0}
    if TOP != "daecol":
        del top["start"]
        top |= {"rtrip": 0, "rwl": 0, "line": 0}
        for node in ("xrbusy_d.n", "rbusy_d", "wr_read", "xrbusy_late.net1"):
            del ctl[node]
        ctl["xrbusy_late.net4"] = 1
    lines.append(".ic " + " ".join(f"v(xdut.xctl.{node})={v(high)}" for node, high in ctl.items()))
    if TOP != "daecol":
        high_address = {"idle": 1, "busy": 0, "open": 1, "openb": 0}
        lines.append(".ic " + " ".join(f"v(xdut.xhigh.{node})={v(high)}" for node, high in high_address.items()))
    lines.append(".ic " + " ".join(f"v(xdut.{node})={v(high)}" for node, high in top.items()))
    lines.append(".ic " + " ".join(f"v(xdut.wl{w})=0" for w in range(WORDS)))
    if TOP != "daecol":
        # Row NAND outputs start high and the replica line precharged. Left at 0 V, every wordline driver and RWL
        # rise with the supply, and the replica's trip starts the line before the first edge.
        lines.append(".ic " + " ".join(f"v(xdut.xdec.wl_b{w})={{vdd}}" for w in range(WORDS)) + " v(xdut.xdec.rwl_b)={vdd}")
        lines.append(".ic v(xdut.xrep.rbl)={vdd} v(xdut.xrep.rblb)={vdd}")
        lines += [f".ic v(xdut.xdec.wlen_g{group})=0 v(xdut.xdec.xwlen{group}.a_b)={{vdd}}" for group in range(WORDS // 8)]
    lines.append(".ic v(xdut.xctl.xbusy.net5)=0 v(xdut.xctl.xbusy.net2)={vdd} v(xdut.xctl.xbusy.net6)={vdd} v(xdut.xctl.xbusy.net4)=0")
    return lines


def preset_lines(memory, q_start, first=None, level="vdd"):
    """.ic lines for stored words, the output latches, the bitlines and driver nodes precharged, and the idle
    control block (idle_lines), so that no access starts by itself as the supply comes up."""
    lines = []
    for word, data in sorted(memory.items()):
        for j in range(BITS):
            high = bit(data, j)
            lines.append(f".ic v({cell_node(j, word)})={{{level if high else 0}}} v({cell_node(j, word, 'qb')})={{{0 if high else level}}}")
    for j in range(BITS):
        high = bit(q_start, j)
        lines.append(f".ic v(xdut.xctl.xq{j}.qi)={{{'vdd' if high else 0}}} v(xdut.xctl.xq{j}.qn)={{{0 if high else 'vdd'}}}"
                     f" v(xdut.xctl.xq{j}.s)=0 v(xdut.xctl.xq{j}.r)=0")
        lines.append(f".ic v({bitline(j)})={{vdd}} v({bitline(j, 'blb')})={{vdd}} v(xdut.sa_q{j})={{vdd}} v(xdut.sa_qb{j})={{vdd}}")
    return lines + idle_lines(first)


def tran_line(cycles, timing):
    stop = timing.rise(len(cycles))
    # The operating point of a preset array takes minutes in gmin stepping, so the run starts from the
    # presets and lets the periphery settle in the first nanosecond.
    return f".tran 0.1n {stop:.3f}n 0 0.1n uic"


def run_by_cycle(cycles, timing, bench):
    """Control lines that run the transient and echo a line at the end of each cycle. ngspice prints nothing
    while a batch transient runs, so the run is paused at each cycle's end, reported and resumed."""
    lines, count = [], len(cycles)
    for k in range(1, count):
        # ngspice puts a breakpoint at a stop's time, and one that the sources lack changes the time steps
        # and the figures, so each stop sits on the clock's corner at the start of the next edge.
        end = f"{timing.rise(k) - EDGE_NS / 2:.4f}n"
        # A stop stays true once passed and would fire again at once on every resume, so each is deleted
        # after it fires (the saved vectors stay). A resume after a failed run would start the run over,
        # so a run that ended short of the stop quits.
        lines += [f"stop when time gt {end}", "run" if k == 1 else "resume", "delete all",
                  f"if vecmax(time) le {end}", f"echo {bench}: the transient ended in cycle {k}", "quit 1", "end",
                  f"echo {bench}: cycle {k} of {count}"]
    end = f"{timing.rise(count) - EDGE_NS / 2:.4f}n"
    return lines + ["resume" if count > 1 else "run", f"if vecmax(time) lt {end}",
                    f"echo {bench}: the transient ended in cycle {count}", "quit 1", "end",
                    f"echo {bench}: cycle {count} of {count}"]


# waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames

WRDATA_OPTIONS = ["set wr_singlescale", "set wr_vecnames"]


def read_wrdata(path):
    """{name: (times, values)} from a wrdata file, names as in its header without v( )."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path} holds no data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in rows[0]]
    if names[0] != "time":
        raise ValueError(f"{path} does not start with a time column")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number} has {len(row)} columns, not {len(names)}")
        for column, word in zip(columns, row):
            column.append(float(word))
    return {name: (columns[0], column) for name, column in zip(names[1:], columns[1:])}


def value_at(wave, time):
    """Linear interpolation of (times, values) at time."""
    times, values = wave
    if not times or time < times[0] or time > times[-1]:
        raise ValueError(f"time {time:g} lies outside the waveform")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= time:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (time - t0) / (t1 - t0)


def crossing(wave, level, start, stop, rising=None):
    """First time in [start, stop] at which the wave crosses level (in the given direction), or None."""
    times, values = wave
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        if times[i - 1] > stop:
            break
        a, b = values[i - 1] - level, values[i] - level
        if a == b or (a < 0) == (b < 0) and a != 0:
            continue
        if rising is True and not b > a or rising is False and not b < a:
            continue
        t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
        if start <= t <= stop:
            return t
    return None


def q_words(waves, times_ns, vdd):
    """The word on Q at each time, reading each bit against vdd / 2."""
    words = []
    for t in times_ns:
        word = 0
        for j in range(BITS):
            if value_at(waves[f"q{j}"], t * 1e-9) > vdd / 2:
                word |= 1 << j
        words.append(word)
    return words


def check_q(cycles, timing, waves, vdd, memory, q_start):
    """correct_bits over reads, and the Q bits that moved during writes or idle cycles: a bit that differs from
    Q at the end of the cycle before, so that a wrong read held through the writes after it counts only once, as a
    wrong read."""
    expected = expected_reads(cycles, memory, q_start)
    seen = q_words(waves, [timing.sample(k) for k in range(len(cycles))], vdd)
    correct = moved = 0
    for (want, is_read), got, before in zip(expected, seen, [q_start] + seen):
        if is_read:
            correct += BITS - bin(want ^ got).count("1")
        else:
            moved += bin(before ^ got).count("1")
    return correct, moved


# running ngspice inside a command bench

# ngspice only warns about a preset on a node that does not exist, and leaves that node unknown.
MISSING_PRESET = r"IC on non-existent node"


def check_log(text, where):
    """Fails on a preset that named no node, which ngspice passes over with a warning."""
    missing = [line.strip() for line in text.split("\n") if re.search(MISSING_PRESET, line)]
    if missing:
        raise RuntimeError(f"{where}: {len(missing)} presets name no node, first: {missing[0]}")

def run_ngspice(deck_text, folder, stem):
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(MISSING_PRESET + r"|^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {log}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log.read_text()


def signoff_context():
    """Paths and corner values that signoff hands a command bench, checked so a missing one fails loudly."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing environment: {' '.join(missing)} (run this through signoff)")
    return {name[8:].lower(): os.environ[name] for name in needed} | {"seed": os.environ.get("SIGNOFF_SEED", "")}


def macro_deck(title, context, body, top=None):
    """A whole deck for a command bench: signoff's header and cells, the macro top (or a copy of it at top),
    then the bench."""
    return "\n".join([f"* {title}", f".include {context['header']}", f".include {context['netlist']}",
                      f".include {top or ROOT / 'spice' / (TOP + '.spice')}", *body, ".end", ""])


def configure(words):
    """Switch every deck and name built afterwards to the 16-word macro or to daecol64."""
    global WORDS, ADDRESS_BITS, TOP, COLUMN, TIMING_PROBES, INPUT_GROUPS, LATCHES, WRITE_WORD, _column
    if words not in (16, 64):
        raise ValueError(f"no macro of {words} words")
    WORDS = words
    ADDRESS_BITS = 4 if words == 16 else 6
    TOP, COLUMN = ("daecol", "column") if words == 16 else ("daecol64", "column64")
    TIMING_PROBES = ["xdut.pch_b", "xdut.sae", "xdut.wr", *(f"xdut.wl{i}" for i in range(WORDS))]
    # daecol64 writes the word farthest from the drivers
    WRITE_WORD = 3 if words == 16 else WORDS - 1
    INPUT_GROUPS = input_groups()
    LATCHES = latches()
    _column = None
