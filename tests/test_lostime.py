"""LOS event times (rxmeas/lostime.py) and the event patterns (rxmeas/lospattern.py)."""

import numpy as np
import pytest

from rxmeas import lospattern, lostime, pattern

EVENT = 50e-9
WINDOW = 0.6e-6


def waveform(edges, start_high, stop=EVENT + WINDOW + 10e-9, vdd=1.8, step=1e-9):
    """LOS as a rail-to-rail waveform with 100 ps edges at the given times."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.size, vdd if start_high else 0.0)
    high = start_high
    for edge in edges:
        high = not high
        level[time >= edge] = vdd if high else 0.0
    return time, level, np.full(time.size, vdd)


def write_run(folder, time, los, vdd, event=EVENT, window=WINDOW):
    rows = ["time los vddl"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, los, vdd)]
    (folder / "los.dat").write_text("\n".join(rows) + "\n")
    (folder / "event.txt").write_text(f"t_event = {event:.6e}\nt_window = {window:.6e}\n")


# KNOWN ANSWERS
def test_deassert_time_is_the_first_fall_after_the_event():
    time, los, vdd = waveform([EVENT + 0.2e-6], start_high=True)
    deassert, rises = lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)
    assert deassert == pytest.approx(0.2, abs=2e-3)
    assert rises == 0


def test_assert_time_is_the_first_rise_after_the_event():
    time, los, vdd = waveform([EVENT + 0.35e-6], start_high=False)
    assert_us, falls = lostime.event_figures("assert", time, los, vdd, EVENT, WINDOW)
    assert assert_us == pytest.approx(0.35, abs=2e-3)
    assert falls == 0


def test_a_rise_after_the_fall_is_counted():
    time, los, vdd = waveform([EVENT + 0.1e-6, EVENT + 0.5e-6], start_high=True)
    deassert, rises = lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)
    assert deassert == pytest.approx(0.1, abs=2e-3)
    assert rises == 1


def test_the_threshold_is_half_the_supply_of_each_sample():
    time = np.linspace(0.0, EVENT + WINDOW + 10e-9, 2001)
    los = np.full(time.size, 0.9)
    los[time >= EVENT + 0.3e-6] = 0.0
    # 0.9 V is high against 1.71 V and low against 1.89 V
    low_supply = np.full(time.size, 1.71)
    high_supply = np.full(time.size, 1.89)
    deassert, _ = lostime.event_figures("deassert", time, los, low_supply, EVENT, WINDOW)
    assert deassert == pytest.approx(0.3, abs=2e-3)
    assert lostime.event_figures("deassert", time, los, high_supply, EVENT, WINDOW)[0] == lostime.FAIL_US


# FAILING CASES
def test_no_move_within_the_window_fails():
    time, los, vdd = waveform([EVENT + 0.61e-6], start_high=True, stop=EVENT + 0.7e-6)
    assert lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)[0] == lostime.FAIL_US
    time, los, vdd = waveform([], start_high=True)
    assert lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)[0] == lostime.FAIL_US


def test_wrong_level_at_the_event_fails():
    # already low before the signal starts: the detector read something that is not there
    time, los, vdd = waveform([EVENT - 10e-9], start_high=True)
    assert lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)[0] == lostime.FAIL_US
    time, los, vdd = waveform([EVENT + 0.2e-6], start_high=True)
    assert lostime.event_figures("assert", time, los, vdd, EVENT, WINDOW)[0] == lostime.FAIL_US


def test_a_swapped_edge_fails():
    # a rise where a fall is wanted, from the right starting level
    time, los, vdd = waveform([EVENT + 0.1e-6, EVENT + 0.2e-6], start_high=False)
    assert lostime.event_figures("assert", time, los, vdd, EVENT, WINDOW)[0] == pytest.approx(0.1, abs=2e-3)
    assert lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)[0] == lostime.FAIL_US


def test_a_waveform_that_stops_early_is_an_error():
    time, los, vdd = waveform([EVENT + 0.1e-6], start_high=True, stop=EVENT + 0.3e-6)
    with pytest.raises(lostime.LosError):
        lostime.event_figures("deassert", time, los, vdd, EVENT, WINDOW)
    with pytest.raises(lostime.LosError):
        lostime.event_figures("deassert", time, los, vdd, 2 * WINDOW, WINDOW)


# FILES
def test_figures_from_files(tmp_path):
    time, los, vdd = waveform([EVENT + 0.25e-6], start_high=True)
    write_run(tmp_path, time, los, vdd)
    result = lostime.figures(tmp_path, "deassert")
    assert result["deassert_us"] == pytest.approx(0.25, abs=2e-3)
    assert result["rises"] == 0


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(Exception):
        lostime.figures(tmp_path, "assert")
    time, los, vdd = waveform([EVENT + 0.25e-6], start_high=False)
    write_run(tmp_path, time, los, vdd)
    (tmp_path / "event.txt").write_text("t_event = soon\n")
    with pytest.raises(lostime.LosError):
        lostime.figures(tmp_path, "assert")
    (tmp_path / "event.txt").write_text(f"t_event = {EVENT}\n")
    with pytest.raises(lostime.LosError):
        lostime.figures(tmp_path, "assert")
    write_run(tmp_path, time, los, vdd)
    (tmp_path / "los.dat").write_text("time los vddl\n0 1.8\n1e-9 1.8 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lostime.main(["assert"]) == 1
    assert "lostime:" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert lostime.main(["assert"]) == 1


# PATTERNS
def test_event_levels():
    deassert = lospattern.levels(lospattern.EVENTS["deassert"])
    assert np.allclose(sorted(set(deassert[:500])), [7.5e-6, 12.5e-6])
    assert np.allclose(deassert[500:531], 12.5e-6)
    assert min(deassert[531:540]) == pytest.approx(7.5e-6)
    light_off = lospattern.levels(lospattern.EVENTS["light_off"])
    at = lospattern.EVENTS["light_off"].at
    assert set(light_off[:at]) == {0.0, 20e-6}
    assert set(light_off[at:]) == {0.0}
    low = lospattern.levels(lospattern.EVENTS["assert"])
    assert np.allclose(sorted(set(low[at:])), [9.4e-6, 10.6e-6])


def test_event_pattern_is_prbs7_and_starts_at_the_mean():
    bits = lospattern.bits(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    points = lospattern.pwl_points(lospattern.EVENTS["assert"])
    assert points[0] == (0.0, lospattern.MEAN)
    assert points[1][0] == pytest.approx(pattern.START - pattern.EDGE / 2)
    event = lospattern.EVENTS["assert"]
    assert lospattern.event_time(event) == pytest.approx(pattern.START + 100e-9)
    text = lospattern.include_text("assert")
    assert f".param t_event={pattern.START + 100e-9:.4e}" in text
    assert f".param t_window={lospattern.WINDOW:.4e}" in text


# MISMATCH TABLE
from rxmeas import lostable  # noqa: E402


def sample_folder(run, bench, corner, sample, edges, start_high):
    folder = run / "spec" / bench / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    time, los, vdd = waveform(edges, start_high=start_high)
    write_run(folder, time, los, vdd)
    return folder


@pytest.mark.parametrize("slow_first", [True, False])
def test_table_picks_the_longest_sample_in_both_orders(tmp_path, slow_first):
    times = [0.42, 0.12] if slow_first else [0.12, 0.42]
    for sample, delay in enumerate(times, start=1):
        sample_folder(tmp_path, "los_assert", "ss_cold", sample, [EVENT + delay * 1e-6], False)
    points = lostable.sample_points(tmp_path)
    slow = lostable.worst(points, "los_assert")
    assert slow["time_us"] == pytest.approx(0.42, abs=2e-3)
    assert slow["sample"] == (1 if slow_first else 2)
    assert all(lostable.passes(point) for point in points)


def test_table_lists_failures(tmp_path):
    sample_folder(tmp_path, "los_deassert", "ff_cold", 1, [EVENT + 0.2e-6], True)
    # too slow, and one that rises again after the 31-bit run
    sample_folder(tmp_path, "los_deassert", "ff_cold", 2, [EVENT + 0.55e-6], True)
    sample_folder(tmp_path, "los_deassert", "ff_cold", 3, [EVENT + 0.1e-6, EVENT + 0.5e-6], True)
    broken = sample_folder(tmp_path, "los_deassert", "ss_cold", 1, [EVENT + 0.1e-6], True)
    (broken / "los.dat").unlink()
    points = lostable.sample_points(tmp_path)
    text = lostable.table(points, ["signoff sim ..."])
    assert text.count("| pass |") == 1
    assert "1 of 4 samples pass." in text
    assert "| los_deassert | ff_cold | 3 | 0.100 | 1 | fail |" in text
    assert "| los_deassert | ss_cold | 1 | - | - | fail:" in text
    assert "Longest los_deassert: no result (ss_cold, sample 1)." in text


def test_table_of_nothing_fails(tmp_path):
    with pytest.raises(lostable.TableError):
        lostable.sample_points(tmp_path)
    assert lostable.main([str(tmp_path / "out.md"), "--run", str(tmp_path), "--command", "x"]) == 1
    assert not (tmp_path / "out.md").exists()


def test_unit_pattern_repeats_seamlessly():
    text = lospattern.unit_pattern_text()
    points = [tuple(float(x) for x in line[2:].split()) for line in text.splitlines() if line.startswith("+ ") and not line.startswith("+ )")]
    assert points[0][0] == 0.0 and points[-1][0] == pytest.approx(127e-9)
    # the value at the end of the period is the one it starts from, so r=0 joins without a step
    assert points[0][1] == points[-1][1]
    assert {value for _, value in points} == {-1.0, 1.0}
    assert text.rstrip().endswith(") r=0")
    assert lospattern.ramp_duration() == pytest.approx(
        20 * np.log10(lospattern.RAMP_HIGH / lospattern.RAMP_LOW) / lospattern.RAMP_DB_PER_US * 1e-6)
