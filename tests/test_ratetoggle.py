import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from rxmeas import eye, pattern, ratetoggle

UI = 1e-9
START = pattern.START
BITS = pattern.bits()
FIRST = pattern.PREAMBLE
# RATE edges 0.6 UI into bits 40 and 90: after those bits' starts but before their sampling
# instants (0.8 UI with the waveform below), so a window counted on bit starts reads differently
UP = START + 40.6 * UI
DOWN = START + 90.6 * UI
RAMP = 100e-12
VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]


def corners(levels, delay=0.3 * UI, edge=0.2 * UI):
    """Corner points of a piecewise-linear NRZ: bit k holds levels[k], its edge centred
    delay after its start, so the eye centre is at delay + UI/2."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            centre = START + k * UI + delay
            points += [(centre - edge / 2, levels[k - 1]), (centre + edge / 2, levels[k])]
    points.append((START + (len(levels) + 4) * UI, levels[-1]))
    return np.array(points)


def rate_corners(edges=(UP, DOWN), start_high=False, end=None):
    end = end or START + (len(BITS) + 4) * UI
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for edge in edges:
        new = 0.0 if level else VDD
        points += [(edge - RAMP / 2, level), (edge + RAMP / 2, new)]
        level = new
    points.append((end, level))
    return np.array(points)


def signals(levels, edges=(UP, DOWN), start_high=False):
    data, rate = corners(levels), rate_corners(edges, start_high)
    time = np.union1d(data[:, 0], rate[:, 0])
    return time, np.interp(time, data[:, 0], data[:, 1]), np.interp(time, rate[:, 0], rate[:, 1])


def clean():
    return [0.2 if bit else -0.2 for bit in BITS]


def flipped(*indices):
    levels = clean()
    for index in indices:
        levels[index] = -levels[index]
    return levels


def figures(levels, **kwargs):
    time, outd, rate = signals(levels, **kwargs)
    return ratetoggle.figures(time, outd, rate, BITS, UI, START, FIRST)


# RATE EDGES
def test_edges_known_answer():
    time, _, rate = signals(clean())
    up, down = ratetoggle.rate_edges(time, rate)
    assert up == pytest.approx(UP, abs=1e-15)
    assert down == pytest.approx(DOWN, abs=1e-15)


@pytest.mark.parametrize("edges, start_high", [
    ((), False),                          # never toggles
    ((UP,), False),                       # rises and stays high
    ((UP, DOWN, DOWN + 10 * UI), False),  # three edges
    ((UP, DOWN), True),                   # high -> low -> high, the wrong phase
])
def test_wrong_toggles_fail(edges, start_high):
    time, _, rate = signals(clean(), edges=edges, start_high=start_high)
    with pytest.raises(ratetoggle.ToggleError):
        ratetoggle.rate_edges(time, rate)


def test_small_rate_swing_fails():
    time, _, rate = signals(clean())
    with pytest.raises(ratetoggle.ToggleError, match="does not toggle"):
        ratetoggle.rate_edges(time, 0.1 * rate)


def test_edge_outside_the_measured_bits_fails():
    with pytest.raises(ratetoggle.ToggleError, match="outside the measured bits"):
        figures(clean(), edges=(START + 10 * UI, DOWN))
    with pytest.raises(ratetoggle.ToggleError, match="outside the measured bits"):
        figures(clean(), edges=(UP, START + (len(BITS) - 3) * UI))


# ERRORS OUTSIDE THE WINDOWS
def test_clean_toggle():
    result = figures(clean())
    assert result["errors"] == 0 and result["errors_all"] == 0
    assert result["excluded_bits"] == 2 * ratetoggle.WINDOW_UI
    assert result["opening_mv"] == pytest.approx(400, rel=1e-3)
    assert result["rate_up_ns"] == pytest.approx(UP * 1e9)
    assert result["rate_down_ns"] == pytest.approx(DOWN * 1e9)


# sampling instants are bit start + 0.8 UI, edges at +0.6 UI of bits 40 and 90: the windows hold
# bits 40..44 and 90..94 exactly
@pytest.mark.parametrize("bit, errors", [
    (39, 1), (40, 0), (44, 0), (45, 1),
    (89, 1), (90, 0), (94, 0), (95, 1),
])
def test_a_wrong_bit_at_each_window_end(bit, errors):
    result = figures(flipped(bit))
    assert result["errors"] == errors
    assert result["errors_all"] == 1
    assert result["excluded_bits"] == 10


def test_wrong_bits_after_both_edges_add():
    result = figures(flipped(42, 47, 92, 99))
    assert result["errors"] == 2
    assert result["errors_all"] == 4


@pytest.mark.parametrize("weak_one_first", [True, False])
def test_opening_is_the_worst_outside_the_windows(weak_one_first):
    levels = clean()
    first_one = next(k for k in range(50, 80) if BITS[k])
    first_zero = next(k for k in range(50, 80) if not BITS[k])
    late_one = next(k for k in range(100, 130) if BITS[k])
    late_zero = next(k for k in range(100, 130) if not BITS[k])
    one, zero = (first_one, late_zero) if weak_one_first else (late_one, first_zero)
    levels[one] = 0.05
    levels[zero] = -0.12
    # weaker still, but inside the windows
    levels[next(k for k in range(40, 45) if BITS[k])] = 0.01
    levels[next(k for k in range(90, 95) if not BITS[k])] = -0.01
    result = figures(levels)
    assert result["opening_mv"] == pytest.approx(170, rel=1e-3)
    assert result["errors"] == 0


def test_guard_keeps_a_boundary_error_from_moving_the_phase():
    # without the guard the phase slides 0.2 UI early, where bit 45 falls into the window
    time, outd, rate = signals(flipped(45))
    windows = [(UP, UP + 5 * UI), (DOWN, DOWN + 5 * UI)]
    bare = eye.measure_outside(time, outd, BITS, UI, START, FIRST, windows)
    guarded = eye.measure_outside(time, outd, BITS, UI, START, FIRST, windows, guard=UI)
    assert bare.errors == 0
    assert guarded.errors == 1
    assert guarded.delay == pytest.approx(0.8 * UI, abs=0.05 * UI)


def test_empty_window_fails():
    time, outd, _ = signals(clean())
    with pytest.raises(eye.EyeError):
        eye.measure_outside(time, outd, BITS, UI, START, FIRST, [(UP, UP)])


# THE DECK'S RATE SOURCE
def pwl_of(text):
    rows = re.findall(r"^\+ (\S+) (\S+)$", text, flags=re.M)
    return np.array([[float(t), VDD if level == "{vdd}" else float(level)] for t, level in rows])


def test_include_edges_at_bit_starts():
    points = pwl_of(ratetoggle.include_text())
    assert points[0].tolist() == [0.0, 0.0]
    assert np.allclose(np.diff(points[1:, 0])[0::2], ratetoggle.EDGE)
    up, down = ratetoggle.rate_edges(points[:, 0], points[:, 1])
    assert up == pytest.approx(START + ratetoggle.UP_BIT * UI, abs=1e-15)
    assert down == pytest.approx(START + ratetoggle.DOWN_BIT * UI, abs=1e-15)
    assert FIRST < ratetoggle.UP_BIT and ratetoggle.DOWN_BIT + ratetoggle.WINDOW_UI < len(BITS)


def test_committed_include_is_current():
    assert (ROOT / "bench" / "rate_toggle.inc").read_text() == ratetoggle.include_text()


# THE POST SCRIPT
def run_main(tmp_path, monkeypatch, capsys, case=None):
    if case:
        shutil.copy(CASES / case, tmp_path / "toggle.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = ratetoggle.main([])
    return code, capsys.readouterr().out


def test_main_known_case(tmp_path, monkeypatch, capsys):
    # bits 42 and 92 wrong inside the windows, 47 and 99 outside
    code, out = run_main(tmp_path, monkeypatch, capsys, "rate_toggle_known.dat")
    assert code == 0
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["errors"]) == 2
    assert float(values["errors_all"]) == 4
    assert float(values["excluded_bits"]) == 10


@pytest.mark.parametrize("case", [None, "rate_garbled.dat", "rate_no_toggle.dat", "rate_no_rate_column.dat"])
def test_main_bad_input_fails(tmp_path, monkeypatch, capsys, case):
    code, out = run_main(tmp_path, monkeypatch, capsys, case)
    assert code == 1
    assert "errors" not in out


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ratetoggle.main([]) == 1
    assert "errors" not in capsys.readouterr().out
