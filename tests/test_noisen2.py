"""The chain's noise at N2, input-referred for the LOS detector (rxmeas/noisen2.py)."""

import math

import numpy as np
import pytest

from rxmeas import noisen2

F = np.logspace(4, math.log10(3e9), 1001)
# a flat 1 Gb/s NRZ spectrum to 3 GHz holds 1 - 2/(6 pi^2) of the power: the tail beyond 3 b/s
SHARE_TO_3G = 1 - 2 * (1 / (6 * math.pi ** 2))


def write_run(folder, density, zn2, hdet, f=F):
    rows = ["frequency n2_density"] + [f"{x:.8e} {d:.8e}" for x, d in zip(f, density)]
    (folder / noisen2.NOISE).write_text("\n".join(rows) + "\n")
    rows = ["frequency zn2 zn2 hdet hdet"] + [
        f"{x:.8e} {complex(z).real:.8e} {complex(z).imag:.8e} {complex(h).real:.8e} {complex(h).imag:.8e}"
        for x, z, h in zip(f, zn2, hdet)]
    (folder / noisen2.AC).write_text("\n".join(rows) + "\n")
    return folder


def flat(value):
    return np.full(F.size, value)


def test_flat_known_answer(tmp_path):
    # 5 nV/sqrt(Hz) flat to 3 GHz, 18 kohm flat, the detector a gain of 3 at every frequency
    values = noisen2.figures(write_run(tmp_path, flat(5e-9), flat(18e3), flat(3.0)))
    sigma_n2 = 5e-9 * math.sqrt(3e9 - 1e4)
    assert values["sigma_n2"] == pytest.approx(sigma_n2, rel=2e-3)
    assert values["sigma_n2_full"] == pytest.approx(sigma_n2, rel=2e-3)
    assert values["z_sig"] == pytest.approx(18e3 * math.sqrt(SHARE_TO_3G), rel=5e-3)
    assert values["h_sig"] == pytest.approx(3.0, rel=1e-6)
    assert values["sigma_in"] == pytest.approx(sigma_n2 / (18e3 * math.sqrt(SHARE_TO_3G)), rel=5e-3)
    assert values["z_mid"] == pytest.approx(18e3, rel=1e-6)


def test_the_detectors_band_limits_the_noise(tmp_path):
    # the detector passes 1-100 MHz only (gain 1 there, 1e-6 elsewhere): the noise at N2 over its
    # band is that of 99 MHz, and the signal's gain is the sinc^2 weight over the same band
    h = np.where((F >= 1e6) & (F <= 1e8), 1.0, 1e-6)
    values = noisen2.figures(write_run(tmp_path, flat(5e-9), flat(18e3), h))
    share = (2 / 1e9) * np.trapezoid(np.sinc(F[(F >= 1e6) & (F <= 1e8)] / 1e9) ** 2, F[(F >= 1e6) & (F <= 1e8)])
    sigma_r = 5e-9 * math.sqrt(99e6)
    assert values["sigma_in"] == pytest.approx(sigma_r / (18e3 * math.sqrt(share)), rel=0.03)
    # the detector passes share/SHARE_TO_3G of the signal's power: referred to N2 with that gain
    assert values["h_sig"] == pytest.approx(math.sqrt(share / SHARE_TO_3G), rel=0.03)
    assert values["sigma_n2"] == pytest.approx(sigma_r / math.sqrt(share / SHARE_TO_3G), rel=0.03)


def test_gain_and_noise_scale_the_right_way(tmp_path):
    base = noisen2.figures(write_run(tmp_path, flat(5e-9), flat(18e3), flat(3.0)))
    (tmp_path / "b").mkdir()
    doubled_gain = noisen2.figures(write_run(tmp_path / "b", flat(5e-9), flat(36e3), flat(3.0)))
    (tmp_path / "c").mkdir()
    doubled_noise = noisen2.figures(write_run(tmp_path / "c", flat(10e-9), flat(18e3), flat(3.0)))
    assert doubled_gain["sigma_in"] == pytest.approx(base["sigma_in"] / 2, rel=1e-6)
    assert doubled_noise["sigma_in"] == pytest.approx(base["sigma_in"] * 2, rel=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, flat(5e-9), flat(18e3), flat(3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noisen2.main([]) == 0
    out = capsys.readouterr().out
    irn = float(next(line for line in out.splitlines() if line.startswith("irn_n2_ua = ")).split("=")[1])
    assert irn == pytest.approx(1e6 * 5e-9 * math.sqrt(3e9) / (18e3 * math.sqrt(SHARE_TO_3G)), rel=5e-3)


@pytest.mark.parametrize("damage", ["no noise file", "no ac file", "garbled", "no hdet", "short band", "zero gain"])
def test_missing_or_garbled_inputs_fail(tmp_path, monkeypatch, capsys, damage):
    write_run(tmp_path, flat(5e-9), flat(18e3), flat(3.0))
    if damage == "no noise file":
        (tmp_path / noisen2.NOISE).unlink()
    elif damage == "no ac file":
        (tmp_path / noisen2.AC).unlink()
    elif damage == "garbled":
        text = (tmp_path / noisen2.NOISE).read_text().splitlines()
        text[5] = text[5].split()[0] + " nan-ish"
        (tmp_path / noisen2.NOISE).write_text("\n".join(text) + "\n")
    elif damage == "no hdet":
        rows = ["frequency zn2 zn2"] + [f"{x:.8e} 18e3 0" for x in F]
        (tmp_path / noisen2.AC).write_text("\n".join(rows) + "\n")
    elif damage == "short band":
        short = F[F <= 1e9]
        write_run(tmp_path, np.full(short.size, 5e-9), np.full(short.size, 18e3), np.full(short.size, 3.0), f=short)
    elif damage == "zero gain":
        write_run(tmp_path, flat(5e-9), flat(0.0), flat(3.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noisen2.main([]) == 1
    assert "irn_n2_ua" not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noisen2.main([]) == 1
