"""Light returning after dark (rxmeas/lighton.py): LOS fall time, error-free time, failing records."""

import numpy as np
import pytest

from rxmeas import lighton, lospattern

EVENT = 0.5e-9
BIT = 1e-9
COUNT = 800             # bits in the synthetic record
DELAY = 0.37e-9         # the synthetic chain's delay
SWING = 0.2             # volts a side
PER_BIT = 10


def record(wrong_until=0, los_edges=(), los_high_first=True, invert=False, extra_wrong=(), vdd=1.8):
    """A differential output carrying the PRBS7 bits with DELAY, every bit before `wrong_until` read
    as a one (an offset of twice the swing), plus single wrong bits at `extra_wrong`; LOS as a
    rail-to-rail waveform toggling at the given times."""
    time = np.arange(0.0, EVENT + (COUNT + lighton.MAX_DELAY_UI + 2) * BIT, BIT / PER_BIT)
    bits = lospattern.bits(COUNT + lighton.MAX_DELAY_UI + 2)
    level = np.full(time.size, -SWING)
    for index, bit in enumerate(bits):
        begin = EVENT + index * BIT + DELAY
        inside = (time >= begin) & (time < begin + BIT)
        value = SWING if bit else -SWING
        if index < wrong_until:
            value += 2 * SWING          # every zero reads as a one
        if index in extra_wrong:
            value = -value
        level[inside] = value
    if invert:
        level = -level
    los = np.full(time.size, vdd if los_high_first else 0.0)
    high = los_high_first
    for edge in los_edges:
        high = not high
        los[time >= edge] = vdd if high else 0.0
    return time, los, np.full(time.size, vdd), level


def last_zero_before(index):
    bits = lospattern.bits(index)
    return max(k for k, bit in enumerate(bits) if bit == 0)


def write_run(folder, time, los, vdd, outd, event=EVENT, bit=BIT):
    rows = ["time los vddl outd"] + [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, los, vdd, outd)]
    (folder / "lighton.dat").write_text("\n".join(rows) + "\n")
    (folder / "event.txt").write_text(f"t_event = {event:.6e}\nt_bit = {bit:.6e}\n")


# KNOWN ANSWERS
def test_error_free_time_is_the_start_of_the_clean_tail():
    time, los, vdd, outd = record(wrong_until=300, los_edges=[EVENT + 0.12e-6])
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    expected = (last_zero_before(300) + 1) * BIT
    assert result.error_free_us == pytest.approx(1e6 * expected, abs=1e-6)
    assert result.errors_after == 0
    assert result.clean_us == pytest.approx(1e6 * (result.bits - last_zero_before(300) - 1) * BIT, abs=1e-6)
    assert (result.ones_min, result.zeros_max) == (pytest.approx(SWING), pytest.approx(-SWING))
    assert result.los_fall_us == pytest.approx(0.12, abs=2e-3)
    assert result.los_rises == 0
    # sampled inside the delayed bit, not on its edges
    assert DELAY < result.delay < DELAY + BIT


def test_a_later_single_error_moves_the_error_free_time():
    time, los, vdd, outd = record(wrong_until=100, los_edges=[EVENT + 0.05e-6], extra_wrong=(401,))
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    assert result.error_free_us == pytest.approx(0.402, abs=1e-6)


def test_a_clean_record_is_error_free_from_the_start():
    time, los, vdd, outd = record(los_edges=[EVENT + 0.3e-6])
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    assert result.error_free_us == 0.0
    assert result.clean_us == pytest.approx(1e6 * result.bits * BIT, abs=1e-6)
    assert result.los_fall_us == pytest.approx(0.3, abs=2e-3)


def test_los_fall_time_is_the_last_fall_and_rises_are_counted():
    time, los, vdd, outd = record(los_edges=[EVENT + 0.1e-6, EVENT + 0.2e-6, EVENT + 0.4e-6])
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    assert result.los_fall_us == pytest.approx(0.4, abs=2e-3)
    assert result.los_rises == 1


def test_the_los_threshold_is_half_the_supply():
    time, los, vdd, outd = record()
    los = np.where(time < EVENT + 0.25e-6, 0.9, 0.0)
    fall, _ = lighton.los_figures(time, los, np.full(time.size, 1.71), EVENT)
    assert fall == pytest.approx(0.25, abs=2e-3)
    assert lighton.los_figures(time, los, np.full(time.size, 1.89), EVENT)[0] == lighton.FAIL_US


