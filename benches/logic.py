#!/usr/bin/env python3
"""Icarus runs of the calibration logic for signoff: `logic.py cal_bench` or `logic.py cal_reset`."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXPECT = CASES / "cal_expect.txt"
MODEL = ROOT / "rtl" / "daecol_model.sv"
CAL = ROOT / "rtl" / "daecol_cal.sv"
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
CASE_NAME = re.compile(r"^[a-z0-9_]+$")
NONE = 31


def read_expectations(path):
    """The model cases, {name: (code_fail, trim, error)} in file order, each with its cal_NAME.params."""
    if not path.is_file():
        sys.exit(f"logic: no {path}")
    cases = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        if len(fields) != 4:
            sys.exit(f"logic: {where}: wants case, code_fail, trim and error")
        name, *numbers = fields
        if not CASE_NAME.match(name):
            sys.exit(f"logic: {where}: '{name}' is not a case name")
        if name in cases:
            sys.exit(f"logic: {where}: case '{name}' given twice")
        if not all(re.fullmatch(r"\d+", text) for text in numbers):
            sys.exit(f"logic: {where}: code_fail, trim and error must be whole numbers")
        code_fail, trim, error = (int(text) for text in numbers)
        if not (code_fail <= 15 or code_fail == NONE) or trim > 15 or error > 1:
            sys.exit(f"logic: {where}: code_fail must be 0 to 15 or 31, trim 0 to 15, error 0 or 1")
        if not (path.parent / f"cal_{name}.params").is_file():
            sys.exit(f"logic: {where}: no cal_{name}.params beside it")
        cases[name] = (code_fail, trim, error)
    if not cases:
        sys.exit(f"logic: {path} holds no case")
    return cases


def tool(name):
    found = shutil.which(name)
    if not found:
        sys.exit(f"logic: {name} is not installed")
    return found


def compile_bench(executable, sources, parameters=()):
    # the model's include is named from the repository root, and signoff runs us in a run folder
    command = [tool("iverilog"), "-g2012", f"-I{ROOT}", *(f"-P{item}" for item in parameters), "-o", str(executable),
               *(str(source) for source in sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"logic: {' '.join(command)} failed\n{result.stdout}{result.stderr}")


def simulate(executable, figure, plusargs=()):
    """Runs one simulation; returns the one value printed as `figure = N` and the other lines."""
    command = [tool("vvp"), "-n", str(executable), *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"logic: {' '.join(command)} failed (exit {result.returncode})\n{output}")
    values, lines = [], []
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == figure:
            values.append(int(match.group(2)))
        elif line.strip() and "$finish called" not in line:
            lines.append(line)
    if len(values) != 1:
        sys.exit(f"logic: {' '.join(command)} printed {len(values)} '{figure} =' lines\n{output}")
    return values[0], lines


def cal_bench(folder, cal=CAL, expect=EXPECT):
    """Failures of the calibration testbench over every model case and the stand-in's dies."""
    cases = read_expectations(expect)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [MODEL, cal, BENCHES / "cal_standin.sv", BENCHES / "cal_bench.sv"]
    compile_bench(folder / "cal_bench_model", sources)
    compile_bench(folder / "cal_bench_standin", sources, ["cal_bench.STANDIN=1"])

    failures, lines = 0, []
    for name, (code_fail, trim, error) in cases.items():
        plusargs = [f"+params={expect.parent / f'cal_{name}.params'}", f"+case={name}",
                    f"+code_fail={code_fail}", f"+trim={trim}", f"+error={error}"]
        count, output = simulate(folder / "cal_bench_model", "failures", plusargs)
        failures += count
        lines += output
    count, output = simulate(folder / "cal_bench_standin", "failures")
    return failures + count, lines + output


def cal_reset(folder, cal=CAL):
    """Output bits of daecol_cal that are unknown in or after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    compile_bench(folder / "cal_reset", [cal, BENCHES / "cal_reset.sv"])
    count, lines = simulate(folder / "cal_reset", "unknown_outputs")
    return count, lines


def main(argv):
    if len(argv) != 2 or argv[1] not in ("cal_bench", "cal_reset"):
        sys.exit("usage: logic.py cal_bench|cal_reset")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    if argv[1] == "cal_bench":
        failures, lines = cal_bench(folder)
        if lines:
            print("\n".join(lines))
        print(f"failures = {failures}")
    else:
        unknown, lines = cal_reset(folder)
        if lines:
            print("\n".join(lines))
        print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main(sys.argv)
