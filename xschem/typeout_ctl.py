#!/usr/bin/env python3
"""Types out the low-leakage control cells (ctl_*.sch) from the size table below.

Run `python3 xschem/typeout_ctl.py` after changing a size; the ctl_*.sch files are its output."""
import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
STAMP = "T {Typed out by xschem/typeout_ctl.py} -400 -80 0 0 0.3 0.3 {}"
PIN_SYM = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
SUPPLY = [("VDD", "io"), ("VSS", "io")]

# An off PMOS at L 0.18u leaks about a third of one at 0.13u, while NMOS leakage grows with L, so every
# NMOS stays at 0.13u and a wide NMOS that is off in standby is stacked instead.
L = "0.13u"
PMOS_L = "0.18u"


def pmos(name, d, g, s, w, why, l=PMOS_L, ng=1):
    return (name, "p", d, g, s, "VDD", w, l, ng, why)


def nmos(name, d, g, s, w, why, l=L, ng=1):
    return (name, "n", d, g, s, "VSS", w, l, ng, why)


CELLS = {
    "ctl_latch": ([("Q", "out"), ("D", "in"), ("GATE", "in")] + SUPPLY, [
        pmos("M1", "db", "D", "VDD", "0.6u", "db rise starts the write of a 0", l="0.15u"),
        nmos("M2", "db", "D", "VSS", "0.3u", "0.3u leaks no more than 0.15u"),
        nmos("M3", "x", "GATE", "w1", "0.6u", "GATE next to the cell node, so a late D only moves w1"),
        nmos("M4", "w1", "D", "VSS", "0.6u", "pulls x low for D = 1 against M7, also at sf cold"),
        nmos("M5", "xb", "GATE", "w2", "0.6u", "same as M3"),
        nmos("M6", "w2", "db", "VSS", "0.6u", "pulls xb low for D = 0 against M9"),
        pmos("M7", "x", "xb", "VDD", "0.3u", "x rise sets the Q fall, so stronger than M9", l="0.15u"),
        nmos("M8", "x", "xb", "VSS", "0.3u", "keeper pull-down"),
        pmos("M9", "xb", "x", "VDD", "0.15u", "weak, xb rise is off the Q path"),
        nmos("M10", "xb", "x", "VSS", "0.3u", "same as M8"),
        pmos("M11", "Q", "x", "VDD", "0.5u", "Q drives about 5 fF, off in standby (D low)", l="0.15u"),
        nmos("M12", "Q", "x", "VSS", "0.3u", "Q fall"),
    ]),
    "ctl_hold": ([("X", "out"), ("A", "in")] + SUPPLY, [
        pmos("M1", "h", "A", "VDD", "0.15u", "long and narrow, sets the delay", l="0.3u"),
        nmos("M2", "h", "A", "n1", "0.15u", "stacked pull-down, slow on purpose and leaks little"),
        nmos("M3", "n1", "A", "VSS", "0.15u", "same as M2"),
        pmos("M4", "X", "h", "VDD", "0.15u", "same as M1", l="0.3u"),
        nmos("M5", "X", "h", "n2", "0.15u", "same as M2"),
        nmos("M6", "n2", "h", "VSS", "0.15u", "same as M2"),
    ]),
    "ctl_outlatch": ([("SA_Q", "in"), ("SA_QB", "in"), ("SAEB", "in"), ("Q", "out")] + SUPPLY, [
        pmos("M1", "p1", "SA_QB", "VDD", "0.6u", "series PMOS keeps the set threshold low while both sense nodes dip", l="0.15u"),
        pmos("M2", "s", "SAEB", "p1", "0.6u", "same as M1", l="0.15u"),
        nmos("M3", "s", "SA_QB", "VSS", "0.3u", "holds s low during the dip, same load as M7 on SA_Q"),
        nmos("M4", "s", "SAEB", "VSS", "0.3u", "holds s low outside the sense window"),
        pmos("M5", "p2", "SA_Q", "VDD", "0.6u", "reset side, mirror of M1", l="0.15u"),
        pmos("M6", "r", "SAEB", "p2", "0.6u", "same as M2", l="0.15u"),
        nmos("M7", "r", "SA_Q", "VSS", "0.3u", "mirror of M3"),
        nmos("M8", "r", "SAEB", "VSS", "0.3u", "mirror of M4"),
        nmos("M9", "qb", "s", "VSS", "0.5u", "set, overpowers the keeper M11"),
        nmos("M10", "qi", "r", "VSS", "0.5u", "reset, overpowers the keeper M13"),
        pmos("M11", "qb", "qi", "VDD", "0.15u", "weak keeper", l="0.3u"),
        nmos("M12", "qb", "qi", "VSS", "0.3u", "keeper pull-down"),
        pmos("M13", "qi", "qb", "VDD", "0.15u", "same as M11", l="0.3u"),
        nmos("M14", "qi", "qb", "VSS", "0.3u", "same as M12"),
        pmos("M15", "Q", "qb", "VDD", "0.8u", "Q drives one gate and 5 fF", l="0.15u"),
        nmos("M16", "Q", "qb", "VSS", "0.4u", "Q fall"),
    ]),
}


def schematic(ports, devices):
    lines = [HEADER, STAMP]
    count = 0

    def label(x, y, net, flip=False):
        nonlocal count
        count += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{count} sig_type=std_logic lab={net}}}")

    for index, (net, kind) in enumerate(ports):
        lines.append(f"C {{{PIN_SYM[kind]}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    for index, (name, kind, d, g, s, b, w, l, ng, why) in enumerate(devices):
        x, y = (index % 4) * 340, (index // 4) * 200
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                     f"model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        label(x + 20, y - 30, top)
        label(x + 20, y + 30, bottom)
        label(x - 20, y, g, flip=True)
        label(x + 20, y, b)
        lines.append(f"T {{{why}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(folder):
    for cell, (ports, devices) in CELLS.items():
        with open(os.path.join(folder, cell + ".sch"), "w") as sheet:
            sheet.write(schematic(ports, devices))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
