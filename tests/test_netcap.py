import pytest

from conftest import CASES
from rxmeas import netcap

KNOWN = CASES / "netcap_known.spice"
TEXT = KNOWN.read_text()


def test_known_answer():
    # INP: 10 f to VSS, 2.5 f to INN, 1 f to VYP; INN: 10 f, the shared 2.5 f, 0.5 f
    assert netcap.net_capacitance(TEXT, "tia", "INP") == pytest.approx(13.5e-15, rel=1e-9)
    assert netcap.net_capacitance(TEXT, "tia", "INN") == pytest.approx(13.0e-15, rel=1e-9)
    figures = netcap.input_figures(KNOWN)
    assert figures["cin_inp_ff"] == pytest.approx(13.5, rel=1e-9)
    assert figures["cin_inn_ff"] == pytest.approx(13.0, rel=1e-9)
    assert figures["cin_mismatch_pct"] == pytest.approx(100 * 0.5 / 13.25, rel=1e-9)


def test_other_subcircuit_not_counted():
    assert netcap.net_capacitance(TEXT, "other", "INP") == pytest.approx(100e-15)


@pytest.mark.parametrize("a,b", [(13.5e-15, 13.0e-15), (13.0e-15, 13.5e-15)])
def test_mismatch_both_orders(a, b):
    assert netcap.mismatch_pct(a, b) == pytest.approx(100 * 0.5 / 13.25, rel=1e-9)


def test_inputs_swapped(tmp_path):
    swapped = TEXT.replace("INP", "TMP").replace("INN", "INP").replace("TMP", "INN")
    swapped = swapped.replace("inn", "INP")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    figures = netcap.input_figures(path)
    assert figures["cin_inp_ff"] == pytest.approx(13.0, rel=1e-9)
    assert figures["cin_inn_ff"] == pytest.approx(13.5, rel=1e-9)
    assert figures["cin_mismatch_pct"] == pytest.approx(100 * 0.5 / 13.25, rel=1e-9)


@pytest.mark.parametrize("text,value", [("10f", 10e-15), ("2.5e-15", 2.5e-15), ("0.001p", 1e-15),
                                        ("1meg", 1e6), ("3fF", 3e-15), ("-1.5n", -1.5e-9)])
def test_numbers(text, value):
    assert netcap.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["ten", "1..5f", "", "f10"])
def test_garbled_number_fails(text):
    with pytest.raises(netcap.NetCapError):
        netcap.spice_number(text)


def test_garbled_value_in_netlist_fails():
    with pytest.raises(netcap.NetCapError, match="not a number"):
        netcap.net_capacitance(TEXT.replace("2.5e-15", "2.5q-15"), "tia", "INP")


def test_short_line_fails():
    with pytest.raises(netcap.NetCapError, match="too short"):
        netcap.net_capacitance(TEXT.replace("+ 0.001p\n", ""), "tia", "INP")


def test_missing_subcircuit_or_net_fails():
    with pytest.raises(netcap.NetCapError, match="no subcircuit"):
        netcap.net_capacitance(TEXT, "nokit_cell", "INP")
    with pytest.raises(netcap.NetCapError, match="no capacitor"):
        netcap.net_capacitance(TEXT, "tia", "EN")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netcap.NetCapError, match="no such file"):
        netcap.input_figures(tmp_path / "absent.spice")


def test_zero_capacitance_fails():
    with pytest.raises(netcap.NetCapError):
        netcap.mismatch_pct(0.0, 1e-15)
