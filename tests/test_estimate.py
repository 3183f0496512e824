import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))

import estimate as e  # noqa: E402
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "runs" / "estimate.py"


def phi(z):
    return 0.5 * (1 + math.erf(z / math.sqrt(2)))


# known answers

def test_normal_cdf_in_log_form_matches_erfc_and_the_deep_tail():
    # erfc still holds Phi down to z = -37, past where the series takes over
    for z in (-35.0, -30.1, -29.9, -5.0, -1.0, 0.0, 2.0):
        assert e.log_normal_cdf(z) == pytest.approx(math.log(0.5 * math.erfc(-z / math.sqrt(2))), rel=1e-12, abs=1e-15)
    # ln Phi(-40) = -800 - ln 40 - ln sqrt(2 pi) + ln(1 - 1/40^2 + 3/40^4 - ...)
    tail = -800 - math.log(40) - 0.5 * math.log(2 * math.pi) + math.log(1 - 1 / 1600 + 3 / 1600 ** 2)
    assert e.log_normal_cdf(-40.0) == pytest.approx(tail, rel=1e-10)


def test_one_cell_against_a_fixed_split_is_the_offset_tail():
    offset, split = (2.0, 7.0), (20.0, 0.007)
    for reads, want in [(((+1, 1),), phi((2.0 - 20.0) / 7.0)),
                        (((-1, 1),), phi((-2.0 - 20.0) / 7.0))]:
        got = math.exp(e.log_column_failure(offset, split, reads))
        assert got == pytest.approx(want, rel=1e-4)
    # twice the sigma or the offset's sign turned round each give a clearly other answer
    assert phi((2.0 - 20.0) / 14.0) / phi((2.0 - 20.0) / 7.0) > 10
    assert phi((-2.0 - 20.0) / 7.0) / phi((2.0 - 20.0) / 7.0) < 0.6


def test_both_data_add_the_two_offset_tails():
    offset, split = (3.0, 7.0), (20.0, 0.01)
    got = math.exp(e.log_column_failure(offset, split, ((+1, 1), (-1, 1))))
    assert got == pytest.approx(phi((3.0 - 20.0) / 7.0) + phi((-3.0 - 20.0) / 7.0), rel=1e-4)


def test_one_cell_against_a_spread_split_is_the_difference_of_two_gaussians():
    for offset, split in [((0.5, 7.0), (60.0, 20.0)), ((0.0, 7.0), (235.0, 50.0)), ((1.0, 7.0), (600.0, 20.0))]:
        z = (offset[0] - split[0]) / math.hypot(offset[1], split[1])
        got = e.log_column_failure(offset, split, ((+1, 1),))
        assert got == pytest.approx(e.log_normal_cdf(z), rel=1e-6)
    # the last case lies near 1e-180, so only the log form holds it
    assert got < math.log(1e-150)


def test_weakest_of_sixteen_cells_against_a_fixed_offset():
    offset, split = (50.0, 0.001), (80.0, 10.0)
    single = phi((50.0 - 80.0) / 10.0)
    one = math.exp(e.log_column_failure(offset, split, ((+1, 1),)))
    sixteen = math.exp(e.log_column_failure(offset, split, ((+1, 16),)))
    assert one == pytest.approx(single, rel=1e-4)
    assert sixteen == pytest.approx(1 - (1 - single) ** 16, rel=1e-4)


def test_the_macro_reads_every_cell_in_both_data():
    assert sorted(e.READS) == [(-1, 16), (1, 16)]


def test_block_is_the_worst_of_sixteen_columns():
    for p in (1e-3, 0.2):
        assert math.exp(e.log_block_failure(math.log(p))) == pytest.approx(1 - (1 - p) ** 16, rel=1e-9)
    assert e.log_block_failure(math.log(1e-200)) == pytest.approx(math.log(16e-200), rel=1e-12)
    assert e.log_block_failure(-1000.0) == pytest.approx(math.log(16) - 1000.0, rel=1e-12)
    assert e.log_block_failure(math.log(1e-3), columns=1) == pytest.approx(math.log(1e-3), rel=1e-9)


