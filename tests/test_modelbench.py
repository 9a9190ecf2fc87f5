"""The model bench's own arithmetic: parameters from the decks' outputs, and the comparison."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from rxmeas import fit, modelbench, wavefile

F = np.logspace(6, 10.3, 173)
FRONT = fit.FrontEnd(2300.0, -11e9, 2.4e9, 1.2, 1.08e9)
STAGES = [fit.Pole(2.83, 2.1e9), fit.Pole(2.83, 5.6e9), fit.Pole(2.83, 5.5e9),
          fit.Pole(2.83, 7.3e9), fit.Pole(1.2, 9.1e9)]
DROPS = {"la1": 0.296, "la2": 0.299, "la3": 0.299, "la4": 0.299, "buf": 0.199}


def write_complex(path, frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    lines = [f" frequency {names}"]
    for k, f in enumerate(frequency):
        fields = [f"{f:.10e}"]
        for values in vectors.values():
            fields += [f"{values[k].real:.10e}", f"{values[k].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def decks(tmp_path, loop_fc=87e3, onoise=67.8e-3, zmid=180e3):
    """The outputs of the chain, noise and ocl_loop decks for a known chain."""
    chain, noise, ocl = (tmp_path / name for name in ("chain", "noise", "ocl_loop"))
    for folder in (chain, noise, ocl):
        folder.mkdir()
    node = FRONT.response(F)
    nodes = {"vtia": node}
    for name, stage in zip(("vla1", "vla2", "vla3", "vla4", "vbuf"), STAGES):
        node = node * stage.response(F)
        nodes[name] = node
    write_complex(chain / "transfers.dat", F, nodes)
    (chain / "op.txt").write_text("".join(f"drop_{k} = {v}\n" for k, v in DROPS.items()) +
                                  "vcm_out = 1.6\nvdd_local = 1.796\nunbalance_out = 0.0\n")
    (noise / "noise2.txt").write_text(f"onoise_total = {onoise}\n")
    (noise / "zmid.txt").write_text(f"zmid_mid = {zmid}\n")
    # a loop T = T0/(1 + s/wp) of unity-gain frequency loop_fc, through the double-injection
    # probe: with equal ratios Tv = Ti = 2T + 1, (Tv Ti - 1)/(Tv + Ti + 2) = T
    frequency = np.logspace(0, 9, 181)
    t0 = 3000.0
    ratio = 2 * t0 / (1 + 1j * frequency * math.sqrt(t0 ** 2 - 1) / loop_fc) + 1
    write_complex(ocl / "vinj.dat", frequency, {"vdrv": -ratio, "vload": np.ones_like(ratio)})
    write_complex(ocl / "iinj.dat", frequency, {"idrv": -ratio, "iinj": 1 + ratio})
    return chain, noise, ocl


def test_parameters_of_a_known_chain(tmp_path):
    params, figures = modelbench.fit_parameters(*decks(tmp_path))
    assert params["FE_ZT_OHM"] == pytest.approx(2300.0, rel=1e-3)
    assert params["FE_FP_HZ"] == pytest.approx(2.4e9, rel=1e-3)
    assert params["FE_Q"] == pytest.approx(1.2, rel=1e-3)
    assert params["FE_FR_HZ"] == pytest.approx(1.08e9, rel=1e-3)
    assert params["FE_FZ_HZ"] == pytest.approx(-11e9, rel=1e-2)
    for name, stage in zip(modelbench.STAGES, STAGES):
        assert params[f"{name}_GAIN"] == pytest.approx(stage.gain, rel=1e-3)
        assert params[f"{name}_FP_HZ"] == pytest.approx(stage.fp_hz, rel=1e-3)
    # LA1 is driven without bound and limits at its full swing; the buffer, driven by LA4's
    # swing through a gain of 1.2, reaches its own there
    assert params["LA1_LIM_V"] == pytest.approx(2 * 0.296, rel=1e-9)
    limit = params["BUF_LIM_V"]
    assert limit * math.tanh(1.2 * 2 * 0.299 / limit) == pytest.approx(2 * 0.199, rel=1e-6)
    assert params["BUF_VCM_V"] == 1.6
    assert params["HP_F_HZ"] == pytest.approx(87e3, rel=0.01)
    assert params["IRN_A"] == pytest.approx(67.8e-3 / 180e3, rel=1e-9)
    assert figures["bw_model_mhz"] == pytest.approx(figures["bw_tr_mhz"], rel=1e-3)
    assert figures["fe_misfit_db"] < 0.01


def test_high_pass_corner_follows_the_loop(tmp_path):
    params, _ = modelbench.fit_parameters(*decks(tmp_path, loop_fc=25e6))
    assert params["HP_F_HZ"] == pytest.approx(25e6, rel=0.01)


def test_missing_drop_fails(tmp_path):
    chain, noise, ocl = decks(tmp_path)
    (chain / "op.txt").write_text("drop_la1 = 0.3\nvcm_out = 1.6\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_parameters(chain, noise, ocl)


def test_garbled_transfer_fails(tmp_path):
    chain, noise, ocl = decks(tmp_path)
    lines = (chain / "transfers.dat").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 3)
    (chain / "transfers.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(wavefile.WaveError):
        modelbench.fit_parameters(chain, noise, ocl)


def test_missing_noise_fails(tmp_path):
    chain, noise, ocl = decks(tmp_path)
    (noise / "noise2.txt").unlink()
    with pytest.raises(Exception):
        modelbench.fit_parameters(chain, noise, ocl)


def eye(opening, dj=0.01, swing=0.8, errors=0):
    return SimpleNamespace(opening=opening, dj_ui=dj, swing=swing, errors=errors,
                           opening_pct=100 * opening / swing)


@pytest.mark.parametrize("model_mv, expected", [(720.0, 10.0), (880.0, 10.0), (400.0, 50.0)])
def test_eye_error_is_relative_and_unsigned(model_mv, expected):
    model = {"limited": eye(model_mv / 1e3), "linear": None, "long": None, "sens": None}
    figures = modelbench.comparison(model, {"eye": eye(0.8), "eye_linear": None})
    assert figures["eye_error_pct"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model_dj, tr_dj", [(0.02, 0.05), (0.05, 0.02)])
def test_linear_dj_difference_in_both_orders(model_dj, tr_dj):
    model = {"limited": None, "linear": eye(0.17, model_dj, 0.18), "long": None, "sens": None}
    figures = modelbench.comparison(model, {"eye": None, "eye_linear": eye(0.16, tr_dj, 0.18)})
    assert figures["lin_dj_error_ui"] == pytest.approx(0.03, rel=1e-9)
    assert figures["lin_error_pct"] == pytest.approx(6.25, rel=1e-9)
    assert "eye_error_pct" not in figures and "lin_swing_ratio" not in figures


def test_a_missing_eye_leaves_its_figures_out():
    model = {"limited": eye(0.79), "linear": eye(0.17), "long": eye(0.75), "sens": None}
    figures = modelbench.comparison(model, {"eye": None, "eye_linear": eye(0.17, swing=0.18)})
    assert "eye_error_pct" not in figures
    assert "sens_uapp" not in figures
    assert figures["eye_long_pct"] == pytest.approx(93.75)


def test_long_pattern_starts_with_the_all_ones_state():
    bits = modelbench.long_bits(1000)
    assert len(bits) == 1000
    assert bits[:31] == [1] * 31 and bits[31] == 0
    # the longest run of ones in PRBS31 is the state's own 31
    runs = "".join(map(str, bits)).split("0")
    assert max(len(run) for run in runs) == 31


def test_deck_with_a_line_to_replace_that_is_absent_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.deck_text("bench/eye.sp", "* header", "/nonexistent/cells.spice",
                             {".include nowhere.inc": ".include here.inc"})


def test_deck_keeps_its_title_first_and_takes_the_header_and_netlist():
    text = modelbench.deck_text("bench/noise.sp", "* HEADER LINE", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("rxafe chain noise")
    assert lines[1] == "* HEADER LINE" and lines[2] == ".include /run/cells.spice"
    assert "$ROOT" not in text
