import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_schematics_are_current(tmp_path):
    for script in ("typeout_column.py", "typeout_periph.py"):
        subprocess.run([sys.executable, str(ROOT / "xschem" / script), str(tmp_path)], check=True)
    written = sorted(tmp_path.glob("*.sch"))
    assert written
    for path in written:
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), f"xschem/{path.name} is stale"


def test_spice_levels_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "typeout.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
