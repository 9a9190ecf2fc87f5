import shutil

import pytest

from rxmeas import cellbench

# A divider cell: the schematic halves, the "extraction" quarters. The schematic copy drives the
# extracted cell, whose 4k input loads it: mid = (1k||4k)/(1k + 1k||4k) = 4/9, out = mid/4.
SCHEMATIC = """.subckt half A B VSS
R1 A B 1k
R2 B VSS 1k
.ends half
"""
EXTRACTED = """.subckt half A B VSS
R1 A B 3k
R2 B VSS 1k
.ends half
"""
DECK = """divider through a schematic copy
.include $ROOT/half.spice
V1 in 0 1
xsch in mid 0 half_sch
xdut mid out 0 half
.control
op
let ratio = v(out)
let mid = v(mid)
echo "ratio = $&ratio"
echo "mid = $&mid"
.endc
.end
"""


def setup(tmp_path, deck=DECK, schematic=SCHEMATIC):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "half.spice").write_text(schematic)
    (tmp_path / "deck.sp").write_text(deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    run = tmp_path / "run"
    run.mkdir()
    return run, str(netlist)


def test_schematic_copy_drives_the_extraction(tmp_path):
    run, netlist = setup(tmp_path)
    found = cellbench.run("deck.sp", "half.spice", run, "* header", netlist, root=tmp_path)
    assert found["mid"] == pytest.approx(4 / 9, rel=1e-4)
    assert found["ratio"] == pytest.approx(1 / 9, rel=1e-4)
    assert ".subckt half_sch A B VSS" in (run / "half_sch.spice").read_text()


def test_deck_without_its_include_fails(tmp_path):
    run, netlist = setup(tmp_path, deck=DECK.replace(".include $ROOT/half.spice\n", ""))
    with pytest.raises(cellbench.CellBenchError):
        cellbench.run("deck.sp", "half.spice", run, "* header", netlist, root=tmp_path)


def test_deck_without_a_schematic_copy_fails(tmp_path):
    run, netlist = setup(tmp_path, deck=DECK.replace("half_sch", "half"))
    with pytest.raises(cellbench.CellBenchError):
        cellbench.run("deck.sp", "half.spice", run, "* header", netlist, root=tmp_path)


def test_garbled_schematic_fails(tmp_path):
    run, netlist = setup(tmp_path, schematic="R1 A B 1k\n")
    with pytest.raises(cellbench.CellBenchError):
        cellbench.run("deck.sp", "half.spice", run, "* header", netlist, root=tmp_path)


def test_simulation_error_fails(tmp_path):
    run, netlist = setup(tmp_path, deck=DECK.replace("op\n", "op\necho \"error: no bias\"\n"))
    with pytest.raises(cellbench.CellBenchError):
        cellbench.run("deck.sp", "half.spice", run, "* header", netlist, root=tmp_path)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cellbench.main(["bench/la_stage_ac.sp", "spice/la_stage.spice"]) == 1
