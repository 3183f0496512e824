#!/usr/bin/env python3
"""Area estimate of daecol or daecol64: the drawn slices plus the periphery, which is not drawn yet."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro as m  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
PERIPHERY = {16: ["control", "decoder", "delay_line"], 64: ["control64", "high_address", "decoder64", "fine_delay"]}
# daecol64's array holds the replica slice beside the 16 columns
SLICES = {16: 16, 64: 17}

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


def main(slice_um2, words=16):
    text = "\n".join(path.read_text() for path in [*(ROOT / "spice").glob("*.spice"), *(ROOT / "build" / "xschem").glob("*.spice")])
    cells, kit, memo = m.subcircuits(text), kit_areas(), {}
    periphery = {name: block_area(name, cells, kit, memo) * WIRING for name in PERIPHERY[words]}
    for name, area in periphery.items():
        print(f"{name}_um2 = {area:.0f}")
    array = SLICES[words] * slice_um2
    print(f"array_um2 = {array:.0f}")
    print(f"macro_estimate_um2 = {array + sum(periphery.values()):.0f}")
    print(f"area_per_bit_um2 = {(array + sum(periphery.values())) / (words * m.BITS):.1f}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["64"]):
        raise SystemExit("usage: area.py SLICE_AREA_UM2 [64] (column.area_um2, or column64.area_um2 and 64, "
                         "from signoff run signoff/column.toml)")
    main(float(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) == 3 else 16)
