import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "IND": (27, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for (layer, datatype), boxes in json.loads(sys.argv[1]):
    index = layout.layer(layer, datatype)
    for x1, y1, x2, y2 in boxes:
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE is not set"
    return exe


def slice_with(**extra):
    """A small passing slice: a substrate tie beside an NMOS, a well, a Metal1 strap, plus the extra boxes."""
    shapes = {"Activ": [(-60, -60, -59, -59), (-58, -60, -57, -59)], "pSD": [(-60.2, -60.2, -58.8, -58.8)],
              "NWell": [(-80, -80, -70, -70)], "Metal1": [(-60, -58, -57, -57.5)]}
    for layer, boxes in extra.items():
        shapes.setdefault(layer, []).extend(boxes)
    return shapes


def draw(tmp_path, name, shapes):
    path = tmp_path / name
    spec = json.dumps([(LAYERS[layer], boxes) for layer, boxes in shapes.items()])
    subprocess.run([python_exe(), "-c", DRAW, spec, str(path)], check=True)
    return path


def run(*paths):
    return subprocess.run([python_exe(), str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def count(done, path, rule, subject):
    found = re.findall(rf"^{re.escape(str(path))}: {re.escape(rule)} {subject}: (\d+) violations", done.stdout, re.M)
    assert len(found) == 1, done.stdout + done.stderr
    return int(found[0])


def pair(wide, space, run_length, length=None):
    """A line `wide` um wide and, `space` um above it, a 0.2 um line running `run_length` um along it."""
    length = length or run_length + 10
    return [(0, 0, length, wide), (0, wide + space, run_length, wide + space + 0.2)]


def lu_slice(distance, ties=True):
    """N+Activ on both sides of a tie, its far edges `distance` um away, and N+Activ in a well farther off."""
    activ = [(0, 0, 1, 1), (2, 0, 1 + distance, 1), (-distance, 0, -1, 1), (40, 40, 41, 41)]
    return {"Activ": activ, "pSD": [(-0.2, -0.2, 1.2, 1.2)] if ties else [(100, 100, 101, 101)],
            "NWell": [(39, 39, 42, 42)], "Metal1": [(0, 0, 1, 0.5)]}


@pytest.mark.parametrize("distance, expected", [(20.0, 0), (20.1, 2)])
def test_tie_distance(tmp_path, distance, expected):
    gds = draw(tmp_path, "lu.gds", lu_slice(distance))
    done = run(gds)
    assert count(done, gds, "LU.b", r"N\+Activ") == expected
    assert done.returncode == (1 if expected else 0), done.stdout


def test_no_tie_flags_every_nmos(tmp_path):
    gds = draw(tmp_path, "lu.gds", lu_slice(5.0, ties=False))
    assert count(run(gds), gds, "LU.b", r"N\+Activ") == 3


@pytest.mark.parametrize("wide, space, run_length, expected", [
    (0.31, 0.22, 1.1, 0), (0.31, 0.21, 1.1, 1), (0.30, 0.21, 1.1, 0), (0.31, 0.21, 1.0, 0)])
def test_metal1_wide_spacing(tmp_path, wide, space, run_length, expected):
    gds = draw(tmp_path, "m1.gds", slice_with(Metal1=pair(wide, space, run_length)))
    done = run(gds)
    assert count(done, gds, "M1.e", "Metal1") == expected
    assert count(done, gds, "M1.f", "Metal1") == 0
    assert done.returncode == (1 if expected else 0), done.stdout


def test_metal1_both_sides(tmp_path):
    below = [(0, -0.41, 1.1, -0.21)]
    gds = draw(tmp_path, "m1.gds", slice_with(Metal1=pair(0.31, 0.21, 1.1) + below))
    assert count(run(gds), gds, "M1.e", "Metal1") == 2


@pytest.mark.parametrize("wide, space, run_length, expected", [
    (10.1, 0.6, 10.1, 0), (10.1, 0.59, 10.1, 1), (10.0, 0.59, 10.1, 0), (10.1, 0.59, 10.0, 0)])
def test_metal1_ten_micron_spacing(tmp_path, wide, space, run_length, expected):
    gds = draw(tmp_path, "m1.gds", slice_with(Metal1=pair(wide, space, run_length)))
    done = run(gds)
    assert count(done, gds, "M1.f", "Metal1") == expected
    assert count(done, gds, "M1.e", "Metal1") == 0


@pytest.mark.parametrize("wide, space, run_length, expected", [
    (0.4, 0.24, 1.1, 0), (0.4, 0.23, 1.1, 1), (0.39, 0.23, 1.1, 0), (0.4, 0.23, 1.0, 0)])
def test_upper_metal_wide_spacing(tmp_path, wide, space, run_length, expected):
    gds = draw(tmp_path, "m3.gds", slice_with(Metal3=pair(wide, space, run_length)))
    done = run(gds)
    assert count(done, gds, "Mn.e", "Metal3") == expected
    assert f"{gds}: Mn.e Metal2: no shapes" in done.stdout
    assert done.returncode == (1 if expected else 0), done.stdout


@pytest.mark.parametrize("wide, space, run_length, expected", [
    (10.1, 0.6, 10.1, 0), (10.1, 0.59, 10.1, 1), (10.0, 0.59, 10.1, 0), (10.1, 0.59, 10.0, 0)])
def test_upper_metal_ten_micron_spacing(tmp_path, wide, space, run_length, expected):
    gds = draw(tmp_path, "m5.gds", slice_with(Metal5=pair(wide, space, run_length)))
    done = run(gds)
    assert count(done, gds, "Mn.f", "Metal5") == expected
    assert count(done, gds, "Mn.e", "Metal5") == 0


@pytest.mark.parametrize("wide, space, run_length, inductor, expected", [
    (5.1, 5.0, 50.1, False, 0), (5.1, 4.99, 50.1, False, 1), (5.0, 4.99, 50.1, False, 0),
    (5.1, 4.99, 50.0, False, 0), (5.1, 4.99, 50.1, True, 0)])
def test_top_metal2_spacing(tmp_path, wide, space, run_length, inductor, expected):
    shapes = slice_with(TopMetal2=pair(wide, space, run_length))
    if inductor:
        shapes["IND"] = [(-1, -1, 70, 12)]
    gds = draw(tmp_path, "tm2.gds", shapes)
    assert count(run(gds), gds, "TM2.bR", "TopMetal2") == expected


def test_any_failing_file_fails_the_run(tmp_path):
    good = draw(tmp_path, "good.gds", slice_with())
    bad = draw(tmp_path, "bad.gds", slice_with(Metal1=pair(0.31, 0.21, 1.1)))
    assert run(good).returncode == 0
    assert run(good, bad).returncode == 1
    assert run(bad, good).returncode == 1


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "unreadable" in done.stdout


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    done = run(garbled)
    assert done.returncode == 2
    assert "unreadable" in done.stdout


@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell", "Metal1"])
def test_missing_layer_fails(tmp_path, layer):
    shapes = slice_with()
    del shapes[layer]
    gds = draw(tmp_path, "partial.gds", shapes)
    done = run(gds)
    assert done.returncode == 2
    assert f"missing layer {layer}" in done.stdout
