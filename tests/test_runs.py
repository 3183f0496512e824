import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))

import area  # noqa: E402
import macro as m  # noqa: E402
import recal  # noqa: E402

NETLIST = """
.subckt leaf A Y VDD VSS
XM1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XM2 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt control A Y VDD VSS
x1 n A VDD VSS sg13g2_inv_1
x2 n Y VDD VSS leaf
x3 Y VSS cparasitic c=1f
.ends
"""


def test_block_area_adds_kit_cells_and_own_devices():
    cells = m.subcircuits(NETLIST)
    kit = {"sg13g2_inv_1": 5.0}
    assert area.block_area("control", cells, kit, {}) == pytest.approx(5.0 + 2 * area.OWN_DEVICE_UM2)
    assert area.block_area("leaf", cells, {}, {}) == pytest.approx(2 * area.OWN_DEVICE_UM2)


def test_block_area_refuses_an_unknown_cell():
    cells = m.subcircuits(NETLIST.replace("sg13g2_inv_1", "sg13g2_mystery_1"))
    with pytest.raises(SystemExit):
        area.block_area("control", cells, {"sg13g2_inv_1": 5.0}, {})


def test_daecol64_counts_the_replica_slice_and_64_words(capsys):
    area.main(100.0, 64)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["array_um2"]) == pytest.approx(1700)
    periphery = sum(float(out[f"{name}_um2"]) for name in area.PERIPHERY[64])
    assert float(out["macro_estimate_um2"]) == pytest.approx(1700 + periphery, abs=1)
    assert float(out["area_per_bit_um2"]) == pytest.approx((1700 + periphery) / 1024, abs=0.1)


def test_recalibration_pairs_opposite_corners():
    assert recal.opposite((1.08, -20)) == (1.32, 85)
    assert recal.opposite((1.32, -20)) == (1.08, 85)
    assert recal.sample_of("ss_temp_85.0_vdd_1.08_sample_2") == 2
    assert recal.sample_of("ss_temp_85.0_vdd_1.08") == 0


def test_recalibration_reads_each_run_folder(tmp_path):
    for sample, trim in ((1, 4), (2, 5)):
        folder = tmp_path / "spec" / "split" / f"ss_vdd_1.32_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"probe: code 2 fails\ntrim = {trim}\nsplit_mv = {100 + sample}.5\nnote: x = y\n")
    found = recal.runs(tmp_path, "split")
    assert found[1] == {"trim": 4.0, "split_mv": 101.5}
    assert found[2]["trim"] == 5.0
    assert recal.runs(tmp_path, "calibrated") == {}


def fake_sim(trims, bits):
    """A stand-in for signoff sim: the calibration gives each sample its trim, the pattern gives bits[sample]."""
    def sim(benches, process, point, folder, samples, trim=None):
        for bench in benches:
            for sample in (range(1, samples + 1) if samples else [0]):
                run = folder / "spec" / bench / (f"{process}_sample_{sample}" if sample else process)
                run.mkdir(parents=True)
                if trim is None:
                    text = f"trim = {trims[sample]}\nsplit_mv = {150 + sample}.0\n"
                elif bench == "split":
                    text = f"trim = {trim}\nsplit_mv = {90 + sample}.0\n"
                else:
                    text = f"correct_bits = {bits[sample]}\nq_write_changes = 0\n"
                (run / "command.log").write_text(text)
    return sim


@pytest.mark.parametrize("bits", [{0: 512, 1: 500, 2: 470}, {0: 512, 1: 470, 2: 500}])
def test_recalibration_takes_each_samples_own_figures(tmp_path, monkeypatch, bits):
    monkeypatch.setattr(recal, "OUT", tmp_path)
    monkeypatch.setattr(recal, "sim", fake_sim({0: 6, 1: 5, 2: 6}, bits))
    rows = {row["sample"]: row for row in recal.case("ss", (1.32, 85), 2)}
    assert set(rows) == {1, 2} and rows[1]["trim"] == 5 and rows[2]["trim"] == 6
    assert rows[1]["pattern_bits_at_check"] == bits[1] and rows[2]["pattern_bits_at_check"] == bits[2]
    assert rows[2]["pattern_bits_at_calibration"] == bits[2]
    assert rows[2]["split_at_calibration_mv"] == 152.0 and rows[2]["split_at_check_mv"] == 92.0
    assert rows[1]["checked_at"] == "1.08 V -20 C" and all(not row["note"] for row in rows.values())
    nominal = recal.case("ss", (1.08, 85))
    assert [row["sample"] for row in nominal] == ["nominal"] and nominal[0]["trim"] == 6
    assert nominal[0]["pattern_bits_at_check"] == bits[0] and nominal[0]["pattern_bits_at_calibration"] == "not run"


def test_recalibration_reads_its_cases():
    assert recal.parse_case("ss:1.32:85:2") == ("ss", (1.32, 85), 2)
    assert recal.parse_case("ff:1.08:-20") == ("ff", (1.08, -20), 0)
    for wrong in ("tt:1.2:27", "ss:1.2:85", "ss:1.32", "nokit:1.08:-20"):
        with pytest.raises(SystemExit):
            recal.parse_case(wrong)


def test_recalibration_without_a_trim_is_a_failed_case(tmp_path, monkeypatch):
    monkeypatch.setattr(recal, "OUT", tmp_path)
    monkeypatch.setattr(recal, "sim", lambda *args, **kwargs: None)
    rows = recal.case("ff", (1.08, -20))
    assert len(rows) == 1 and rows[0]["note"].startswith("the calibration gave no trim")
