import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro as m  # noqa: E402


@pytest.fixture(autouse=True)
def schematic_column():
    """Every test starts with the 16-word macro and the schematic column's names; tests of other netlists choose
    their own. The deck check switches to daecol64 and leaves it so, hence the configure."""
    m.configure(16)
    files = [ROOT / "spice" / "column.spice", *(ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in ("bitcell", "precharge", "driver"))]
    m.use_column_netlist("\n".join(path.read_text() for path in files))
