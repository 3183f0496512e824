"""Types out the plain decks of the macro benches (pattern, write, leakage, power) from benches/macro.py.

Run `python3 benches/typeout.py` after changing macro.py; `make decks` checks that the committed decks are current.
"""

import sys
import tomllib
from pathlib import Path

import macro as m

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
from generate import write_or_check  # noqa: E402

HERE = Path(__file__).resolve().parent


def column_netlist():
    """The column as the sign-off configuration simulates it: the extracted slice once the cell has a layout,
    else its schematic files."""
    config = m.ROOT / "signoff" / f"{m.TOP}.toml"
    cells = tomllib.loads(config.read_text()).get("cell", [])
    column = next((cell for cell in cells if cell.get("name") == m.COLUMN), None)
    if column is None:
        raise SystemExit(f"{config} names no {m.COLUMN} cell")
    if column.get("layout"):
        extracted = m.ROOT / "build" / "extracted" / f"{m.COLUMN}.spice"
        if not extracted.exists():
            raise SystemExit(f"{extracted} is missing: run signoff extract signoff/{m.TOP}.toml {m.COLUMN}")
        return extracted.read_text()
    files = [m.ROOT / name for name in column["schematic"]]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise SystemExit("missing column netlists (run make netlists): " + " ".join(missing))
    return "\n".join(path.read_text() for path in files)

def header(title, generated=True):
    lines = [f"* {title}"]
    if generated:
        lines.append("* Typed out by benches/typeout.py from benches/macro.py; edit those, not this file.")
    return lines + [f".include ../spice/{m.TOP}.spice", ""]


def bench_name(stem):
    """The bench's name in the macro now typed out: daecol64's carry 64 after the 16-row macro's names."""
    return stem if m.WORDS == 16 else f"{stem}64"


