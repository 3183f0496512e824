"""Figures of the pattern bench from the waveforms that its deck wrote.

The pattern gives correct_bits (read bits that match), q_write_changes (Q bits that moved in a cycle with no
read) and pch_margin_ps (the least time between the precharge and a wordline, SAE or WR; negative is an
overlap). The write bench gives write_ns and the number of bits that were not written at all. The late bench
gives correct_bits, q_write_changes and latch_margin_ps (latched inputs settled ahead of the edge that uses them).
"""

import os
import re
import sys
from pathlib import Path

import macro as m


def high_intervals(wave, level):
    """(start, end) pairs in seconds where the wave stands above level; open ends take the wave's ends."""
    times, values = wave
    intervals, start = [], times[0] if values[0] > level else None
    for i in range(1, len(times)):
        above, was = values[i] > level, values[i - 1] > level
        if above == was:
            continue
        t = times[i - 1] + (times[i] - times[i - 1]) * (level - values[i - 1]) / (values[i] - values[i - 1])
        if above:
            start = t
        else:
            intervals.append((start, t))
            start = None
    if start is not None:
        intervals.append((start, times[-1]))
    return intervals


def merge(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    return merged


def precharge_margin(precharge_off, active):
    """Least margin by which every active interval lies inside a precharge-off interval (seconds, may be
    negative). None when nothing was active."""
    worst = None
    for start, end in active:
        inside = [(s, e) for s, e in precharge_off if s <= end and e >= start]
        if not inside:
            margin = -(end - start)
        else:
            s, e = inside[0]
            margin = min(start - s, e - end)
            if len(inside) > 1:
                margin = min(margin, -(inside[1][0] - e))
        worst = margin if worst is None else min(worst, margin)
    return worst


def interlock_margin(waves, vdd):
    """precharge_margin of the wordlines, SAE and WR against PCH_B, in seconds."""
    active = merge([i for name in waves if name in ("xdut.sae", "xdut.wr") or name.startswith("xdut.wl")
                    for i in high_intervals(waves[name], vdd / 2)])
    return precharge_margin(high_intervals(waves["xdut.pch_b"], vdd / 2), active)


def pattern_figures(waves, vdd):
    cycles, timing = m.pattern_cycles(), m.Timing()
    memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    return read_figures(waves, vdd, cycles, timing, memory, m.inverse(m.checkerboard(0)))


def pattern64_figures(waves, vdd):
    memory = {a: m.checkerboard(a) if a in m.PATTERN64_WORDS else m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    return read_figures(waves, vdd, m.pattern64_cycles(), m.Timing(), memory, m.inverse(m.checkerboard(0)))


def read_figures(waves, vdd, cycles, timing, memory, q_start):
    correct, moved = m.check_q(cycles, timing, waves, vdd, memory, q_start)
    margin = interlock_margin(waves, vdd)
    figures = {"correct_bits": correct, "q_write_changes": moved}
    if margin is not None:
        figures["pch_margin_ps"] = margin * 1e12
    return figures


def write_figures(waves, vdd, word, timing):
    """Worst time from the wordline's 50% to the written cell's nodes crossing, over every column. A cell that
    is not written within the cycle counts as the whole cycle, so that it fails the row rather than vanish."""
    start, stop = timing.rise(0) * 1e-9, timing.rise(1) * 1e-9
    wordline = m.crossing(waves[f"xdut.wl{word}"], vdd / 2, start, stop, rising=True)
    if wordline is None:
        raise SystemExit("the written word's wordline never rose")
    worst, unwritten = 0.0, 0
    for j in range(m.BITS):
        q, qb = waves[m.cell_node(j, word)], waves[m.cell_node(j, word, "qb")]
        difference = (q[0], [a - b for a, b in zip(q[1], qb[1])])
        crossed = m.crossing(difference, 0.0, wordline, stop)
        if crossed is None:
            unwritten += 1
            crossed = stop
        worst = max(worst, crossed - wordline)
    return {"write_ns": worst * 1e9, "unwritten_bits": unwritten}


# Latched inputs of the control block: CEN, WE, A and D after their input latches.
LATCHED = [node for _, node in m.LATCHES]

# The latches are closed from a clock edge until at least the clock's fall, so a latched input that moves within
# this time after an edge is a late arrival for that edge, not an early one for the next.
LATCH_WINDOW_NS = 1.0


def last_crossing(wave, level, start, stop):
    """Last time in [start, stop] at which the wave crosses level, in either direction, or None."""
    last, t = None, m.crossing(wave, level, start, stop)
    while t is not None:
        last = t
        t = m.crossing(wave, level, t + 1e-15, stop)
    return last


def latch_margin(waves, vdd, timing, cycles):
    """Least time, in seconds, from the last latched input reaching vdd / 2 to the clock edge that uses it, over
    the edges after the first; negative where an input arrives after its edge. None when no input moved."""
    worst = None
    for k in range(1, len(cycles)):
        start = (timing.rise(k - 1) + LATCH_WINDOW_NS) * 1e-9
        stop = (timing.rise(k) + LATCH_WINDOW_NS) * 1e-9
        settled = [t for t in (last_crossing(waves[name], vdd / 2, start, stop) for name in LATCHED) if t is not None]
        if settled:
            margin = timing.rise(k) * 1e-9 - max(settled)
            worst = margin if worst is None else min(worst, margin)
    return worst


def late_figures(waves, vdd):
    cycles, timing = m.late_cycles(), m.Timing(duty=m.LATE_DUTY)
    memory = {a: m.CHECKERBOARD if a == 0 else m.inverse(m.CHECKERBOARD) for a in range(m.WORDS)}
    correct, moved = m.check_q(cycles, timing, waves, vdd, memory, m.inverse(m.CHECKERBOARD))
    margin = latch_margin(waves, vdd, timing, cycles)
    if margin is None:
        raise SystemExit("no latched input moved in the late bench, so there is no latch margin")
    return {"correct_bits": correct, "q_write_changes": moved, "latch_margin_ps": margin * 1e12}


# delay-line bench

def printed(text, name):
    """The value that ngspice printed as `name = value` in a log, or an error when it is missing or garbled."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


def line_figures(text, weakest_share):
    """Smallest one-code step of SAE (ps), the code where it starts, and the split that step adds on the weakest
    column (mV), from the SAE times at every code and the nominal bitline slew that the line bench printed."""
    delays = [printed(text, f"sae_ps_{code}") for code in range(m.CODES)]
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    smallest = min(range(len(steps)), key=lambda code: steps[code])
    slew = printed(text, "bitline_slew_mv_per_ps")
    if not slew > 0:
        raise ValueError(f"bitline slew {slew} mV/ps is not positive")
    return {"min_step_ps": steps[smallest], "min_step_code": smallest,
            "min_step_mv": steps[smallest] * slew * weakest_share, "code0_ps": delays[0], "code15_ps": delays[-1]}


def bitline_probes():
    return m.bitline_probes()


def read_windows(cycles, timing):
    """(start, stop) in seconds of every read cycle, from its clock edge to where Q is read back."""
    return [(timing.rise(k) * 1e-9, timing.sample(k) * 1e-9) for k, cycle in enumerate(cycles) if cycle.op == "read"]


def lowest_level(waves, names, windows):
    """Lowest value of the named waves inside the windows, in volts."""
    lowest = None
    for name in names:
        times, values = waves[name]
        for start, stop in windows:
            inside = [v for t, v in zip(times, values) if start <= t <= stop]
            level = min(inside + [m.value_at(waves[name], start), m.value_at(waves[name], stop)])
            lowest = level if lowest is None else min(lowest, level)
    if lowest is None:
        raise ValueError("no read window or no bitline to look at")
    return lowest


def rise_time(wave, vdd, start, stop):
    """10 to 90% time of the first rising edge in [start, stop], in seconds, or None without a full edge."""
    low = m.crossing(wave, 0.1 * vdd, start, stop, rising=True)
    if low is None:
        return None
    high = m.crossing(wave, 0.9 * vdd, low, stop, rising=True)
    return None if high is None else high - low


def sense_edge(waves, vdd, windows):
    """Slowest 10 to 90% rise of SAE over the reads, in seconds. A read without a full SAE edge fails."""
    worst = None
    for start, stop in windows:
        edge = rise_time(waves["xdut.sae"], vdd, start, stop)
        if edge is None:
            raise ValueError(f"no full sense-enable edge between {start:g} and {stop:g} s")
        worst = edge if worst is None else max(worst, edge)
    if worst is None:
        raise ValueError("no read to time the sense enable in")
    return worst


def wordline_end(waves, vdd, cycles, timing):
    """Latest fall (50%) of the read's wordline after SAE's rise (50%), in seconds, over the reads. A wordline
    that SAEN cuts off before it reaches half the supply (the fast corners at low codes) is timed at half of its
    own peak instead, with a note; one that stays below a tenth of the supply never opened and is left out with
    a note. A read without SAE, a wordline that rises and never falls, or no timed read at all, fails."""
    worst = None
    for k, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        start, stop = timing.rise(k) * 1e-9, timing.rise(k + 1) * 1e-9
        sense = m.crossing(waves["xdut.sae"], vdd / 2, start, stop, rising=True)
        if sense is None:
            raise ValueError(f"read {k} shows no sense enable")
        wordline = waves[f"xdut.wl{cycle.address}"]
        peak = max((v for t, v in zip(*wordline) if start <= t <= stop), default=0.0)
        if peak < vdd / 10:
            print(f"note: the wordline of read {k} did not open")
            continue
        level = vdd / 2
        if peak < level:
            level = peak / 2
            print(f"note: the wordline of read {k} was cut off at {peak * 1e3:.0f} mV, timed at half of that")
        opened = m.crossing(wordline, level, start, stop, rising=True)
        closed = m.crossing(wordline, level, opened, stop, rising=False)
        if closed is None:
            raise ValueError(f"the wordline of read {k} never fell")
        worst = closed - sense if worst is None else max(worst, closed - sense)
    if worst is None:
        raise ValueError("no read's wordline reached half the supply")
    return worst


def split_at(waves, column, stored, time):
    """The read's split on one column at time: the high bitline less the low one, which is BLB for a stored 0."""
    bl = m.value_at(waves[m.bitline(column)], time)
    blb = m.value_at(waves[m.bitline(column, "blb")], time)
    return bl - blb if stored else blb - bl


def replica_figures(waves, vdd, share):
    """Reads at the fixed code give fixed_bits (bits read right), access_ns (clock edge to the last Q bit at half the supply), split_mv (weakest
    split at the decision instant, SAE at share of the supply), trip_ps (RTRIP after the selected wordline, both
    at half the supply, mean of the reads) and sae_after_wl_ps (decision instant after the wordline, mean). The
    code-15 read and the read after it give only code15_reads_right, so that a code-15 read that overruns its
    cycle leaves the other figures standing. Returns the figures and the lines of splits_mv.txt, every half-cell's
    split at the decision instant."""
    cycles, memory, q_start = m.replica_cycles()
    timing = m.Timing()
    figures = read_figures(waves, vdd, cycles, timing, memory, q_start)
    expected = m.expected_reads(cycles, memory, q_start)
    seen = m.q_words(waves, [timing.sample(k) for k in range(len(cycles))], vdd)
    access, split, trips, senses, late_right, fixed_bits = None, None, [], [], True, 0
    splits = ["word column data split_mv"]
    for k, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        if cycle.trim is not None or (k > 0 and cycles[k - 1].trim is not None):
            late_right = late_right and seen[k] == expected[k][0]
            continue
        fixed_bits += m.BITS - bin(seen[k] ^ expected[k][0]).count("1")
        edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
        half = vdd / 2
        wordline = m.crossing(waves[f"xdut.wl{cycle.address}"], half, edge, stop, rising=True)
        trip = m.crossing(waves["xdut.rtrip"], half, edge, stop, rising=True)
        decision = m.crossing(waves["xdut.sae"], share * vdd, edge, stop, rising=True)
        if None in (wordline, trip, decision):
            raise ValueError(f"read {k} shows no wordline, replica trip or sense enable")
        trips.append(trip - wordline)
        senses.append(decision - wordline)
        stored = expected[k][0]
        for j in range(m.BITS):
            before = m.bit(expected[k - 1][0] if k else q_start, j)
            moved = m.crossing(waves[f"q{j}"], half, edge, stop, rising=not before)
            if moved is None:
                raise ValueError(f"Q{j} did not move in read {k}")
            access = max(access or 0.0, moved - edge)
            value = split_at(waves, j, m.bit(stored, j), decision)
            split = value if split is None else min(split, value)
            splits.append(f"{cycle.address} {j} {m.bit(stored, j)} {value * 1e3:.2f}")
    if access is None:
        raise ValueError("no read at the fixed code")
    figures |= {"access_ns": access * 1e9, "split_mv": split * 1e3, "trip_ps": sum(trips) / len(trips) * 1e12,
                "sae_after_wl_ps": sum(senses) / len(senses) * 1e12, "code15_reads_right": int(late_right),
                "fixed_bits": fixed_bits}
    return figures, splits


BENCHES = ("pattern", "write", "late", "leakage", "power", "line", "pattern64", "replica", "write64", "leakage64", "power64")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit("usage: post.py " + "|".join(BENCHES))
    if argv[0].endswith("64") or argv[0] == "replica":
        m.configure(64)
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set (run through signoff)")
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    m.check_log(log, folder / "run.log")
    if argv[0] in ("leakage", "power", "leakage64", "power64"):
        return
    if argv[0] == "line":
        figures = line_figures(log, m.WEAKEST_SLEW_SHARE)
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        return
    m.use_column_netlist((folder / "cells.spice").read_text())
    waves = m.read_wrdata(folder / f"{argv[0]}.txt")
    if argv[0] == "pattern":
        figures = pattern_figures(waves, float(vdd))
    elif argv[0] == "pattern64":
        figures = pattern64_figures(waves, float(vdd))
    elif argv[0] == "replica":
        import model64
        import search
        context = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", "")}
        share = search.decision_level(context)
        figures, splits = replica_figures(waves, float(vdd), share)
        (folder / "splits_mv.txt").write_text("\n".join(splits) + "\n")
        figures |= model64.model_figures(waves, float(vdd), share, folder)
    elif argv[0] == "late":
        figures = late_figures(waves, float(vdd))
    else:
        figures = write_figures(waves, float(vdd), m.WRITE_WORD, m.Timing())
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv[1:])