def test_worst_corner_is_the_higher_failure_in_either_order():
    assert e.worst({"ss": -7.0, "ss_temp_85": -5.0}) == "ss_temp_85"
    assert e.worst({"ss_temp_85": -5.0, "ss": -7.0}) == "ss_temp_85"
    assert e.worst({"ss": -5.0, "ss_temp_85": -7.0}) == "ss"
    assert e.worst({"ss_temp_85": -7.0, "ss": -5.0}) == "ss"
    with pytest.raises(ValueError):
        e.worst({})


def test_fit_uses_the_sample_sigma_and_needs_enough_values():
    mean, sigma = e.gaussian_fit([1.0, 3.0] * 10, "values")
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(20 / 19))
    with pytest.raises(e.InputError):
        e.gaussian_fit([1.0, 3.0] * 9, "values")
    with pytest.raises(e.InputError):
        e.gaussian_fit([4.0] * 30, "values")
    with pytest.raises(ValueError):
        e.log_column_failure((0.0, 0.0), (50.0, 10.0))


# readers

def test_readers_take_the_case_files():
    splits = e.read_splits(CASES / "estimate_splits_mv.txt")
    assert len(splits) == 64
    assert e.gaussian_fit(splits, "splits") == pytest.approx((200.0, math.sqrt(32000 / 63)))
    assert e.read_offset(CASES / "estimate_offset_run.txt") == pytest.approx(-3.25)


def test_readers_fail_on_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(e.InputError, match="missing"):
        e.read_splits(tmp_path / "splits_mv.txt")
    with pytest.raises(e.InputError, match="missing"):
        e.read_offset(tmp_path / "run.log")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(e.InputError, match="empty"):
        e.read_splits(tmp_path / "empty.txt")
    with pytest.raises(e.InputError, match="offset_mv lines"):
        e.read_offset(tmp_path / "empty.txt")
    with pytest.raises(e.InputError, match=":4: cannot read"):
        e.read_splits(CASES / "estimate_splits_garbled.txt")

    lines = (CASES / "estimate_splits_mv.txt").read_text().splitlines()
    for bad in (["word column split_mv"] + lines[1:], lines[:1], lines + [lines[5]], lines + ["0 16 0 190.00"], lines + ["16 0 0 190.00"]):
        (tmp_path / "bad.txt").write_text("\n".join(bad) + "\n")
        with pytest.raises(e.InputError):
            e.read_splits(tmp_path / "bad.txt")
    for bad in ("offset_mv = -3.2.5", "offset_mv =", "offset_mv = -3.25\noffset_mv = 1.0"):
        (tmp_path / "bad.log").write_text(bad + "\n")
        with pytest.raises(e.InputError):
            e.read_offset(tmp_path / "bad.log")


# the whole script on a made-up spec folder

def make_spec(folder, offsets=24, split_samples=2):
    for n in range(1, offsets + 1):
        run = folder / "offset" / f"tt_sample_{n}"
        run.mkdir(parents=True)
        text = (CASES / "estimate_offset_run.txt").read_text()
        (run / "run.log").write_text(text.replace("-3.25", f"{(-1) ** n * (n % 7):.2f}"))
    for corner in ("ss", "ss_temp_85"):
        for n in range(1, split_samples + 1):
            run = folder / "split" / f"{corner}_sample_{n}"
            run.mkdir(parents=True)
            shutil.copy(CASES / "estimate_splits_mv.txt", run / "splits_mv.txt")
    return folder


