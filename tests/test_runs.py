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


def test_recalibration_pairs_opposite_corners():
    assert recal.opposite((1.08, -20)) == (1.32, 85)
    assert recal.opposite((1.32, -20)) == (1.08, 85)
    assert recal.sample_of("ss_temp_85.0_vdd_1.08_sample_2") == 2
    assert recal.sample_of("ss_temp_85.0_vdd_1.08") is None


def test_recalibration_reads_each_run_folder(tmp_path):
    for sample, trim in ((1, 4), (2, 5)):
        folder = tmp_path / "spec" / "split" / f"ss_vdd_1.32_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"probe: code 2 fails\ntrim = {trim}\nsplit_mv = {100 + sample}.5\nnote: x = y\n")
    found = recal.runs(tmp_path, "split")
    assert found["ss_vdd_1.32_sample_1"] == {"trim": 4.0, "split_mv": 101.5}
    assert found["ss_vdd_1.32_sample_2"]["trim"] == 5.0
    assert recal.runs(tmp_path, "calibrated") == {}
