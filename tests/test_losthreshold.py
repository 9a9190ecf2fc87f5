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


# WITH THE CHAIN'S NOISE

def noise_run(base, corner, sigma_ua):
    """A noise_n2 run folder whose files give `sigma_ua` uA rms input-referred: a flat density at N2,
    a flat 20 kohm to N2 and a flat detector (tests/test_noisen2.py checks that arithmetic)."""
    folder = base / "spec" / "noise_n2" / corner
    folder.mkdir(parents=True)
    f = np.logspace(4, np.log10(3e9), 801)
    share = 1 - 2 / (6 * np.pi ** 2)            # a 1 Gb/s NRZ spectrum's power to 3 GHz
    density = sigma_ua * 1e-6 * 20e3 * np.sqrt(share) / np.sqrt(3e9 - 1e4)
    (folder / "n2noise.dat").write_text(
        "frequency n2_density\n" + "".join(f"{x:.8e} {density:.8e}\n" for x in f))
    (folder / "n2ac.dat").write_text(
        "frequency zn2 zn2 hdet hdet\n" + "".join(f"{x:.8e} 2e4 0 2.5 0\n" for x in f))
    return folder


def test_noisy_level_known_answer():
    # (2/2)^2 - 0.6^2 = 0.64: 1.6 uA pp; a level of A in place of A/2 would give 3.8
    assert losthreshold.noisy_level(2.0e-6, 0.6e-6) == pytest.approx(1.6e-6, rel=1e-9)
    assert losthreshold.noisy_level(4.0e-6, 0.0) == pytest.approx(4.0e-6, rel=1e-12)
    # the noise alone reaches the level: no amplitude stays under it
    assert losthreshold.noisy_level(1.2e-6, 0.6e-6) == 0.0
    assert losthreshold.noisy_level(1.0e-6, 0.7e-6) == 0.0
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.noisy_level(-1e-6, 0.1e-6)
    with pytest.raises(losthreshold.ThresholdError):
        losthreshold.noisy_level(1e-6, float("nan"))


def test_margins_known_answer_and_sign():
    low, high = losthreshold.margins(2.4e-6, 2.5e-6)
    assert low == pytest.approx(20 * np.log10(2.0), abs=1e-9)     # 2.4 over 1.2 uA pp
    assert high == pytest.approx(20 * np.log10(2.0), abs=1e-9)    # 5 over 2.5 uA pp
    low, high = losthreshold.margins(1.0e-6, 6.0e-6)
    assert low < 0 and high < 0
    assert losthreshold.margins(0.0, 3e-6)[0] == -np.inf


def test_noise_row_known_answer():
    # 2 and 4 uA pp with 0.6 uA rms: 1.6 and 3.816 uA pp; 2.50 dB over 1.2 and 2.35 dB under 5
    line = losthreshold.noise_row("tt", {"assert": 2.0e-6, "deassert": 4.0e-6}, 0.6e-6)
    assert line == "| tt | 0.600 | 2.00 | 1.60 | 4.00 | 3.82 | 4.44 | 2.50 | 1.94 | 2.35 | pass |"


@pytest.mark.parametrize("levels, sigma, end", [
    ({"assert": 1.40e-6, "deassert": 3.0e-6}, 0.30e-6, "1.2"),   # assert end tight, other wide
    ({"assert": 2.00e-6, "deassert": 4.8e-6}, 0.10e-6, "5"),     # deassert end tight, other wide
])
def test_the_tighter_noisy_margin_is_named_in_both_orders(levels, sigma, end):
    line = losthreshold.noise_row("ss_cold", levels, sigma)
    assert line.endswith(f"dB with noise at {end} uA pp |")
    assert "| pass, " in line


@pytest.mark.parametrize("levels, sigma", [
    ({"assert": 1.3e-6, "deassert": 3.0e-6}, 0.3e-6),      # noise takes the assert level under 1.2
    ({"assert": 1.2e-6, "deassert": 3.0e-6}, 0.6e-6),      # noise alone reaches the assert level
    ({"assert": 2.0e-6, "deassert": 5.3e-6}, 0.2e-6),      # deasserts over 5 even with noise
])
def test_noise_row_fails(levels, sigma):
    assert losthreshold.noise_row("ff_cold", levels, sigma).endswith("| fail |")


def test_noise_alone_is_printed():
    line = losthreshold.noise_row("ss_cold", {"assert": 1.2e-6, "deassert": 1.6e-6}, 0.7e-6)
    assert "noise alone" in line and line.endswith("| fail |")


def test_table_with_noise_from_the_runs(tmp_path):
    ramp_run(tmp_path, "tt", 1, cross_at=4.0e-6)
    ramp_run(tmp_path, "tt", -1, cross_at=2.0e-6)
    noise_run(tmp_path / "noise", "tt", 0.6)
    noise = losthreshold.corner_noise(tmp_path / "noise")
    assert noise["tt"] == pytest.approx(0.6e-6, rel=5e-3)
    out = tmp_path / "t.md"
    assert losthreshold.main([str(out), "--run", str(tmp_path), "--command", "ramps",
                              "--noise-run", str(tmp_path / "noise"), "--noise-command", "noise"]) == 0
    text = out.read_text()
    assert "| tt | 0.600 | 2.00 | 1.60 | 4.00 | 3.82 | 4.44 | 2.50 | 1.94 | 2.35 | pass |" in text
    assert "Run: `noise`" in text and text.startswith("<!-- Generated by rxmeas/losthreshold.py")


def test_missing_or_garbled_noise_fails(tmp_path):
    ramp_run(tmp_path, "tt", 1, cross_at=4.0e-6)
    ramp_run(tmp_path, "tt", -1, cross_at=2.0e-6)
    ramp_run(tmp_path, "ss_cold", 1, cross_at=3.0e-6)
    ramp_run(tmp_path, "ss_cold", -1, cross_at=2.0e-6)
    out = tmp_path / "t.md"
    args = [str(out), "--run", str(tmp_path), "--command", "ramps"]
    # no noise run given, or a folder that does not exist: no table
    assert losthreshold.main(args) == 1
    assert losthreshold.main(args + ["--noise-run", str(tmp_path / "none"), "--noise-command", "x"]) == 1
    assert not out.exists()
    # a noise run at one corner only: the other corner's row fails and so does the target
    noise_run(tmp_path / "noise", "tt", 0.4)
    assert losthreshold.main(args + ["--noise-run", str(tmp_path / "noise"), "--noise-command", "x"]) == 1
    assert "| ss_cold | - | - | - | - | - | - | - | - | - | fail: no noise run at this corner |" in out.read_text()
    # a garbled density at a corner: its row fails with the reason
    folder = noise_run(tmp_path / "noise", "ss_cold", 0.4)
    (folder / "n2noise.dat").write_text("frequency n2_density\n1e4 x\n2e4 y\n3e4 z\n")
    assert losthreshold.main(args + ["--noise-run", str(tmp_path / "noise"), "--noise-command", "x"]) == 1
    assert "| ss_cold | - | - | - | - | - | - | - | - | - | fail: " in out.read_text()
    assert isinstance(losthreshold.corner_noise(tmp_path / "noise")["ss_cold"], str)