# FAILING RECORDS
def test_errors_that_never_stop_fail():
    time, los, vdd, outd = record(wrong_until=100, los_edges=[EVENT + 0.1e-6], extra_wrong=(COUNT - 40,))
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    assert result.error_free_us == lighton.FAIL_US
    assert result.errors_after > 0
    assert result.clean_us == 0.0


def test_a_swapped_polarity_fails():
    # every bit wrong: the settled part has no eye, so there is no figure at all
    time, los, vdd, outd = record(los_edges=[EVENT + 0.1e-6], invert=True)
    with pytest.raises(lighton.LightOnError):
        lighton.measure(time, los, vdd, outd, EVENT, BIT)
    # the same record the right way up passes
    assert lighton.measure(time, los, vdd, -outd, EVENT, BIT).error_free_us == 0.0


def test_los_that_never_falls_or_starts_low_fails():
    time, los, vdd, outd = record()
    assert lighton.measure(time, los, vdd, outd, EVENT, BIT).los_fall_us == lighton.FAIL_US
    # low in the dark, and a rise where a fall is wanted
    time, los, vdd, outd = record(los_edges=[EVENT + 0.1e-6], los_high_first=False)
    assert lighton.measure(time, los, vdd, outd, EVENT, BIT).los_fall_us == lighton.FAIL_US
    # falls, then rises again and stays high
    time, los, vdd, outd = record(los_edges=[EVENT + 0.1e-6, EVENT + 0.3e-6])
    result = lighton.measure(time, los, vdd, outd, EVENT, BIT)
    assert result.los_fall_us == lighton.FAIL_US
    assert result.los_rises == 1


def test_a_short_record_is_an_error():
    time, los, vdd, outd = record()
    keep = time < EVENT + 400 * BIT
    with pytest.raises(lighton.LightOnError):
        lighton.measure(time[keep], los[keep], vdd[keep], outd[keep], EVENT, BIT)
    with pytest.raises(lighton.LightOnError):
        lighton.measure(time, los, vdd, outd, time[-1] + 1e-9, BIT)
    with pytest.raises(lighton.LightOnError):
        lighton.measure(time, los, vdd, outd[:-1], EVENT, BIT)


