#!/usr/bin/env python3
"""Calibrate at one corner of supply and temperature, then check the pattern and the split at the opposite one."""

import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/daecol.toml"
OUT = ROOT / "build" / "recal"
PROCESSES = ["ss", "ff"]
POINTS = [(1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85)]
PARALLEL = 4
SAMPLES = 2


def opposite(point):
    vdd, temp = point
    return (1.32 if vdd == 1.08 else 1.08, 85 if temp == -20 else -20)


def runs(folder, bench):
    """{run folder name: {figure: value}} from the command logs of one bench under a signoff sim output folder."""
    found = {}
    for log in sorted((folder / "spec" / bench).glob("*/command.log")):
        values = dict(re.findall(r"^(\w+) = ([-\d.e+]+)$", log.read_text(), re.MULTILINE))
        found[log.parent.name] = {name: float(value) for name, value in values.items()}
    return found


def sim(benches, process, point, folder, trim=None):
    vdd, temp = point
    command = ["signoff", "sim", CONFIG, *benches, "--corner", process, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--samples", str(SAMPLES), "-j", "1", "--out", str(folder)]
    if trim is not None:
        command += ["--at", f"trim={trim}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)


def sample_of(name):
    found = re.search(r"sample_?(\d+)", name)
    return int(found.group(1)) if found else None


def case(process, point):
    """Each sample calibrates at point; the split at the opposite point uses that sample's own code, and the
    pattern there runs without mismatch at the lowest code that a sample chose."""
    name = f"{process}_{point[0]}V_{point[1]}C"
    sim(["split"], process, point, OUT / name / "calibrate")
    calibration = runs(OUT / name / "calibrate", "split")
    rows = []
    trims = {sample_of(run): values.get("trim") for run, values in calibration.items()}
    if not trims or None in trims.values():
        return [{"process": process, "calibrated_at": f"{point[0]} V {point[1]} C", "note": "the calibration gave no trim"}]
    for trim in sorted(set(trims.values())):
        folder = OUT / name / f"check_{int(trim)}"
        benches = ["calibrated", "split"] if trim == min(trims.values()) else ["split"]
        sim(benches, process, opposite(point), folder, trim=int(trim))
        pattern = runs(folder, "calibrated")
        checked = runs(folder, "split")
        for run, values in checked.items():
            sample = sample_of(run)
            if trims.get(sample) != trim:
                continue
            before = next(v for r, v in calibration.items() if sample_of(r) == sample)
            rows.append({"process": process, "calibrated_at": f"{point[0]} V {point[1]} C",
                         "checked_at": "%s V %s C" % opposite(point), "sample": sample, "trim": int(trim),
                         "split_at_calibration_mv": before.get("split_mv"), "split_at_check_mv": values.get("split_mv"),
                         "pattern_correct_bits": next(iter(pattern.values()), {}).get("correct_bits") if pattern else "",
                         "note": ""})
    return rows


def main():
    cases = [(process, point) for process in PROCESSES for point in POINTS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows = [row for found in pool.map(lambda args: case(*args), cases) for row in found]
    OUT.mkdir(parents=True, exist_ok=True)
    fields = ["process", "calibrated_at", "checked_at", "sample", "trim", "split_at_calibration_mv",
              "split_at_check_mv", "pattern_correct_bits", "note"]
    with open(OUT / "results.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(row)
    return 1 if any(row["note"] or row.get("split_at_check_mv") is None for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
