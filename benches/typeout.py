"""Types out the plain decks of the macro benches (pattern, write, leakage, power) from benches/macro.py.

Run `python3 benches/typeout.py` after changing macro.py; `make decks` checks that the committed decks are current.
"""

import sys
from pathlib import Path

import macro as m
import post

HERE = Path(__file__).resolve().parent

# Decks name inner nets as in the schematic, so they are the probes that the post scripts read.
WRITE_WORD = 3
TIMING_PROBES = ["xdut.pch_b", "xdut.sae", "xdut.wr", *(f"xdut.wl{i}" for i in range(m.WORDS))]


def header(title, generated=True):
    lines = [f"* {title}"]
    if generated:
        lines.append("* Typed out by benches/typeout.py from benches/macro.py; edit those, not this file.")
    return lines + [".include ../spice/daecol.spice", ""]


def pattern_deck():
    cycles, timing = m.pattern_cycles(), m.Timing()
    memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    q_start = m.inverse(m.checkerboard(0))
    probes = [f"v(q{j})" for j in range(m.BITS)] + [f"v({name})" for name in TIMING_PROBES]
    lines = header("daecol pattern: checkerboard and its inverse at 200 MHz, trim code 15")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    lines += m.preset_lines(memory, q_start, cycles[0])
    lines += [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS, "save " + " ".join(probes), "run",
              "wrdata pattern.txt " + " ".join(probes), f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def write_deck():
    """Word 3 holds the checkerboard and is written with its inverse, so even columns write a 0 and odd ones a 1."""
    word, old = WRITE_WORD, m.checkerboard(WRITE_WORD)
    cycles, timing = [m.Cycle("write", word, m.inverse(old)), m.Cycle("idle")], m.Timing()
    memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
    lines = header("daecol write time: one write of each polarity in every column")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    probes = [f"v(xdut.wl{WRITE_WORD})"] + [f"v({m.cell_node(j, WRITE_WORD, side)})" for j in range(m.BITS) for side in ("q", "qb")]
    lines += m.preset_lines(memory, 0, cycles[0]) + [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS,
              "save " + " ".join(probes), "run", "wrdata write.txt " + " ".join(probes), f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def leakage_deck():
    """Clock stopped low, CEN high. The nodes settle for 20 ns before the current is averaged."""
    cycles, timing = [m.Cycle("idle")] * 2, m.Timing(first_edge_ns=40.0)
    memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
    lines = header("daecol standby current: clock stopped, chip disabled")
    waves = m.input_waves(cycles, timing, trim=15)
    waves["CLK"] = [(0.0, "0")]
    lines += m.instance_lines() + m.source_lines(waves) + m.preset_lines(memory, m.CHECKERBOARD, cycles[0])
    lines += [".tran 0.5n 30n 0 0.5n uic", ".control", "save i(vsupply)", "run", "meas tran idd avg i(vsupply) from=20n to=30n",
              "let idd_ua = -idd * 1e6", "print idd_ua", "echo cycles = 0", ".endc", ".end"]
    return lines


def power_deck():
    """Alternating writes and reads with checkerboard data; the first two cycles are left out of the average."""
    cycles = []
    for k in range(4):
        a = 2 * k
        cycles += [m.Cycle("write", a, m.inverse(m.checkerboard(a))), m.Cycle("read", a + 1)]
    timing = m.Timing()
    memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
    lines = header("daecol power: alternating writes and reads at 200 MHz, checkerboard data")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    lines += m.preset_lines(memory, m.CHECKERBOARD, cycles[0])
    start, stop = timing.rise(2), timing.rise(len(cycles))
    lines += [m.tran_line(cycles, timing), ".control", "save i(vsupply) v(vdd)", "run",
              f"meas tran idd avg i(vsupply) from={start:.3f}n to={stop:.3f}n",
              f"meas tran supply find v(vdd) at={start:.3f}n",
              "let power_mw = -idd * supply * 1e3", "print power_mw", f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def late_cycles():
    """Reads at code 15 that end after the clock's fall, with every input moving right after the hold time, and a
    write between them: the inputs must not reach the array until the read and the write have ended."""
    return [m.Cycle("read", 0), m.Cycle("read", 1), m.Cycle("write", 2, m.CHECKERBOARD), m.Cycle("read", 2), m.Cycle("read", 1)]


LATE_DUTY = 0.4


def late_deck():
    cycles, timing = late_cycles(), m.Timing(duty=LATE_DUTY)
    memory = {a: m.CHECKERBOARD if a == 0 else m.inverse(m.CHECKERBOARD) for a in range(m.WORDS)}
    lines = header("daecol late reads: code 15, 40% duty, inputs moving right after the hold time")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    lines += m.preset_lines(memory, m.inverse(m.CHECKERBOARD), cycles[0])
    probes = [f"v(q{j})" for j in range(m.BITS)] + [f"v({name})" for name in post.LATCHED]
    lines += [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS, "save " + " ".join(probes), "run",
              "wrdata late.txt " + " ".join(probes), f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


DECKS = {"pattern": pattern_deck, "write": write_deck, "leakage": leakage_deck, "power": power_deck, "late": late_deck}


def main(argv):
    check = "--check" in argv
    stale = []
    for name, build in DECKS.items():
        text = "\n".join(build()) + "\n"
        path = HERE / f"{name}.sp"
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
    if stale:
        print("stale decks, run python3 benches/typeout.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
