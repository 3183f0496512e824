"""Core-minutes of a signoff run from its run folders' file times."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))

import cpu_time  # noqa: E402

START = 1_700_000_000


def run(folder, seconds, marker="run.log.cmd", last="run.log"):
    folder.mkdir(parents=True)
    for name, offset in ((marker, 0), (last, seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (START + offset, START + offset))


def signoff_folder(top, split_first=600, split_second=300):
    run(top / "spec" / "split" / "ss_sample_1", split_first, "command.log.cmd", "command.log")
    run(top / "spec" / "split" / "ss_sample_2", split_second, "command.log.cmd", "command.log")
    run(top / "spec" / "split" / "ss_temp_85_sample_1", 120, "command.log.cmd", "command.log")
    run(top / "spec" / "pattern" / "tt", 1200)
    fault = top / "faults" / "trim_bits"
    run(fault, 30, "build.log.cmd", "build.log")
    for name, offset in (("run.log.cmd", 40), ("run.log", 400)):
        (fault / name).write_text("x")
        os.utime(fault / name, (START + offset, START + offset))
    run(fault / "run" / "spec" / "line" / "ss", 90)
    run(fault / "run" / "spec" / "line" / "tt", 60)
    return top


def test_sums_by_bench_and_corner(tmp_path):
    runs = cpu_time.run_folders(signoff_folder(tmp_path))
    table = cpu_time.by_bench(runs)
    assert table["split"] == pytest.approx((3, 17.0, 10.0))
    assert table["pattern"] == pytest.approx((1, 20.0, 20.0))
    # the fault's build (30 s) and its two parallel reruns (90 and 60 s), not the wall time of its rerun
    assert table["fault trim_bits"] == pytest.approx((1, 3.0, 3.0))
    assert list(table) == ["pattern", "split", "fault trim_bits"]
    corners = cpu_time.by_corner(runs)
    assert corners["split", "ss"] == pytest.approx(15.0)
    assert corners["split", "ss_temp_85"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(600, 300), (300, 600)])
def test_longest_run_in_either_order(tmp_path, first, second):
    table = cpu_time.by_bench(cpu_time.run_folders(signoff_folder(tmp_path, first, second)))
    assert table["split"][2] == pytest.approx(10.0)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu_time.run_folders(tmp_path / "nothing")


def test_unfinished_run_fails(tmp_path):
    top = signoff_folder(tmp_path)
    (top / "spec" / "pattern" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit):
        cpu_time.run_folders(top)


def test_folder_without_a_run_fails(tmp_path):
    top = signoff_folder(tmp_path)
    (top / "spec" / "pattern" / "ff").mkdir()
    with pytest.raises(SystemExit):
        cpu_time.run_folders(top)
