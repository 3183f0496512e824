"""Types out the regular SPICE levels: the column, the macro top and the 64-row decoder.

Run `python3 spice/typeout.py` after a change here; column.spice, column64.spice, replica.spice, daecol.spice,
daecol64.spice and decoder64.spice are its output. control.spice, control64.spice, high_address.spice, decoder.spice, delay_line.spice
and fine_delay.spice are hand-written.
"""

import sys
from pathlib import Path

from generate import write_or_check

HERE = Path(__file__).resolve().parent
STAMP = "* Typed out by spice/typeout.py; edit that, not this file."
WORDS = BITS = 16
ROWS64 = 64

# Replica cells on RWL. layout/column.tcl reads this line, so the drawn replica has the same count.
REPLICA_CELLS = 12


def names(stem, count=16):
    return " ".join(f"{stem}{i}" for i in range(count))


def column(name="column", rows=WORDS):
    lines = [STAMP, f".subckt {name} {names('WL', rows)} PCH_B SAE WR DIN SA_Q SA_QB VDD VSS", ""]
    lines += ["* precharge at the top", "xpre bl blb PCH_B VDD precharge", "", "* bit cells"]
    lines += [f"xb{i} bl blb WL{i} VDD VSS bitcell" for i in range(rows)]
    lines += ["", "* driver at the bottom", "xdrv bl blb SAE WR DIN PCH_B SA_Q SA_QB VDD VSS driver", "", f".ends {name}"]
    return lines


def column64():
    return column("column64", ROWS64)


def replica():
    first = ROWS64 - REPLICA_CELLS
    lines = [STAMP, ".subckt replica RWL PCH_B RTRIP VDD VSS", ""]
    lines += ["* precharge at the top, as in the column", "xpre rbl rblb PCH_B VDD precharge", ""]
    lines += ["* Cells from the bottom up. The replica cells take the far end from the trip inverter, so the",
              "* line falls as a bitline read from its far end does; the idle cells below load it."]
    lines += [f"xr{i} rbl rblb {'RWL' if i >= first else 'VSS'} VDD VSS replica_cell" for i in range(ROWS64)]
    lines += ["", "* trip inverter at the bottom", "xtrip rbl RTRIP VDD VSS trip_inverter", "", ".ends replica"]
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


# Replica row load: one wordline's wire and access gates in 16 extracted column64 slices (3.0 fF a slice at
# every corner), so that RWL, which also carries the replica's own gates, rises no earlier than a wordline.
ROW_LOAD_FF = 48


def daecol64():
    wordlines = names("wl", 64)
    lines = [STAMP, "", ".subckt daecol64 CLK CEN WE A0 A1 A2 A3 A4 A5 " + names("D"),
             f"+ TRIM0 TRIM1 TRIM2 TRIM3 {names('Q')} VDD VSS", ""]
    lines += ["xctl CLK CEN WE A0 A1 A2 A3 " + names("D"), "+ line " + names("sa_q"), "+ " + names("sa_qb"),
              "+ rtrip rbusy a_l0 a_l1 a_l2 a_l3 wlen pch_b wr sae", "+ " + names("din"), f"+ {names('Q')} VDD VSS control64",
              "xhigh CLK rbusy wlen A4 A5 a_l4 a_l5 VDD VSS high_address", ""]
    lines += ["xline rtrip TRIM0 TRIM1 TRIM2 TRIM3 line VDD VSS fine_delay", ""]
    lines += [f"xdec a_l0 a_l1 a_l2 a_l3 a_l4 a_l5 wlen {wordlines} rwl VDD VSS decoder64", ""]
    lines += [f"xcol{j} {wordlines} pch_b sae wr din{j} sa_q{j} sa_qb{j} VDD VSS column64" for j in range(BITS)]
    lines += ["", "* replica slice beside column 15", "xrep rwl pch_b rtrip VDD VSS replica", ""]
    lines += ["* Wire loads outside the array, as in the 16-row macro. RWL crosses the 16 slices to reach the replica",
              "* and carries a row's wire and gate load there, so it rises no earlier than the far end of a wordline."]
    lines += [f"xcwl{i} wl{i} VSS cparasitic c=1f" for i in range(64)]
    lines += [f"xcrwl rwl VSS cparasitic c={ROW_LOAD_FF + 1}f"]
    lines += [f"xc{net} {net} VSS cparasitic c=2f" for net in ("pch_b", "sae", "wr")]
    lines += [f"xcdin{j} din{j} VSS cparasitic c=1f" for j in range(BITS)]
    lines += ["xcline line VSS cparasitic c=2f", "xcrtrip rtrip VSS cparasitic c=2f", ".ends daecol64"]
    return lines



# 64 cells of 2.065 um and a 1.1 um tie row every 8 cells, at 0.2 fF/um, and a group of eight rows of that
ROW_WIRE_FF = round((ROWS64 * 2.065 + ROWS64 // 8 * 1.1) * 0.2)
GROUP_WIRE_FF = round((8 * 2.065 + 1.1) * 0.2, 1)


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
    lines += ["", "* WLEN buffered for each eight rows. The control block's one rail driver took 0.5 ns at ss to bring",
              "* WLEN up on 65 row NANDs and the wire. One buffer a group brought the NANDs' WLEN up 0.17 ns sooner in a",
              "* deck of the decoder alone, and the far wordline about 20 ps sooner in the macro at ss."]
    lines += [f"Xwlen{group} WLEN VDD VSS wlen_g{group} wlen_buffer" for group in range(ROWS64 // 8)]
    lines += [f"Xcwlen{group} wlen_g{group} VSS cparasitic c={GROUP_WIRE_FF}f" for group in range(ROWS64 // 8)]
    lines += ["", "* rows, the group's WLEN gating the row NAND as in the 16-row decoder"]
    lines += [f"Xrow{row} wlen_g{row // 8} ph{row // 8} pl{row % 8} wl_b{row} VDD VSS dec_nand3" for row in range(ROWS64)]
    lines += [f"Xwl{row} wl_b{row} VDD VSS WL{row} wl_driver64" for row in range(ROWS64)]
    lines += ["", "* Replica row. Its predecode inputs are tied on, so RWL follows WLEN through the same gates as a",
              "* selected row. It rides on the last group's buffer, and its heavier load keeps it behind the wordline.",
              f"Xrow_replica wlen_g{ROWS64 // 8 - 1} VDD VDD rwl_b VDD VSS dec_nand3", "Xwl_replica rwl_b VDD VSS RWL wl_driver64",
              ".ends decoder64"]
    return lines


FILES = {"column.spice": column, "column64.spice": column64, "replica.spice": replica, "daecol.spice": daecol,
         "daecol64.spice": daecol64, "decoder64.spice": decoder64}


def main(argv):
    stale = write_or_check(FILES, HERE, "--check" in argv)
    if stale:
        print("stale netlists, run python3 spice/typeout.py: " + " ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
