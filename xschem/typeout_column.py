#!/usr/bin/env python3
"""Types out the column leaf schematics (bitcell, precharge, driver), net labels on every device terminal.

Run `python3 xschem/typeout_column.py` after changing a size here; the .sch files are its output.
An optional argument names another output folder."""
from pathlib import Path

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
STAMP = "T {Typed out by xschem/typeout_column.py} -400 -480 0 0 0.3 0.3 {}"


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def label(self, x, y, net, right):
        self.count += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, index):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def device(self, name, kind, x, y, d, g, s, b, w, l, note):
        sym = "sg13g2_pr/sg13_lv_nmos.sym" if kind == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        if note:
            text = note.replace("|", "\n")
            self.lines.append(f"T {{{text}}} {x + 70} {y - 20} 0 0 0.2 0.2 {{}}")

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEAD + STAMP + "\n" + "\n".join(self.lines) + "\n")


def pins(sheet, names):
    for i, (kind, net) in enumerate(names):
        sheet.pin(kind, -400, -400 + 30 * i, net, i + 1)


def bitcell(path):
    s = Sheet()
    pins(s, [("io", "BL"), ("io", "BLB"), ("in", "WL"), ("io", "VDD"), ("io", "VSS")])
    s.device("M1", "p", 0, -100, "q", "qb", "VDD", "VDD", "0.15u", "0.18u",
             "pull-up weaker than the access device, so the cell can be written.|L 0.18 cuts its leakage by three")
    s.device("M2", "n", 0, 20, "q", "qb", "VSS", "VSS", "0.6u", "0.13u",
             "pull-down 1.5 x access for read stability.|Minimum L leaks least here (reverse short-channel effect)")
    s.device("M3", "p", 500, -100, "qb", "q", "VDD", "VDD", "0.15u", "0.18u", "")
    s.device("M4", "n", 500, 20, "qb", "q", "VSS", "VSS", "0.6u", "0.13u", "")
    s.device("M5", "n", 0, 200, "BL", "WL", "q", "VSS", "0.4u", "0.13u",
             "access: 54 uA read current at ss 1.08 V -20 C")
    s.device("M6", "n", 500, 200, "BLB", "WL", "qb", "VSS", "0.4u", "0.13u", "")
    s.write(path)


def precharge(path):
    s = Sheet()
    pins(s, [("io", "BL"), ("io", "BLB"), ("in", "PCH_B"), ("io", "VDD")])
    s.device("M1", "p", 0, 0, "BL", "PCH_B", "VDD", "VDD", "1u", "0.13u",
             "restores a fully written bitline to VDD - 20 mV in 0.4 ns at ss")
    s.device("M2", "p", 500, 0, "BLB", "PCH_B", "VDD", "VDD", "1u", "0.13u", "")
    s.device("M3", "p", 250, 150, "BL", "PCH_B", "BLB", "VDD", "0.5u", "0.13u",
             "equalizer, settles the last few mV between the lines")
    s.write(path)


def driver(path):
    s = Sheet()
    pins(s, [("io", "BL"), ("io", "BLB"), ("in", "SAE"), ("in", "WR"), ("in", "DIN"), ("in", "PCH_B"),
             ("out", "Q"), ("out", "QB"), ("io", "VDD"), ("io", "VSS")])
    s.text(-400, -500, "Latch nodes Q and QB ride the bitlines until SAE. Every device on Q has its twin on QB.")
    # latch
    s.device("M1", "p", 0, -100, "Q", "QB", "VDD", "VDD", "2u", "0.13u",
             "latch pull-up, lifts the high side back out of the common-mode dip|and holds the far bitline at VDD in a write")
    s.device("M2", "p", 500, -100, "QB", "Q", "VDD", "VDD", "2u", "0.13u", "")
    s.device("M3", "n", 0, 20, "Q", "QB", "foot", "VSS", "4u", "0.25u",
             "latch pair, 1 um2 each, so 5.5 mV sigma across the pair.|Wide and short for gm at that area")
    s.device("M4", "n", 500, 20, "QB", "Q", "foot", "VSS", "4u", "0.25u", "")
    # footers
    s.device("M5", "n", 0, 180, "foot", "SAE", "VSS", "VSS", "2u", "0.13u", "read footer, sets how fast the common mode falls")
    s.device("M6", "n", 500, 180, "foot", "WR", "VSS", "VSS", "1u", "0.13u", "write footer")
    # access transmission gates
    s.device("M7", "p", 1000, -100, "BL", "SAE", "Q", "VDD", "2u", "0.13u",
             "access, on until SAE. At 0.5 um, Q lagged a fast bitline by 100 mV at ss")
    s.device("M8", "n", 1000, 20, "BL", "WR", "Q", "VSS", "0.5u", "0.13u",
             "passes a full low in a write")
    s.device("M9", "p", 1500, -100, "BLB", "SAE", "QB", "VDD", "2u", "0.13u", "")
    s.device("M10", "n", 1500, 20, "BLB", "WR", "QB", "VSS", "0.5u", "0.13u", "")
    # latch precharge
    s.device("M11", "p", 1000, 200, "Q", "PCH_B", "VDD", "VDD", "0.3u", "0.13u",
             "latch precharge, small to keep Q light")
    s.device("M12", "p", 1500, 200, "QB", "PCH_B", "VDD", "VDD", "0.3u", "0.13u", "")
    s.device("M13", "p", 1250, 330, "Q", "PCH_B", "QB", "VDD", "0.3u", "0.13u", "")
    # write tipping pairs
    s.device("M14", "n", 0, 350, "Q", "WR", "write_q", "VSS", "0.5u", "0.13u",
             "write pair, tips the latch toward DIN")
    s.device("M15", "n", 0, 450, "write_q", "din_b", "foot", "VSS", "0.5u", "0.13u", "")
    s.device("M16", "n", 500, 350, "QB", "WR", "write_qb", "VSS", "0.5u", "0.13u", "")
    s.device("M17", "n", 500, 450, "write_qb", "DIN", "foot", "VSS", "0.5u", "0.13u", "")
    # data inverter
    s.device("M18", "p", 1000, 480, "din_b", "DIN", "VDD", "VDD", "0.3u", "0.13u", "")
    s.device("M19", "n", 1000, 580, "din_b", "DIN", "VSS", "VSS", "0.15u", "0.13u", "")
    s.write(path)


if __name__ == "__main__":
    import sys
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    bitcell(f"{out}/bitcell.sch")
    precharge(f"{out}/precharge.sch")
    driver(f"{out}/driver.sch")
