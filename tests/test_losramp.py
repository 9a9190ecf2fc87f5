import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from rxmeas import losramp, wavefile

# los_ramp_known.dat: 20 mV pp ramped 15 dB up and down; LOS falls where the rising ramp reaches
# 60 mV and rises where the falling ramp is back at 40 mV. los_ramp_inverted.dat swaps the two.


def load(name):
    time, columns = wavefile.read(CASES / name)
    return np.array(time), {key: np.array(value) for key, value in columns.items()}


def run_main(tmp_path, monkeypatch, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / losramp.DATA)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = losramp.main([])
    return code, capsys.readouterr()


def test_known_levels():
    figures = losramp.figures_from(*load("los_ramp_known.dat"))
    assert figures["assert_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["deassert_mv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["hyst_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)


def test_hysteresis_of_the_wrong_sign_reads_negative():
    figures = losramp.figures_from(*load("los_ramp_inverted.dat"))
    assert figures["assert_mv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["deassert_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["hyst_db"] == pytest.approx(-20 * math.log10(1.5), abs=0.01)


def test_levels_scale_with_the_amplitude():
    time, columns = load("los_ramp_known.dat")
    columns["env"] = 2 * columns["env"]
    figures = losramp.figures_from(time, columns)
    assert figures["assert_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["hyst_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)


def test_half_supply_follows_the_supply_column():
    # the same LOS read against a supply twice as high never falls below its half
    time, columns = load("los_ramp_known.dat")
    columns["vdd"] = 2 * columns["vdd"]
    with pytest.raises(losramp.RampError):
        losramp.figures_from(time, columns)


def test_chatter_is_undecided():
    with pytest.raises(losramp.Undecided, match="3 times on the falling ramp"):
        losramp.figures_from(*load("los_ramp_chatter.dat"))


@pytest.mark.parametrize("level", [0.0, 1.8])
def test_los_that_never_moves_is_undecided(level):
    time, columns = load("los_ramp_known.dat")
    columns["los"] = np.full(time.size, level)
    with pytest.raises(losramp.Undecided):
        losramp.figures_from(time, columns)


def test_los_rising_on_the_rising_ramp_is_undecided():
    # LOS inverted as a whole: low at the start, high at the top
    time, columns = load("los_ramp_known.dat")
    columns["los"] = 1.8 - columns["los"]
    with pytest.raises(losramp.Undecided):
        losramp.figures_from(time, columns)


def test_amplitude_that_does_not_ramp_is_a_broken_bench():
    time, columns = load("los_ramp_known.dat")
    columns["env"] = np.full(time.size, 0.05)
    with pytest.raises(losramp.RampError) as caught:
        losramp.figures_from(time, columns)
    assert not isinstance(caught.value, losramp.Undecided)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys, "los_ramp_known.dat")
    assert code == 0
    lines = dict(line.split(" = ") for line in out.out.splitlines())
    assert set(lines) == {"assert_mv", "deassert_mv", "hyst_db"}
    assert float(lines["deassert_mv"]) == pytest.approx(60.0, rel=1e-3)


@pytest.mark.parametrize("case", [None, "los_ramp_garbled.dat"])
def test_main_fails_on_missing_or_garbled(tmp_path, monkeypatch, capsys, case):
    code, out = run_main(tmp_path, monkeypatch, capsys, case)
    assert code == 1
    assert out.out == ""
    assert "losramp:" in out.err


def test_main_prints_a_failing_hysteresis_when_undecided(tmp_path, monkeypatch, capsys):
    # a figure that fails any hysteresis row, so that a fault which breaks the feedback fails it
    code, out = run_main(tmp_path, monkeypatch, capsys, "los_ramp_chatter.dat")
    assert code == 0
    assert out.out.splitlines() == ["hyst_db = -100"]
    assert "undecided" in out.err


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert losramp.main([]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    text = (CASES / "los_ramp_known.dat").read_text().splitlines()
    rows = [" ".join(line.split()[:3]) for line in text]
    (tmp_path / losramp.DATA).write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert losramp.main([]) == 1
    assert "no vector vdd" in capsys.readouterr().err
