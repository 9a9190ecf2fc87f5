"""LOS thresholds from the chain's amplitude ramps (rxmeas/losthreshold.py)."""

import numpy as np
import pytest

from rxmeas import losthreshold

LEAD = 0.2e-6


def ramp_run(base, corner, ramp, cross_at=None, start_high=None, back_at=None):
    """A ramp from 1.2 to 7 uA pp (or back) over 4 us with LOS crossing at `cross_at` amplitude."""
    folder = base / "spec" / "los_ramp" / f"{corner}_ramp_{float(ramp)}"
    folder.mkdir(parents=True)
    time = np.linspace(0, LEAD + 4e-6, 4201)
    share = np.clip((time - LEAD) / 4e-6, 0, 1)
    env = 1.2e-6 * (7 / 1.2) ** (share if ramp > 0 else 1 - share)
    high = np.full(time.size, ramp > 0 if start_high is None else start_high)
    if cross_at is not None:
        crossed = (env >= cross_at) if ramp > 0 else (env <= cross_at)
        high = np.where((time > LEAD) & crossed, ramp < 0, high)
    if back_at is not None:
        high = np.where(time > back_at, ramp > 0, high)
    los = np.where(high, 1.8, 0.0)
    rows = ["time env los vddl"] + [f"{t:.6e} {e:.6e} {v:.3f} 1.8" for t, e, v in zip(time, env, los)]
    (folder / "los.dat").write_text("\n".join(rows) + "\n")
    (folder / "ramp.txt").write_text(f"ramp = {float(ramp):.6e}\n")
    (folder / "run.sp").write_text(f"* deck\n.param ramp_low=1.2e-06 ramp_high=7e-06 ramp_lead={LEAD:.4e}\n")
    return folder


def test_levels_known_answer(tmp_path):
    up = ramp_run(tmp_path, "tt", 1, cross_at=3.7e-6)
    down = ramp_run(tmp_path, "tt", -1, cross_at=2.6e-6)
    assert losthreshold.figures(up) == ("deassert", pytest.approx(3.7e-6, rel=2e-3))
    assert losthreshold.figures(down) == ("assert", pytest.approx(2.6e-6, rel=2e-3))
    text = losthreshold.table(losthreshold.corner_levels(tmp_path), "signoff sim ...")
    assert "| tt | 2.60 | 3.70 | 3.06 | pass |" in text


@pytest.mark.parametrize("assert_level, deassert, verdict", [
    (1.1e-6, 3.0e-6, "fail"),       # asserts too low: 1.2 uA pp would read as a signal
    (2.6e-6, 5.2e-6, "fail"),       # deasserts too high: 5 uA pp would read as lost
    (3.0e-6, 2.6e-6, "fail"),       # levels the wrong way round
    (2.6e-6, 4.9e-6, "pass"),
])
def test_limits_on_both_sides(assert_level, deassert, verdict):
    line = losthreshold.row("ff_cold", {"assert": assert_level, "deassert": deassert})
    assert line.endswith(f"| {verdict} |")


def test_an_undecided_ramp_fails_its_corner(tmp_path):
    ramp_run(tmp_path, "ss_cold", 1, cross_at=3e-6, back_at=3e-6)      # falls, then rises again
    ramp_run(tmp_path, "ss_cold", -1, cross_at=None, start_high=True)   # high when the ramp starts
    levels = losthreshold.corner_levels(tmp_path)
    assert isinstance(levels["ss_cold"]["deassert"], str)
    assert isinstance(levels["ss_cold"]["assert"], str)
    assert "| ss_cold | - | - | - | fail:" in losthreshold.table(levels, "x")


def test_a_ramp_without_a_crossing_fails(tmp_path):
    folder = ramp_run(tmp_path, "tt", 1)
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.figures(folder)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.corner_levels(tmp_path)
    folder = ramp_run(tmp_path, "tt", 1, cross_at=3e-6)
    (folder / "ramp.txt").write_text("ramp = up\n")
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.figures(folder)
    (folder / "ramp.txt").write_text("ramp = 1\n")
    (folder / "run.sp").write_text("* deck without its include\n")
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.figures(folder)
    assert losthreshold.main([str(tmp_path / "t.md"), "--run", str(tmp_path / "none"), "--command", "x"]) == 1
