"""Types out the regular SPICE levels: the column, the macro top and the 64-row decoder.

Run `python3 spice/typeout.py` after a change here; column.spice, daecol.spice and decoder64.spice are its output.
control.spice, decoder.spice, delay_line.spice and fine_delay.spice are hand-written.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "* Typed out by spice/typeout.py; edit that, not this file."
WORDS = BITS = 16


def names(stem, count=16):
    return " ".join(f"{stem}{i}" for i in range(count))


def column():
    lines = [STAMP, f".subckt column {names('WL')} PCH_B SAE WR DIN SA_Q SA_QB VDD VSS", ""]
    lines += ["* precharge at the top", "xpre bl blb PCH_B VDD precharge", "", "* bit cells"]
    lines += [f"xb{i} bl blb WL{i} VDD VSS bitcell" for i in range(WORDS)]
    lines += ["", "* driver at the bottom", "xdrv bl blb SAE WR DIN PCH_B SA_Q SA_QB VDD VSS driver", "", ".ends column"]
    return lines


def daecol():
    wordlines = names("wl")
    lines = [STAMP, "", ".subckt daecol CLK CEN WE A0 A1 A2 A3 " + names("D"), f"+ TRIM0 TRIM1 TRIM2 TRIM3 {names('Q')} VDD VSS", ""]
    lines += ["xctl CLK CEN WE A0 A1 A2 A3 " + names("D"), "+ line " + names("sa_q"), "+ " + names("sa_qb"),
              "+ start rbusy a_l0 a_l1 a_l2 a_l3 wlen pch_b wr sae", "+ " + names("din"), f"+ {names('Q')} VDD VSS control", ""]
    lines += ["xline start TRIM0 TRIM1 TRIM2 TRIM3 line VDD VSS delay_line", ""]
    lines += [f"xdec a_l0 a_l1 a_l2 a_l3 wlen {wordlines} VDD VSS decoder", ""]
    lines += [f"xcol{j} {wordlines} pch_b sae wr din{j} sa_q{j} sa_qb{j} VDD VSS column" for j in range(BITS)]
    lines += ["", "* Wire loads outside the array. The drawn slices carry the wordlines and the column-wide controls",
              "* across the array, so only the runs from the decoder and the control block to its edge stay here:",
              "* about 5 um of Metal3 for a wordline, 10 um for PCH_B, SAE and WR, at 0.2 fF/um."]
    lines += [f"xcwl{i} wl{i} VSS cparasitic c=1f" for i in range(WORDS)]
    lines += [f"xc{net} {net} VSS cparasitic c=2f" for net in ("pch_b", "sae", "wr")]
    lines += [f"xcdin{j} din{j} VSS cparasitic c=1f" for j in range(BITS)]
    lines += ["xcline line VSS cparasitic c=2f", "xcstart start VSS cparasitic c=2f", ".ends daecol"]
    return lines


ROWS64 = 64

# 64 cells of 2.065 um and a 1.1 um tie row every 8 cells, at 0.2 fF/um
ROW_WIRE_FF = round((ROWS64 * 2.065 + ROWS64 // 8 * 1.1) * 0.2)


def predecoder(side, bits):
    """One static 3-to-8 predecoder on three address bits, lines pl0..pl7 or ph0..ph7."""
    lines = []
    for line in range(8):
        inputs = [f"A_L{bit}" if line >> k & 1 else f"a_b{bit}" for k, bit in reversed(list(enumerate(bits)))]
        lines.append(f"X{side}n{line} {' '.join(inputs)} VDD VSS {side}_b{line} pre_nand3")
    lines += [f"X{side}{line} {side}_b{line} VDD VSS {side}{line} pre_driver" for line in range(8)]
    return lines


def decoder64():
    lines = [STAMP, f".subckt decoder64 {names('A_L', 6)} WLEN {names('WL', ROWS64)} RWL VDD VSS", ""]
    lines += ["* address complements"] + [f"Xaddr{bit} A_L{bit} VDD VSS a_b{bit} pre_inv" for bit in range(6)]
    lines += ["", "* low predecode, settled before the clock edge"] + predecoder("pl", (0, 1, 2))
    lines += ["", "* high predecode, static like the low one"] + predecoder("ph", (3, 4, 5))
    lines += ["", f"* predecode and WLEN wires along the 64 rows, {ROW_WIRE_FF} fF each"]
    lines += [f"Xc{side}{line} {side}{line} VSS cparasitic c={ROW_WIRE_FF}f" for side in ("pl", "ph") for line in range(8)]
    lines += [f"Xcwlen WLEN VSS cparasitic c={ROW_WIRE_FF}f"]
    lines += ["", "* rows, WLEN gating the row NAND as in the 16-row decoder"]
    lines += [f"Xrow{row} WLEN ph{row // 8} pl{row % 8} wl_b{row} VDD VSS dec_nand3" for row in range(ROWS64)]
    lines += [f"Xwl{row} wl_b{row} VDD VSS WL{row} wl_driver" for row in range(ROWS64)]
    lines += ["", "* Replica row. Its predecode inputs are tied on, so RWL follows WLEN through the same two gates",
              "* as a selected row, and its heavier load keeps it behind the selected wordline.",
              "Xrow_replica WLEN VDD VDD rwl_b VDD VSS dec_nand3", "Xwl_replica rwl_b VDD VSS RWL wl_driver", ".ends decoder64"]
    return lines


FILES = {"column.spice": column, "daecol.spice": daecol, "decoder64.spice": decoder64}


def main(argv):
    stale = []
    for name, build in FILES.items():
        text = "\n".join(build()) + "\n"
        path = HERE / name
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print("stale netlists, run python3 spice/typeout.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
