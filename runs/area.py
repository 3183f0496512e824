#!/usr/bin/env python3
"""Area estimate of the macro: 16 drawn slices plus the periphery, which is not drawn yet."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro as m  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
PERIPHERY = ["control", "decoder", "delay_line"]

# Our own periphery devices are taken at the density of the drawn driver (16.8 um by 4.18 um for 19 devices), and
# the blocks get 30% more for the wiring between them.
OWN_DEVICE_UM2 = 16.8 * 4.18 / 19
WIRING = 1.3


def kit_areas():
    text = LEF.read_text()
    return {name: float(w) * float(h) for name, w, h in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


def block_area(name, cells, kit, memo):
    """Kit cells at their LEF size, own devices at OWN_DEVICE_UM2, own subcircuits summed."""
    if name in memo:
        return memo[name]
    total = 0.0
    for words in cells[name][1]:
        if words[0][0] != "x":
            continue
        model = [w for w in words[1:] if "=" not in w][-1]
        if model in kit:
            total += kit[model]
        elif model in cells:
            total += block_area(model, cells, kit, memo)
        elif model.startswith("sg13_lv_"):
            total += OWN_DEVICE_UM2
        elif model != "cparasitic":
            raise SystemExit(f"{name}: no area for {model}")
    memo[name] = total
    return total


def main(slice_um2):
    text = "\n".join(path.read_text() for path in [*(ROOT / "spice").glob("*.spice"), *(ROOT / "build" / "xschem").glob("*.spice")])
    cells, kit, memo = m.subcircuits(text), kit_areas(), {}
    periphery = {name: block_area(name, cells, kit, memo) * WIRING for name in PERIPHERY}
    for name, area in periphery.items():
        print(f"{name}_um2 = {area:.0f}")
    print(f"array_um2 = {16 * slice_um2:.0f}")
    print(f"macro_estimate_um2 = {16 * slice_um2 + sum(periphery.values()):.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: area.py SLICE_AREA_UM2 (column.area_um2 from signoff run signoff/column.toml)")
    main(float(sys.argv[1]))