# FILES
def test_figures_from_files(tmp_path, monkeypatch, capsys):
    time, los, vdd, outd = record(wrong_until=200, los_edges=[EVENT + 0.15e-6])
    write_run(tmp_path, time, los, vdd, outd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lighton.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_free_us"]) == pytest.approx(1e6 * (last_zero_before(200) + 1) * BIT, abs=1e-6)
    assert float(printed["los_fall_us"]) == pytest.approx(0.15, abs=2e-3)
    assert float(printed["errors_after"]) == 0


def test_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lighton.main([]) == 1
    time, los, vdd, outd = record(los_edges=[EVENT + 0.15e-6])
    write_run(tmp_path, time, los, vdd, outd)
    (tmp_path / "event.txt").write_text("t_event = soon\n")
    assert lighton.main([]) == 1
    (tmp_path / "event.txt").write_text(f"t_event = {EVENT}\n")
    assert lighton.main([]) == 1
    write_run(tmp_path, time, los, vdd, outd)
    (tmp_path / "lighton.dat").write_text("time los vddl outd\n0 1.8 1.8\n1e-9 1.8 1.8 0.1\n")
    assert lighton.main([]) == 1
    (tmp_path / "lighton.dat").write_text("time los vddl\n0 1.8 1.8\n1e-9 1.8 1.8\n2e-9 1.8 1.8\n")
    assert lighton.main([]) == 1
    assert "lighton:" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert lighton.main([]) == 1


# TABLE (rxmeas/lighttable.py)
from rxmeas import lighttable  # noqa: E402


def corner_run(run, corner, tia_offset, **kwargs):
    """A corner folder whose TIA difference carries the mean step `tia_offset` decaying with 0.3 us."""
    folder = run / "spec" / lighttable.BENCH / corner
    folder.mkdir(parents=True)
    time, los, vdd, outd = record(**kwargs)
    rows = ["time los vddl outd tiad acq"]
    for t, a, b, c in zip(time, los, vdd, outd):
        step = tia_offset * np.exp(-(t - EVENT) / 0.3e-6) if t >= EVENT else 0.0
        rows.append(f"{t:.6e} {a:.6e} {b:.6e} {c:.6e} {step + 0.02 * np.sign(c):.6e} {b:.6e}")
    (folder / "lighton.dat").write_text("\n".join(rows) + "\n")
    (folder / "event.txt").write_text(f"t_event = {EVENT:.6e}\nt_bit = {BIT:.6e}\n")
    return folder


def test_running_mean_of_a_known_signal():
    time = np.linspace(0.0, 10.0, 1001)
    mean = lighttable.running_mean(time, 2.0 * time, 2.0)
    # mean of 2t over [t-2, t] is 2t - 2
    assert np.isnan(mean[time < 2.0 - 1e-9]).all()
    assert mean[time >= 2.0] == pytest.approx(2.0 * time[time >= 2.0] - 2.0, abs=1e-9)


def test_cause_reads_the_step_what_is_left_and_acq():
    time = np.arange(0.0, 1.5e-6, 0.1e-9)
    tiad = np.where(time >= EVENT, 0.05 * np.exp(-(time - EVENT) / 0.3e-6), 0.0)
    acq = np.full(time.size, 1.8)
    vdd = np.full(time.size, 1.8)
    text = lighttable.cause(time, tiad, acq, vdd, EVENT, BIT, 0.3)
    # the mean over the period before t: 0.05 * tau/T * (e^(T/tau) - 1) * e^(-t/tau), largest at t = T
    def mean_at(t):
        return 0.05 * 0.3 / 0.127 * (np.exp(0.127 / 0.3) - 1) * np.exp(-t / 0.3)
    step = 0.05 * 0.3 / 0.127 * (1 - np.exp(-0.127 / 0.3))
    assert f"{1e3 * step:.1f} mV apart" in text
    assert f"had taken {1e3 * (step - mean_at(0.3)):.1f} mV" in text
    assert f"still {1e3 * mean_at(time[-1] * 1e6 - 0.0005):.1f} mV at the end" in text
    assert "ACQ stayed high" in text
    acq[time > 0.2e-6] = 0.0
    assert "ACQ fell" in lighttable.cause(time, tiad, acq, vdd, EVENT, BIT, 0.3)
    assert "never became error-free" in lighttable.cause(time, tiad, acq, vdd, EVENT, BIT, lighton.FAIL_US)


def test_table_lists_every_corner_and_failures(tmp_path):
    corner_run(tmp_path, "tt", 0.03, wrong_until=150, los_edges=[EVENT + 0.05e-6])
    corner_run(tmp_path, "ss_cold", 0.05, wrong_until=250, los_edges=[EVENT + 0.07e-6],
               extra_wrong=(COUNT - 30,))
    broken = corner_run(tmp_path, "ss_hot", 0.05, los_edges=[EVENT + 0.07e-6])
    (broken / "lighton.dat").unlink()
    points = lighttable.points_of(tmp_path)
    text = lighttable.table(points, "signoff sim ...", expected=["tt", "ss_cold", "ss_hot", "ff_cold"])
    assert text.startswith("<!-- Generated by rxmeas/lighttable.py (make light-on)")
    tt = 1e6 * (last_zero_before(150) + 1) * BIT
    assert f"| tt | 0.050 | 0 | {tt:.3f} | 0 |" in text
    assert "| 200 / -200 | pass |" in text
    assert "| ss_cold | 0.070 | 0 | fail |" in text
    assert "| ss_hot | - | - | - | - | - | - | fail:" in text
    assert "| ff_cold | - | - | - | - | - | - | fail: no run folder |" in text
    assert "1 of 4 corners pass." in text


def test_table_of_nothing_fails(tmp_path):
    assert lighttable.main([str(tmp_path / "out.md"), "--run", str(tmp_path), "--command", "x"]) == 1
    assert not (tmp_path / "out.md").exists()
    # asked-for corners with no run at all are listed as failed
    assert lighttable.main([str(tmp_path / "out.md"), "--run", str(tmp_path), "--command", "x",
                            "--corners", "tt,ss_cold"]) == 0
    assert "0 of 2 corners pass." in (tmp_path / "out.md").read_text()
