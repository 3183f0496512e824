"""Core-minutes of a signoff run, from each run folder's first and last file, summed by bench and corner.

    python3 runs/cpu_time.py build/signoff/daecol

Every ngspice and Icarus run uses one core, so a run folder's span is that run's share of the budget.
"""

import sys
from collections import defaultdict
from pathlib import Path

# A folder that holds one of these is one run of a bench.
RUN_MARKERS = ("run.log.cmd", "command.log.cmd")


def span(files):
    times = [path.stat().st_mtime for path in files if path.is_file()]
    if len(times) < 2:
        return None
    return max(times) - min(times)


def spec_runs(top):
    """(bench, corner label, seconds) of every spec/BENCH/LABEL run folder under a signoff output folder."""
    runs = []
    for bench in sorted(path for path in (top / "spec").iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if not any((folder / marker).exists() for marker in RUN_MARKERS):
                raise SystemExit(f"cpu_time: {folder} is no run folder")
            seconds = span(folder.iterdir())
            if seconds is None:
                raise SystemExit(f"cpu_time: {folder} holds no finished run")
            runs.append((bench.name, folder.name, seconds))
    return runs


def fault_seconds(folder):
    """A planted fault's build, then its rows' reruns (signoff run --out folder/run, whose runs go in parallel),
    or the one check it reran when it simulated nothing."""
    logs = [(folder / f"{step}.log.cmd", folder / f"{step}.log") for step in ("build", "run")]
    spans = {cmd.stem.split(".")[0]: span([cmd, log]) for cmd, log in logs if cmd.exists()}
    if spans.get("run") is None:
        raise SystemExit(f"cpu_time: {folder} holds no finished fault run")
    nested = spec_runs(folder / "run") if (folder / "run" / "spec").is_dir() else []
    if nested:
        spans["run"] = sum(seconds for _, _, seconds in nested)
    return sum(seconds or 0.0 for seconds in spans.values())


def run_folders(top):
    """(bench, corner label, seconds) of every run of a signoff output folder; each planted fault counts as one
    run of "fault NAME"."""
    top = Path(top)
    if not (top / "spec").is_dir():
        raise SystemExit(f"cpu_time: {top} holds no spec folder of a signoff run")
    runs = spec_runs(top)
    if (top / "faults").is_dir():
        for folder in sorted(path for path in (top / "faults").iterdir() if path.is_dir()):
            runs.append((f"fault {folder.name}", "", fault_seconds(folder)))
    if not runs:
        raise SystemExit(f"cpu_time: {top} holds no run")
    return runs


def by_bench(runs):
    """{bench: (runs, core-minutes, longest run in minutes)}, largest first."""
    table = defaultdict(lambda: [0, 0.0, 0.0])
    for bench, _, seconds in runs:
        row = table[bench]
        row[0] += 1
        row[1] += seconds / 60
        row[2] = max(row[2], seconds / 60)
    return dict(sorted(((name, tuple(row)) for name, row in table.items()), key=lambda item: -item[1][1]))


def by_corner(runs):
    """{(bench, corner): core-minutes}, where a corner label drops its sample number."""
    table = defaultdict(float)
    for bench, label, seconds in runs:
        corner = label.split("_sample_")[0]
        table[bench, corner] += seconds / 60
    return dict(table)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: cpu_time.py build/signoff/NAME")
    runs = run_folders(argv[0])
    total = sum(seconds for _, _, seconds in runs) / 60
    print("| Bench | Runs | Core-minutes | Longest run (minutes) |")
    print("|---|---|---|---|")
    for bench, (count, minutes, longest) in by_bench(runs).items():
        print(f"| {bench} | {count} | {minutes:.1f} | {longest:.1f} |")
    print(f"| all | {len(runs)} | {total:.1f} | |")
    print()
    print("| Bench | Corner | Core-minutes |")
    print("|---|---|---|")
    for (bench, corner), minutes in sorted(by_corner(runs).items()):
        print(f"| {bench} | {corner} | {minutes:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
