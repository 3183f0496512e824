"""Types out the plain decks of the daecol64 block benches (decoder64, fine_line).

Run `python3 benches/typeout64.py` after a change here; `--check` reports decks that are not current.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spice"))
from generate import write_or_check  # noqa: E402
from typeout import REPLICA_CELLS  # noqa: E402
STAMP = "* Typed out by benches/typeout64.py; edit that, not this file."
ROWS = 64
BITS = 16
CODES = 16
EDGE_NS = 0.05


def pwl(points):
    """A PWL source text from (time in ns, level) pairs."""
    return "pwl(" + " ".join(f"{t:.4f}n {level}" for t, level in points) + ")"


def steps(levels, moves):
    """Points of a logic wave that takes levels[k] at moves[k], with EDGE_NS edges."""
    high = lambda bit: "{vdd}" if bit else "0"
    points = [(0.0, high(levels[0]))]
    for previous, level, move in zip(levels, levels[1:], moves[1:]):
        if level != previous:
            points += [(move - EDGE_NS / 2, high(previous)), (move + EDGE_NS / 2, high(level))]
    return points


def source(pin, points, node=None):
    node = node or pin.lower()
    return [f"v{node} {node}_src 0 {pwl(points)}", f"r{node} {node}_src {node} 50"]


DECODER_WORD = 45
DECODER_ADDRESS_NS = 0.5
DECODER_WLEN_NS = (2.5, 4.0)
# A wordline crosses 16 extracted column64 slices at 3.0 fF each and 1 fF of the macro top. RWL carries the
# same, and the access gates and Metal4 of the replica cells (16.6 fF extracted with 8 cells).
ROW_LOAD_FF = 49
REPLICA_EXTRA_FF = round(16.6 / 8 * REPLICA_CELLS, 1)


def decoder64_deck():
    """Word 0 moves to word 45 (both predecoders change lines), then WLEN opens and closes the row."""
    lines = ["* daecol64 decoder: a selected row and the replica row from WLEN, every wordline loaded as a row", STAMP,
             "", "vsupply vdd 0 {vdd}", ""]
    lines += ["* address 0, then word 45 well ahead of WLEN"]
    for bit in range(6):
        lines += source(f"A_L{bit}", steps([0, DECODER_WORD >> bit & 1], [0.0, DECODER_ADDRESS_NS]))
    rise, fall = DECODER_WLEN_NS
    lines += source("WLEN", steps([0, 1, 0], [0.0, rise, fall]))
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    address = " ".join(f"a_l{bit}" for bit in range(6))
    lines += ["", f"xdec {address} wlen {wordlines} rwl vdd 0 decoder64", ""]
    lines += [f"* a row of 16 column slices on every wordline, 3.0 fF of gate and wire a slice and 1 fF in the top"]
    lines += [f"xcwl{row} wl{row} 0 cparasitic c={ROW_LOAD_FF}f" for row in range(ROWS)]
    lines += [f"* the replica row carries a row's load and the {REPLICA_CELLS} replica cells' access gates",
              f"xcrwl rwl 0 cparasitic c={ROW_LOAD_FF + REPLICA_EXTRA_FF:g}f", ""]
    selected = f"wl{DECODER_WORD}"
    low, high = f"xdec.pl{DECODER_WORD % 8}", f"xdec.ph{DECODER_WORD // 8}"
    probes = ["v(vdd)", "v(a_l0)", "v(wlen)", f"v({selected})", "v(rwl)", "v(wl0)", f"v({low})", f"v({high})",
              "v(xdec.pl0)", "v(xdec.ph0)"]
    lines += [".tran 5p 5.5n", ".control", "save " + " ".join(probes), "run", "let half = v(vdd)[0] / 2"]
    lines += ["* predecode settled: the new lines up and the old ones down",
              "meas tran address when v(a_l0)=$&half rise=1",
              f"meas tran low_up when v({low})=$&half rise=1", f"meas tran high_up when v({high})=$&half rise=1",
              "meas tran low_down when v(xdec.pl0)=$&half fall=1", "meas tran high_down when v(xdec.ph0)=$&half fall=1",
              "let settled = max(max(low_up, high_up), max(low_down, high_down))",
              "let predecode_ps = (settled - address) * 1e12", "print predecode_ps", ""]
    lines += ["* the selected row and the replica row",
              "meas tran wlen_up when v(wlen)=$&half rise=1", "meas tran wlen_down when v(wlen)=$&half fall=1",
              f"meas tran wl_up when v({selected})=$&half rise=1", f"meas tran wl_down when v({selected})=$&half fall=1",
              "meas tran rwl_up when v(rwl)=$&half rise=1",
              "let wl_delay_ps = (wl_up - wlen_up) * 1e12", "let wl_fall_ps = (wl_down - wlen_down) * 1e12",
              "let rwl_after_wl_ps = (rwl_up - wl_up) * 1e12", "print wl_delay_ps wl_fall_ps rwl_after_wl_ps", ""]
    lines += ["* the old word's row stays shut",
              f"meas tran old_peak max v(wl0) from={rise - 0.5:.1f}n to={fall + 0.5:.1f}n",
              "let wl_unselected_mv = old_peak * 1e3", "print wl_unselected_mv", ".endc", ".end"]
    return lines


LINE_FIRST_NS = 2.0
LINE_HIGH_NS = 2.5
LINE_PERIOD_NS = 3.5


def fine_line_waves():
    """START pulses, one a code, and the trim moving half-way through each low phase. The low phase is as
    short as the precharge, so a slow reset shows as a wrong step."""
    clock = [(0.0, "0")]
    for code in range(CODES):
        rise = LINE_FIRST_NS + code * LINE_PERIOD_NS
        fall = rise + LINE_HIGH_NS
        clock += [(rise - EDGE_NS / 2, "0"), (rise + EDGE_NS / 2, "{vdd}"),
                  (fall - EDGE_NS / 2, "{vdd}"), (fall + EDGE_NS / 2, "0")]
    moves = [0.0] + [LINE_FIRST_NS + code * LINE_PERIOD_NS - (LINE_PERIOD_NS - LINE_HIGH_NS) / 2 for code in range(1, CODES)]
    trims = {f"TRIM{i}": steps([code >> i & 1 for code in range(CODES)], moves) for i in range(4)}
    return {"CLK": clock, **trims}


def fine_line_deck():
    lines = ["* daecol64 fine delay: SAE at all 16 codes into the sense-enable stage and 16 drivers", STAMP, "",
             "vsupply vdd 0 {vdd}"]
    for pin, points in fine_line_waves().items():
        lines += source(pin, points)
    lines += ["", "* START as the replica's trip inverter drives it",
              "xclkn clkn clk vdd 0 sg13g2_inv_2", "xstart start clkn vdd 0 sg13g2_inv_2",
              "xcstart start 0 cparasitic c=2f", "",
              "xline start trim0 trim1 trim2 trim3 line vdd 0 fine_delay", "xcline line 0 cparasitic c=2f", "",
              "* sense-enable stage and its load, read busy held high",
              "xsae line vdd saen sae saeb vdd 0 sae_gate",
              "* SAE wire: 4.0 fF inside each of the 16 slices, and 2 fF to the array's edge",
              "xcsae sae 0 cparasitic c=66f", "vsplit blb_low 0 {vdd-0.1}"]
    lines += [f"xdrv{j} vdd blb_low sae 0 0 vdd q{j} qb{j} vdd 0 driver" for j in range(BITS)]
    stop = LINE_FIRST_NS + CODES * LINE_PERIOD_NS
    lines += ["", f".tran 10p {stop:.1f}n 0 20p", ".control", "save v(vdd) v(start) v(line) v(sae)", "run",
              "let half = v(vdd)[0] / 2"]
    # Edges count from half way to the first clock edge, past the supply's own start.
    settle = LINE_FIRST_NS / 2
    for code in range(CODES):
        lines += [f"meas tran start_{code} when v(start)=$&half rise={code + 1} td={settle:.1f}n",
                  f"meas tran sae_{code} when v(sae)=$&half rise={code + 1} td={settle:.1f}n",
                  f"meas tran stop_{code} when v(start)=$&half fall={code + 1} td={settle:.1f}n",
                  f"meas tran reset_{code} when v(line)=$&half fall={code + 1} td={settle:.1f}n",
                  f"let sae_ps_{code} = (sae_{code} - start_{code}) * 1e12", f"print sae_ps_{code}"]
    lines += ["", "* steps, and the reset from START's fall", "let min_step_ps = sae_ps_1 - sae_ps_0",
              "let max_step_ps = min_step_ps", "let reset_ps = (reset_0 - stop_0) * 1e12"]
    for code in range(1, CODES):
        lines += [f"let step = sae_ps_{code} - sae_ps_{code - 1}", "if step < min_step_ps", "  let min_step_ps = step",
                  "end", "if step > max_step_ps", "  let max_step_ps = step", "end",
                  f"let reset = (reset_{code} - stop_{code}) * 1e12", "if reset > reset_ps", "  let reset_ps = reset", "end"]
    lines += ["", "* code 0 at the line's own output",
              f"meas tran line_0 when v(line)=$&half rise=1 td={settle:.1f}n", "let line_code0_ps = (line_0 - start_0) * 1e12",
              "let sae_code0_ps = sae_ps_0", "let code15_ps = sae_ps_15 - sae_ps_0", "let mean_step_ps = code15_ps / 15",
              "print sae_code0_ps line_code0_ps min_step_ps max_step_ps mean_step_ps code15_ps reset_ps", ".endc", ".end"]
    return lines


DECKS = {"decoder64": decoder64_deck, "fine_line": fine_line_deck}


def main(argv):
    stale = write_or_check({f"{name}.sp": build for name, build in DECKS.items()}, HERE, "--check" in argv)
    if stale:
        print("stale decks, run python3 benches/typeout64.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