def cycle_deck(bench, title, cycles, memory, q_start, trim, probes):
    """Cycles at 200 MHz, reported one by one in the log, and the probes written to BENCH.txt."""
    timing = m.Timing()
    lines = header(title)
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=trim))
    lines += m.preset_lines(memory, q_start, cycles[0])
    lines += [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS, "save " + " ".join(probes),
              *m.run_by_cycle(cycles, timing, bench), f"wrdata {bench}.txt " + " ".join(probes),
              f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def pattern_deck():
    memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    probes = [f"v(q{j})" for j in range(m.BITS)] + [f"v({name})" for name in m.TIMING_PROBES]
    return cycle_deck("pattern", "daecol pattern: checkerboard and its inverse at 200 MHz, trim code 15", m.pattern_cycles(),
                      memory, m.inverse(m.checkerboard(0)), 15, probes)


def pattern64_deck():
    memory = {a: m.checkerboard(a) if a in m.PATTERN64_WORDS else m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    probes = [f"v(q{j})" for j in range(m.BITS)] + [f"v({name})" for name in m.TIMING_PROBES]
    return cycle_deck("pattern64", f"daecol64 pattern: eight words, one on each predecode line, at the fixed code {m.FIXED_CODE}",
                      m.pattern64_cycles(), memory, m.inverse(m.checkerboard(0)), m.FIXED_CODE, probes)


def replica_deck():
    cycles, memory, q_start = m.replica_cycles()
    probes = ([f"v(q{j})" for j in range(m.BITS)] + [f"v({name})" for name in m.TIMING_PROBES]
              + [f"v({name})" for name in m.REPLICA_PROBES] + [f"v({net})" for net in m.bitline_probes()])
    return cycle_deck("replica", f"daecol64 replica timing: words 0 and 63 at the fixed code {m.FIXED_CODE} and at code 15",
                      cycles, memory, q_start, m.FIXED_CODE, probes)


def write_deck():
    """Word 3 holds the checkerboard and is written with its inverse, so even columns write a 0 and odd ones a 1."""
    word, old = m.WRITE_WORD, m.checkerboard(m.WRITE_WORD)
    cycles, timing = [m.Cycle("write", word, m.inverse(old)), m.Cycle("idle")], m.Timing()
    memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
    lines = header(f"{m.TOP} write time: one write of each polarity in every column")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    probes = [f"v(xdut.wl{m.WRITE_WORD})"] + [f"v({m.cell_node(j, m.WRITE_WORD, side)})" for j in range(m.BITS) for side in ("q", "qb")]
    lines += m.preset_lines(memory, 0, cycles[0]) + [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS,
              "save " + " ".join(probes), "run", f"wrdata {bench_name('write')}.txt " + " ".join(probes), f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def leakage_deck():
    """Clock stopped low, CEN high. The nodes settle for 20 ns before the current is averaged."""
    cycles, timing = [m.Cycle("idle")] * 2, m.Timing(first_edge_ns=40.0)
    memory = {a: m.checkerboard(a) for a in range(m.WORDS)}
    lines = header(f"{m.TOP} standby current: clock stopped, chip disabled")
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
    lines = header(f"{m.TOP} power: alternating writes and reads at 200 MHz, checkerboard data")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    lines += m.preset_lines(memory, m.CHECKERBOARD, cycles[0])
    start, stop = timing.rise(2), timing.rise(len(cycles))
    lines += [m.tran_line(cycles, timing), ".control", "save i(vsupply) v(vdd)", "run",
              f"meas tran idd avg i(vsupply) from={start:.3f}n to={stop:.3f}n",
              f"meas tran supply find v(vdd) at={start:.3f}n",
              "let power_mw = -idd * supply * 1e3", "print power_mw", f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


def late_deck():
    cycles, timing = m.late_cycles(), m.Timing(duty=m.LATE_DUTY)
    memory = {a: m.CHECKERBOARD if a == 0 else m.inverse(m.CHECKERBOARD) for a in range(m.WORDS)}
    lines = header("daecol late reads: code 15, 40% duty, inputs moving right after the hold time")
    lines += m.instance_lines() + m.source_lines(m.input_waves(cycles, timing, trim=15))
    lines += m.preset_lines(memory, m.inverse(m.CHECKERBOARD), cycles[0])
    probes = [f"v(q{j})" for j in range(m.BITS)] + [f"v({node})" for _, node in m.LATCHES]
    lines += [m.tran_line(cycles, timing), ".control", *m.WRDATA_OPTIONS, "save " + " ".join(probes), "run",
              "wrdata late.txt " + " ".join(probes), f"echo cycles = {len(cycles)}", ".endc", ".end"]
    return lines


LINE_WORD = 0
LINE_FIRST_NS = 2.0
LINE_HIGH_NS = 4.0
LINE_PERIOD_NS = 5.5
CODES = m.CODES


def line_waves():
    """START pulses, one a code, and the trim moving half-way through each reset."""
    clock, trims = [(0.0, "0")], {i: [(0.0, "0")] for i in range(4)}
    half = m.EDGE_NS / 2
    for code in range(CODES):
        rise = LINE_FIRST_NS + code * LINE_PERIOD_NS
        fall = rise + LINE_HIGH_NS
        clock += [(rise - half, "0"), (rise + half, "{vdd}"), (fall - half, "{vdd}"), (fall + half, "0")]
    for i in range(4):
        codes = list(range(CODES))
        moves = [0.0] + [LINE_FIRST_NS + (code - 1) * LINE_PERIOD_NS + (LINE_HIGH_NS + LINE_PERIOD_NS) / 2 for code in codes[1:]]
        trims[i] = m._levels([m.bit(code, i) for code in codes], moves)
    return {"CLK": clock, **{f"TRIM{i}": trims[i] for i in range(4)}}


def line_deck():
    """The delay line with its real load, SAE timed from START at every code in one transient, and one column
    read through the decoder to give the nominal bitline slew. Cell 0 of the column holds a 1 against 15 cells
    of 0, and the 16 drivers on SAE see a 100 mV split as in a read."""
    lines = header("daecol delay line: SAE at all 16 codes into the sense-enable stage and 16 drivers")
    lines += ["vsupply vdd 0 {vdd}", *m.source_lines(line_waves()), "",
              "* start, as the control block drives it",
              "xclkn clkn CLK vdd 0 sg13g2_inv_2", "xstart start clkn vdd vdd 0 sg13g2_nand2_2",
              "xcstart start 0 cparasitic c=2f", "",
              "xline start TRIM0 TRIM1 TRIM2 TRIM3 line vdd 0 delay_line", "xcline line 0 cparasitic c=2f", "",
              "* sense-enable stage and its load, read busy held high",
              "xsae line vdd saen sae saeb vdd 0 sae_gate",
              "* SAE wire: 4.0 fF inside each of the 16 extracted slices, and 2 fF to the array's edge",
              "xcsae sae 0 cparasitic c=66f", "vsplit blb_low 0 {vdd-0.1}"]
    lines += [f"xdrv{j} vdd blb_low sae 0 0 vdd q{j} qb{j} vdd 0 driver" for j in range(m.BITS)]
    wordlines = " ".join(f"wl{w}" for w in range(m.WORDS))
    lines += ["", "* one column read from precharged bitlines, word 0 through the decoder",
              "vwlen wlen_src 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0)", "rwlen wlen_src wlen_b 50",
              "xwlen wlen wlen_b vdd 0 sg13g2_inv_4", f"xdec 0 0 0 0 wlen {wordlines} vdd 0 decoder",
              "xcwl0 wl0 0 cparasitic c=9f", f"xcol {wordlines} vdd 0 0 0 col_q col_qb vdd 0 column"]
    for word in range(m.WORDS):
        high = word == LINE_WORD
        q, qb = m.inside("xcol", f"xb{word}.q"), m.inside("xcol", f"xb{word}.qb")
        lines.append(f".ic v({q})={{{'vdd' if high else 0}}} v({qb})={{{0 if high else 'vdd'}}}")
    low = m.inside("xcol", "blb")
    lines += [f".ic v({m.inside('xcol', 'bl')})={{vdd}} v({low})={{vdd}} v(col_q)={{vdd}} v(col_qb)={{vdd}}", ""]
    stop = LINE_FIRST_NS + CODES * LINE_PERIOD_NS
    lines += [f".tran 10p {stop:.1f}n 0 20p uic", ".control", "save v(vdd) v(start) v(sae) " + f"v({low})", "run",
              "let half = v(vdd)[0] / 2", "let first = v(vdd)[0] - 0.05", "let second = v(vdd)[0] - 0.2",
              "* bitline slew between 50 and 200 mV of fall, past the wordline's own rise",
              f"meas tran bl_first when v({low})=$&first fall=1", f"meas tran bl_second when v({low})=$&second fall=1",
              "let bitline_slew_mv_per_ps = 150 / ((bl_second - bl_first) * 1e12)", "print bitline_slew_mv_per_ps"]
    # Edges count from half way to the first clock edge, since START can glitch as the supply comes up.
    settle = LINE_FIRST_NS / 2
    for code in range(CODES):
        lines += [f"meas tran start_{code} when v(start)=$&half rise={code + 1} td={settle:.1f}n",
                  f"meas tran sae_{code} when v(sae)=$&half rise={code + 1} td={settle:.1f}n",
                  f"let sae_ps_{code} = (sae_{code} - start_{code}) * 1e12", f"print sae_ps_{code}"]
    lines += ["echo cycles = 0", ".endc", ".end"]
    return lines


DECKS = {"pattern": pattern_deck, "write": write_deck, "leakage": leakage_deck, "power": power_deck, "late": late_deck, "line": line_deck}
DECKS64 = {"pattern64": pattern64_deck, "replica": replica_deck, "write64": write_deck, "leakage64": leakage_deck, "power64": power_deck}


def main(argv):
    stale = []
    for words, decks in ((16, DECKS), (64, DECKS64)):
        m.configure(words)
        m.use_column_netlist(column_netlist())
        stale += write_or_check({f"{name}.sp": build for name, build in decks.items()}, HERE, "--check" in argv)
    if stale:
        print("stale decks, run python3 benches/typeout.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
