#!/usr/bin/env python3
"""Calibrate at one corner of supply and temperature, then check the pattern and the split at the opposite one.

Every case runs at the process corner given, with the code that the split bench's search chose at the calibration
point (`--at trim=N` at the check). The nominal die runs at all four points of both process corners. Mismatch
samples (same seeds at both points) run for the cases in MISMATCH only, where their pattern also runs at the
calibration point, so that a sample that fails anywhere is told apart from a code that fails away from its point.

    python3 runs/recal.py [--reuse] [PROCESS:VDD:TEMP[:SAMPLES] ...]

With cases named, only those run. With --reuse, a simulation whose folder already holds its sim.log is read
rather than run again (to finish or collect a run that was cut short, on the same commit).
"""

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
MISMATCH = [("ss", (1.32, 85), 2)]  # the case that lost bits in a sample on the earlier control block
PARALLEL = 9
REUSE = False
FIELDS = ["process", "calibrated_at", "checked_at", "sample", "trim", "split_at_calibration_mv", "split_at_check_mv",
          "pattern_bits_at_check", "q_moves_at_check", "pattern_bits_at_calibration", "note"]


def opposite(point):
    vdd, temp = point
    return (1.32 if vdd == 1.08 else 1.08, 85 if temp == -20 else -20)


def label(point):
    return f"{point[0]} V {point[1]} C"


def sample_of(name):
    """Mismatch sample of a run folder's name, 0 for the nominal run (signoff runs a command bench with
    --samples N as samples 1 to N only, without the nominal run)."""
    found = re.search(r"sample_?(\d+)", name)
    return int(found.group(1)) if found else 0


def runs(folder, bench):
    """{sample: {figure: value}} from the command logs of one bench under a signoff sim output folder."""
    found = {}
    for log in sorted((folder / "spec" / bench).glob("*/command.log")):
        values = dict(re.findall(r"^(\w+) = ([-\d.e+]+)$", log.read_text(), re.MULTILINE))
        found[sample_of(log.parent.name)] = {name: float(value) for name, value in values.items()}
    return found


def sim(benches, process, point, folder, samples, trim=None):
    if REUSE and (folder / "sim.log").exists():
        return
    vdd, temp = point
    command = ["signoff", "sim", CONFIG, *benches, "--corner", process, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--samples", str(samples), "-j", str(max(samples, 1)), "--out", str(folder)]
    if trim is not None:
        command += ["--at", f"trim={trim}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)


def case(process, point, samples=0):
    name = f"{process}_{point[0]}V_{point[1]}C" + (f"_mc{samples}" if samples else "")
    head = {"process": process, "calibrated_at": label(point), "checked_at": label(opposite(point))}
    sim(["split"], process, point, OUT / name / "calibrate", samples)
    calibration = runs(OUT / name / "calibrate", "split")
    expected = set(range(1, samples + 1)) if samples else {0}
    if set(calibration) != expected or any("trim" not in values for values in calibration.values()):
        return [head | {"note": f"the calibration gave no trim in some runs (see {name}/calibrate/sim.log)"}]
    trims = {sample: int(values["trim"]) for sample, values in calibration.items()}
    rows = []
    for trim in sorted(set(trims.values())):
        check = OUT / name / f"check_{trim}"
        own = OUT / name / f"own_{trim}"
        with ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(sim, ["calibrated", "split"], process, opposite(point), check, samples, trim)]
            if samples:
                jobs.append(pool.submit(sim, ["calibrated"], process, point, own, samples, trim))
            for job in jobs:
                job.result()
        pattern, split, at_own = runs(check, "calibrated"), runs(check, "split"), runs(own, "calibrated")
        for sample in sorted(s for s, t in trims.items() if t == trim):
            checked = pattern.get(sample, {})
            row = head | {"sample": sample or "nominal", "trim": trim,
                          "split_at_calibration_mv": calibration[sample].get("split_mv"),
                          "split_at_check_mv": split.get(sample, {}).get("split_mv"),
                          "pattern_bits_at_check": checked.get("correct_bits"),
                          "q_moves_at_check": checked.get("q_write_changes"),
                          "pattern_bits_at_calibration": at_own.get(sample, {}).get("correct_bits", "not run")}
            missing = [field for field in FIELDS[5:9] if row[field] is None]
            row["note"] = f"no figure: {', '.join(missing)} (see {check.name}/sim.log)" if missing else ""
            rows.append(row)
    return rows


def parse_case(text):
    fields = text.split(":")
    if len(fields) not in (3, 4) or fields[0] not in PROCESSES:
        raise SystemExit(f"not a case: {text} (PROCESS:VDD:TEMP[:SAMPLES])")
    point = (float(fields[1]), int(fields[2]))
    if point not in POINTS:
        raise SystemExit(f"not a point of the ranges: {text}")
    return fields[0], point, int(fields[3]) if len(fields) == 4 else 0


def main(argv):
    global REUSE
    REUSE = "--reuse" in argv
    named = [parse_case(text) for text in argv if text != "--reuse"]
    cases = named or [(process, point, 0) for process in PROCESSES for point in POINTS] + MISMATCH
    with ThreadPoolExecutor(PARALLEL) as pool:
        rows = [row for found in pool.map(lambda args: case(*args), cases) for row in found]
    rows = [{field: row.get(field, "") for field in FIELDS} for row in rows]
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "results.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(row)
    return 1 if any(row["note"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
