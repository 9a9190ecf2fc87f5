import pytest

from conftest import CASES
from rxmeas import netsplit

TEXT = (CASES / "booster.spice").read_text()


def test_gates_move_drivers_stay():
    out, moved = netsplit.split_gates(TEXT, "half", "VXP", "VXP_G")
    assert moved == 2
    assert "XM7 VYP VXP_G VSS VSS" in out
    assert "XM2 INP VXP_G S2P VSS" in out
    assert "XM8 VXP VB8 INP VSS" in out
    assert "XR8 VDD VXP VSS" in out
    # the other subcircuit keeps its own net of the same name
    assert "XM1 A VXP B B" in out


@pytest.mark.parametrize("subckt,net", [("nosuch", "VXP"), ("half", "VQQ")])
def test_nothing_to_split_fails(subckt, net):
    with pytest.raises(netsplit.SplitError):
        netsplit.split_gates(TEXT, subckt, net, "VXP_G")


def test_undriven_net_fails():
    text = ".subckt t A B\nXM1 A N B B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15\n.ends t\n"
    with pytest.raises(netsplit.SplitError, match="nothing drives"):
        netsplit.split_gates(text, "t", "N", "N_G")


def test_existing_gate_net_fails():
    with pytest.raises(netsplit.SplitError):
        netsplit.split_gates(TEXT, "half", "VXP", "S2P")


def test_probe_lines_go_inside():
    out = netsplit.insert_lines(TEXT, "half", ["Vz VXP_G VXP 0"])
    lines = out.splitlines()
    assert lines.index("Vz VXP_G VXP 0") == lines.index(".ends half") - 1
    with pytest.raises(netsplit.SplitError):
        netsplit.insert_lines(TEXT, "nosuch", ["Vz a b 0"])


def test_set_gate_ties_one_device():
    out = netsplit.set_gate(TEXT, "half", "XM8", "VSS")
    assert "XM8 VXP VSS INP VSS" in out
    assert "XM2 INP VXP S2P VSS" in out
    with pytest.raises(netsplit.SplitError):
        netsplit.set_gate(TEXT, "half", "XM99", "VSS")
    with pytest.raises(netsplit.SplitError):
        netsplit.set_gate(TEXT, "half", "XR8", "VSS")


def test_extracted_netlist_splits_by_net():
    text = (CASES / "booster_extracted.spice").read_text()
    out, moved = netsplit.split_gates(text, "half", "VXP", "VXP_G")
    assert moved == 3
    assert "X2 vyp VXP_G VSS VSS" in out
    assert "X3 VSS VXP_G vyp VSS" in out
    assert "X4 INP VXP_G s2p VSS" in out
    # the driver's fingers, the load and the wiring stay on the old net
    assert "X0 vxp VB8 INP VSS" in out
    assert "X1 INP VB8 vxp VSS" in out
    assert "X5 VDD vxp VSS" in out
    assert "C0 vxp VSS 3.1f" in out
    with pytest.raises(netsplit.SplitError, match="already a net"):
        netsplit.split_gates(text, "half", "VXP", "S2P")
