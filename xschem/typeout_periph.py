"""Types out the decoder and delay-line leaf schematics from the size table in periph_sizes.py.

Run `python3 xschem/typeout_periph.py` after changing a size; the dec_*.sch and line_*.sch files are its output.
An optional argument names another output folder."""
import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYM = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}


def schematic(ports, devices):
    lines = [HEADER.rstrip('\n'), 'T {Typed out by xschem/typeout_periph.py from periph_sizes.py} -400 -80 0 0 0.3 0.3 {}']
    label = 0

    def lab(x, y, net, flip=False):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{label} sig_type=std_logic lab={net}}}")

    for k, (net, kind) in enumerate(ports):
        x, y = -400, k * 40
        lines.append(f"C {{{PIN_SYM[kind]}}} {x} {y} 0 0 {{name=p{k + 1} lab={net}}}")
    for k, (name, kind, d, g, s, b, w, l, why) in enumerate(devices):
        x, y = (k % 4) * 300, (k // 4) * 200
        sym = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 "
                     f"model={sym} spiceprefix=X}}")
        top, bottom = (d, s) if kind == 'n' else (s, d)
        lab(x + 20, y - 30, top)
        lab(x + 20, y + 30, bottom)
        lab(x - 20, y, g, flip=True)
        lab(x + 20, y, b)
        lines.append(f"T {{{why}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(folder, cells):
    for cell, (ports, devices) in cells.items():
        with open(os.path.join(folder, cell + '.sch'), 'w') as f:
            f.write(schematic(ports, devices))


if __name__ == '__main__':
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from periph_sizes import CELLS
    write(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)), CELLS)
