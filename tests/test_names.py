import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro as m  # noqa: E402
import typeout  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = [ROOT / "spice" / "column.spice", *(ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in ("bitcell", "precharge", "driver"))]


def test_schematic_names_keep_the_instances():
    m.use_column_netlist("\n".join(path.read_text() for path in SCHEMATIC))
    assert m.cell_node(3, 5) == "xdut.xcol3.xb5.q"
    assert m.cell_node(0, 15, "qb") == "xdut.xcol0.xb15.qb"
    assert m.bitline(7, "blb") == "xdut.xcol7.blb"
    assert m.column_net(2, "xdrv.foot") == "xdut.xcol2.xdrv.foot"
    with pytest.raises(ValueError):
        m.cell_node(0, 16)
    with pytest.raises(ValueError):
        m.column_net(0, "xb3.nothing")


def test_flat_names_join_the_levels():
    m.use_column_netlist((CASES / "column_flat.spice").read_text())
    assert m.cell_node(4, 1, "qb") == "xdut.xcol4.xb1_qb"
    assert m.column_net(0, "xdrv.foot") == "xdut.xcol0.xdrv_foot"
    with pytest.raises(ValueError):
        m.cell_node(0, 2)


def test_the_configured_column_names_every_preset_and_probe():
    m.use_column_netlist(typeout.column_netlist())
    for j in range(m.BITS):
        for word in range(m.WORDS):
            m.cell_node(j, word)
            m.cell_node(j, word, "qb")
        m.bitline(j)
        m.bitline(j, "blb")


def test_a_netlist_without_a_column_fails():
    with pytest.raises(ValueError):
        m.ColumnNames(".subckt other a b\nr1 a b 1k\n.ends\n")


@pytest.mark.parametrize("case", ["column_flat.spice", "column_hier.spice"])
def test_ngspice_takes_the_built_names_and_a_wrong_one_fails(tmp_path, case):
    """A preset and a probe built from each netlist reach the node; a preset on a name that is not there only
    warns in ngspice, and check_log turns that into a failure."""
    assert shutil.which("ngspice"), "ngspice is missing"
    text = (CASES / case).read_text()
    m.use_column_netlist(text)
    node, wrong = m.cell_node(0, 1), "xdut.xcol0.xb9_q"
    deck = tmp_path / "names.sp"
    deck.write_text("\n".join([
        "* names", text,
        ".subckt daecol WL0 WL1 VDD VSS", "xcol0 WL0 WL1 0 0 0 0 0 0 VDD VSS column", ".ends",
        "xdut 0 0 0 0 daecol", f".ic v({node})=0.7 v({wrong})=0.3", ".tran 1p 2p uic",
        ".control", "run", f"print v({node})[0]", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert "7.000000e-01" in log
    with pytest.raises(RuntimeError, match="1 presets name no node"):
        m.check_log(log, deck)
    m.check_log(log.replace(wrong, "").replace("non-existent", ""), deck)