def run_script(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def test_script_prints_its_inputs_and_the_block_failure(tmp_path):
    result = run_script(make_spec(tmp_path / "spec"))
    assert result.returncode == 0, result.stderr
    out = result.stdout
    assert "offsets: 24 samples at tt" in out
    assert "splits at ss: 128 half-cells, mean 200.00 mV" in out
    assert "splits at ss_temp_85: 128 half-cells" in out
    assert "assumed:" in out
    assert "log10_p_block = " in out


def test_script_fails_on_a_missing_or_broken_input(tmp_path):
    spec = make_spec(tmp_path / "spec")
    (spec / "split" / "ss_temp_85_sample_2" / "splits_mv.txt").unlink()
    result = run_script(spec)
    assert result.returncode != 0 and "missing" in result.stderr

    spec = make_spec(tmp_path / "garbled")
    shutil.copy(CASES / "estimate_splits_garbled.txt", spec / "split" / "ss_sample_1" / "splits_mv.txt")
    result = run_script(spec)
    assert result.returncode != 0 and "cannot read" in result.stderr

    spec = make_spec(tmp_path / "few", offsets=12)
    result = run_script(spec)
    assert result.returncode != 0 and "fewer than" in result.stderr

    result = run_script(tmp_path / "nothing")
    assert result.returncode != 0 and "missing" in result.stderr


def test_daecol64_takes_replica_splits_of_64_words_and_the_16_row_offsets(tmp_path):
    spec16 = make_spec(tmp_path / "spec16")
    spec64 = tmp_path / "spec64"
    lines = (CASES / "estimate_splits_mv.txt").read_text().splitlines()
    top = [lines[0]] + [line.replace("15 ", "63 ", 1) if line.startswith("15 ") else line for line in lines[1:]]
    for n in (1, 2):
        run = spec64 / "replica" / f"ss_sample_{n}"
        run.mkdir(parents=True)
        (run / "splits_mv.txt").write_text("\n".join(top) + "\n")
    # the replica bench's runs without mismatch sit beside the samples and are passed over
    (spec64 / "replica" / "tt").mkdir()
    assert e.read_splits(spec64 / "replica" / "ss_sample_1" / "splits_mv.txt", 64) == e.read_splits(CASES / "estimate_splits_mv.txt")
    with pytest.raises(e.InputError, match="not a sample"):
        e.sample_folders(spec64 / "replica")
    with pytest.raises(e.InputError, match="does not exist"):
        e.read_splits(spec64 / "replica" / "ss_sample_1" / "splits_mv.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec64), str(spec16)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "block failure probability of daecol64" in result.stdout and "each of the 64 cells" in result.stdout
    column64 = e.log_column_failure((0.0, 5.0), (200.0, 22.5), ((+1, 64), (-1, 64)))
    column16 = e.log_column_failure((0.0, 5.0), (200.0, 22.5))
    # four times the cells, so about four times the column's failure in the tail
    assert column64 - column16 == pytest.approx(math.log(4), abs=0.05)
    by_words = {}
    for words, out in ((64, result.stdout), (16, run_script(spec16).stdout)):
        line = next(line for line in out.splitlines() if line.startswith("ss: p_column"))
        by_words[words] = float(line.split("(log10 ")[1].split(")")[0])
    assert by_words[64] - by_words[16] == pytest.approx(math.log10(4), abs=0.03)
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec64)], capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr


# the plot script's readers, which run without matplotlib

def line_log(delays):
    return "\n".join(["No. of Data Rows : 2201"] + [f"sae_ps_{code} = {value}" for code, value in delays] + [""])


def test_sae_delays_come_in_code_order_and_fail_when_incomplete(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(line_log([(code, 1000.0 + 120.0 * code) for code in reversed(range(16))]))
    delays = plots.read_sae_delays(path)
    assert delays[0] == pytest.approx(1000.0) and delays[15] == pytest.approx(2800.0)
    for bad in ([(code, 1.0e3) for code in range(15)],
                [(code, 1.0e3) for code in range(16)] + [(4, 1.0e3)],
                [(code, "1.0e3" if code else "nan1") for code in range(16)]):
        path.write_text(line_log(bad))
        with pytest.raises(plots.PlotError):
            plots.read_sae_delays(path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_sae_delays(tmp_path / "none.log")


def test_corner_labels_take_the_corner_and_its_moved_temperature():
    corners = plots.read_corners()
    assert plots.corner_label("ss", corners) == "ss, 1.08 V, -20 C"
    assert plots.corner_label("ss_temp_85", corners) == "ss, 1.08 V, 85 C"
    with pytest.raises(plots.PlotError):
        plots.corner_label("nokit", corners)


def test_plot_script_fails_on_a_missing_spec_before_drawing(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "runs" / "plots.py"), str(tmp_path / "nothing"), "test run",
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    spec = make_spec(tmp_path / "spec")
    result = subprocess.run([sys.executable, str(ROOT / "runs" / "plots.py"), str(spec), "test run", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "line: missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))
