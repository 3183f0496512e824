import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_spice_levels_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "typeout.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout


def test_daecol64_decks_are_current():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "typeout64.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
