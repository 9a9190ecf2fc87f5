import math
import shutil

import numpy as np
import pytest
from conftest import CASES

from rxmeas import plots


# VALUES OF A RUN

def test_values_of_a_row():
    rows = plots.read_values(CASES / "values_known.csv")
    assert plots.row_values(rows, "bandwidth") == {"tt": pytest.approx(1005.16), "ss_hot": pytest.approx(880.5)}
    assert plots.row_values(rows, "noise")["tt"] == pytest.approx(0.385223)


def test_a_row_that_is_not_there_fails():
    rows = plots.read_values(CASES / "values_known.csv")
    with pytest.raises(plots.PlotError):
        plots.row_values(rows, "jitter")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_no_header.csv", "no_such_values.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / name)


def test_figures_of_a_log(tmp_path):
    shutil.copy(CASES / "run_known.log", tmp_path / "run.log")
    figures = plots.read_figures(tmp_path, ["power_mw", "icorr_ua", "tia_mv"])
    assert figures == {"power_mw": pytest.approx(15.0428), "icorr_ua": pytest.approx(9.87654),
                       "tia_mv": pytest.approx(-0.5)}


@pytest.mark.parametrize("name", ["out_mv", "pavg", "vos_mv"])
def test_a_figure_not_finite_or_not_printed_fails(tmp_path, name):
    # out_mv is nan, pavg is a meas line and not a figure, vos_mv is absent
    shutil.copy(CASES / "run_known.log", tmp_path / "run.log")
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path, [name])


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path, ["vos_mv"])


# NOISE DENSITY

F_NOISE = np.logspace(4, 9, 41)


def test_density_of_a_flat_transimpedance():
    zt = np.full(F_NOISE.size, 3e4 + 4e4j)                  # |Z_T| = 50 kohm
    density = plots.input_density(F_NOISE, np.full(F_NOISE.size, 1e-6), F_NOISE, zt)
    assert np.allclose(density, 2e-11)


def test_density_on_another_grid():
    # |Z_T| rising as f on a grid of its own: log-log interpolation is exact
    f_z = np.logspace(3.9, 9.1, 17)
    density = plots.input_density(F_NOISE, 1e-6 * F_NOISE / 1e6, f_z, 1e5 * f_z / 1e6)
    assert np.allclose(density, 1e-11, rtol=1e-9)


def test_density_outside_the_transimpedance_curve_fails():
    f_z = np.logspace(5, 9, 17)
    with pytest.raises(plots.PlotError):
        plots.input_density(F_NOISE, np.ones(F_NOISE.size), f_z, np.ones(f_z.size))


@pytest.mark.parametrize("broken", ["zero", "length"])
def test_density_of_a_broken_curve_fails(broken):
    zt = np.ones(F_NOISE.size)
    onoise = np.ones(F_NOISE.size)
    if broken == "zero":
        zt[3] = 0
    else:
        onoise = onoise[:-1]
    with pytest.raises(plots.PlotError):
        plots.input_density(F_NOISE, onoise, F_NOISE, zt)


def test_density_against_the_simulators_own():
    density = np.full(5, 7e-12)
    assert plots.check_density(density, density * 1.01) < 0.011
    with pytest.raises(plots.PlotError):
        plots.check_density(density, density * 2)


def test_rms_of_a_white_density():
    frequency = np.linspace(0, 1e9, 101)
    assert plots.rms_over(frequency, np.full(frequency.size, 1e-8), 0, 1e9) == pytest.approx(1e-8 * np.sqrt(1e9))
    assert plots.rms_over(frequency, np.full(frequency.size, 1e-8), 0, 2.5e8) == pytest.approx(1e-8 * np.sqrt(2.5e8))


def test_midband_and_the_rows_figure():
    assert plots.zt_at(F_NOISE, 1e5 * F_NOISE / 1e6, 1e7) == pytest.approx(1e6)
    assert plots.check_rms(0.3854e-6, 0.3852e-6) == pytest.approx(0.3854e-6)
    with pytest.raises(plots.PlotError):
        plots.check_rms(0.77e-6, 0.385e-6)
    with pytest.raises(plots.PlotError):
        plots.zt_at(F_NOISE, np.ones(F_NOISE.size), 1e10)


# EYES AND OFFSET

@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_eye_in_both_orders(order):
    table = {"ss_hot": (700.0, 0.001), "ff_cold": (780.0, 0.002)}
    assert plots.worst_eye({corner: table[corner] for corner in order}) == "ss_hot"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_openings_pick_the_larger_jitter(order):
    table = {"a": (700.0, 0.001), "b": (700.0, 0.003)}
    assert plots.worst_eye({corner: table[corner] for corner in order}) == "b"


def test_no_eye_fails():
    with pytest.raises(plots.PlotError):
        plots.worst_eye({})


def test_offset_statistics():
    mean, sigma, bound = plots.offset_statistics([1.0, 3.0, -2.0, 6.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(np.sqrt(34 / 3))
    assert bound == pytest.approx(2.0 + 3 * np.sqrt(34 / 3))
    # a negative mean takes the lower end
    assert plots.offset_statistics([-1.0, -3.0, 2.0, -6.0])[2] == pytest.approx(bound)
    with pytest.raises(plots.PlotError):
        plots.offset_statistics([1.0])


# OVERLOAD SWEEP

@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("1meg", 1e6), ("0.0", 0.0), ("1e-6", 1e-6),
                                         ("500U", 500e-6), ("2.5m", 2.5e-3)])
def test_spice_numbers(text, value):
    assert plots.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["20x", "u", "1,5u", ""])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(plots.PlotError):
        plots.spice_number(text)


def test_deck_parameter(tmp_path):
    (tmp_path / "run.sp").write_text(".param ihigh=140u\n.param ilow=0.0\n* deck\n.param ihigh=140u\n")
    assert plots.deck_parameter(tmp_path, "ihigh") == pytest.approx(140e-6)
    (tmp_path / "run.sp").write_text(".param ihigh=140u\n.param ihigh=160u\n")
    with pytest.raises(plots.PlotError):
        plots.deck_parameter(tmp_path, "ihigh")
    with pytest.raises(plots.PlotError):
        plots.deck_parameter(tmp_path, "ilow")


def point(amplitude, errors, dj=0.01):
    return {"amplitude": amplitude, "errors": errors, "dj_ui": dj}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_passing_amplitude_in_both_orders(reverse):
    points = [point(20e-6, 0), point(100e-6, 0), point(160e-6, 0), point(180e-6, 12), point(500e-6, 0)]
    if reverse:
        points = points[::-1]
    # 500 uA passing again does not count: 180 uA fails below it
    assert plots.largest_passing(points) == (160e-6, 180e-6)


def test_jitter_and_failed_runs_fail_a_point():
    points = [point(20e-6, 0), point(50e-6, 0, dj=0.25), point(100e-6, 0)]
    assert plots.largest_passing(points) == (20e-6, 50e-6)
    points = [point(20e-6, 0), {"amplitude": 50e-6, "note": "no eye"}]
    assert plots.largest_passing(points) == (20e-6, 50e-6)
    assert plots.largest_passing([point(20e-6, 3)]) == (None, 20e-6)
    with pytest.raises(plots.PlotError):
        plots.largest_passing([])


def test_a_missing_run_fails(tmp_path):
    for kind in ("eye", "ac", "noise", "offset", "startup", "overload", "overload-mismatch"):
        assert plots.main([kind, str(tmp_path / "x.png"), "--run", str(tmp_path / "none"),
                           "--command", "signoff sim"]) == 1


def offset_run(tmp_path, values):
    for number, value in values.items():
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"vend = 1\nvos_mv = {value}\n")
    return tmp_path


def test_offset_samples_in_their_order(tmp_path):
    run = offset_run(tmp_path, {10: "-2.5", 2: "1.25", 1: "0.5"})
    assert plots.offset_samples(run) == {1: 0.5, 2: 1.25, 10: -2.5}


def test_an_offset_sample_without_its_figure_fails(tmp_path):
    run = offset_run(tmp_path, {1: "0.5", 2: "garbled"})
    with pytest.raises(plots.PlotError):
        plots.offset_samples(run)


# OVERLOAD SWEEP UNDER MISMATCH

def run_point(amplitude, sample, errors=0, dj=0.01, icorr=79.2):
    return {"amplitude": amplitude, "sample": sample, "errors": errors, "dj_ui": dj, "icorr_ua": icorr,
            "opening_pct": 100.0, "opening_mv": 812.0, "swing_mv": 812.0, "tia_mv": 1.0, "out_mv": 1.0}


def sweep(amplitudes, samples=(1, 2, 3), nominal=True, **failing):
    """Runs at each amplitude; failing maps 'a<uA>_s<sample>' to the changes of that run."""
    points = []
    for amplitude in amplitudes:
        for sample in ([None] if nominal else []) + list(samples):
            point = run_point(amplitude * 1e-6, sample)
            point.update(failing.get(f"a{amplitude}_s{sample}", {}))
            points.append(point)
    return points


AMPLITUDES = (20, 200, 240, 250, 260, 270, 280)


@pytest.mark.parametrize("name, sample", [("tt_ihigh_20u_ilow_0.0", None), ("tt_ihigh_20u_ilow_0.0_sample_3", 3),
                                          ("tt_sample_12", 12), ("tt_ihigh_20u_sample_x", None)])
def test_sample_of_a_run_folder(name, sample):
    assert plots.sample_of(name) == sample


def test_overload_under_mismatch_known_answer():
    # sample 2 passes to 240 uA and fails at 250 uA by its jitter; the others pass to 270 uA
    points = sweep(AMPLITUDES, a250_s2={"dj_ui": 0.21}, a260_s2={"dj_ui": 0.22}, a280_s1={"dj_ui": 0.201},
                   a280_s2={"dj_ui": 0.23}, a280_s3={"dj_ui": 0.205}, a280_sNone={"dj_ui": 0.202})
    text, best, first_fail = plots.mismatch_section(points, "signoff sim x")
    assert (best, first_fail) == (pytest.approx(240e-6), pytest.approx(250e-6))
    assert "every smaller amplitude passing in every sample: 240 uA pp; at the next amplitude run, " \
           "250 uA pp, sample 2 fails." in text
    assert "| 250 | 2 | 0.2100, 2 | 79.2, 1 | fail |" in text
    assert "| 280 | nominal, 1, 2, 3 | 0.2300, 2 | 79.2, 1 | fail |" in text
    # every run is listed, failures too: 7 amplitudes of the nominal run and three samples
    assert text.count("| 812 | 812 |") == 28
    assert "| 260 | 2 | 0 | 100.0 | 812 | 812 | 0.2200 | 79.2 | 1.0 | 1.0 | fail |" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_a_sample_failing_lower_than_the_others_in_both_orders(reverse):
    # sample 3 has bit errors at 200 uA, the others pass to 270 uA; listed first, then last
    points = sweep(AMPLITUDES, nominal=False, a200_s3={"errors": 4}, a280_s1={"errors": 1},
                   a280_s2={"errors": 1}, a280_s3={"errors": 1})
    points.sort(key=lambda point: point["sample"] != 3)
    if reverse:
        points = points[::-1]
    _, rows = plots.by_amplitude(points)
    assert plots.largest_passing(rows, plots.amplitude_passes) == (pytest.approx(20e-6), pytest.approx(200e-6))
    assert [row["failing"] for row in rows] == [[], [3], [], [], [], [], [1, 2, 3]]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_jitter_and_correction_in_both_orders(reverse):
    points = sweep([240], a240_s1={"dj_ui": 0.12, "icorr_ua": 60.0}, a240_s2={"dj_ui": 0.19, "icorr_ua": -79.2},
                   a240_s3={"dj_ui": 0.15, "icorr_ua": 70.0}, a240_sNone={"dj_ui": 0.195, "icorr_ua": 79.0})
    if reverse:
        points = points[::-1]
    _, (row,) = plots.by_amplitude(points)
    # the worst DJ is taken over the samples, the nominal run standing beside them in the table
    assert row["worst_dj"]["sample"] == 2
    assert row["worst_icorr"]["sample"] == 2
    assert [point["sample"] for point in row["runs"]] == [None, 1, 2, 3]


def test_a_run_without_an_eye_is_the_worst_and_fails():
    points = sweep([20, 200])
    broken = next(point for point in points if math.isclose(point["amplitude"], 200e-6) and point["sample"] == 1)
    for name in ("errors", "dj_ui", "opening_pct", "opening_mv", "swing_mv"):
        del broken[name]
    broken["note"] = "eye.dat: no such file"
    text, best, first_fail = plots.mismatch_section(points, "signoff sim x")
    assert (best, first_fail) == (pytest.approx(20e-6), pytest.approx(200e-6))
    assert "| 200 | 1 | -, 1 |" in text
    assert "| 200 | 1 | - | - | - | - | - | 79.2 | 1.0 | 1.0 | fail (eye.dat: no such file) |" in text


def test_a_sample_missing_at_one_amplitude_fails_it():
    points = [point for point in sweep([20, 200, 240])
              if not (math.isclose(point["amplitude"], 200e-6) and point["sample"] == 2)]
    text, best, first_fail = plots.mismatch_section(points, "signoff sim x")
    assert (best, first_fail) == (pytest.approx(20e-6), pytest.approx(200e-6))
    assert "| 200 | 2 (missing) |" in text
    assert "| 200 | 2 | - | - | - | - | - | - | - | - | fail (not run) |" in text


@pytest.mark.parametrize("failing, missing, words", [
    ([2], [], "sample 2 fails"), ([1, 3], [], "samples 1 and 3 fail"), ([None], [], "the nominal run fails"),
    ([None, 1, 2, 4], [], "the nominal run and samples 1, 2 and 4 fail"),
    ([], [3], "sample 3 not run"), ([None], [2, 3], "the nominal run fails; samples 2, 3 not run")])
def test_who_fails_in_words(failing, missing, words):
    assert plots.failing_sentence({"failing": failing, "missing": missing}) == words


def test_a_failing_nominal_run_fails_its_amplitude():
    points = sweep([20, 200, 240], a240_sNone={"errors": 2})
    assert plots.mismatch_section(points, "x")[1:] == (pytest.approx(200e-6), pytest.approx(240e-6))


def test_no_amplitude_passes_in_every_sample():
    points = sweep([20, 200], a20_s1={"dj_ui": 0.3})
    text, best, first_fail = plots.mismatch_section(points, "x")
    assert (best, first_fail) == (None, pytest.approx(20e-6))
    assert "no amplitude of the sweep passes in every sample" in text


@pytest.mark.parametrize("points", [[], sweep([20, 200], samples=(1,)), sweep([20], samples=())])
def test_fewer_than_two_samples_fail(points):
    with pytest.raises(plots.PlotError):
        plots.mismatch_section(points, "x")


def test_a_sample_run_twice_fails():
    points = sweep([20, 200]) + [run_point(200e-6, 2)]
    with pytest.raises(plots.PlotError):
        plots.by_amplitude(points)


# RUN FOLDERS OF THE SWEEPS

def eye_folder(base, name, amplitude, wrong_bit=None, log="icorr_ua = 79.2\ntia_mv = 1.5\nout_mv = 2.5\n"):
    """A run folder with a clean 800 mV pp eye of the pattern, 300 ps after the photocurrent, and
    one bit at the wrong level where asked."""
    from rxmeas import pattern
    folder = base / "spec" / "eye_levels" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n.param ihigh={amplitude}\n.param ilow=0.0\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    points = np.array(pattern.pwl_points(1e9, -0.4, 0.4))
    time = np.arange(0, pattern.stop_time(1e9), 10e-12)
    value = np.interp(time - 0.3e-9, points[:, 0], points[:, 1])
    if wrong_bit is not None:
        begin = pattern.START + wrong_bit * 1e-9 + 0.3e-9
        value[(time >= begin) & (time < begin + 1e-9)] *= -1
    (folder / "eye.dat").write_text(" time outd\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
    return folder


def test_a_run_folder_known_answer(tmp_path):
    folder = eye_folder(tmp_path, "tt_ihigh_250u_ilow_0.0_sample_2", "250u")
    point = plots.overload_point(folder)
    assert point["sample"] == 2 and point["amplitude"] == pytest.approx(250e-6)
    assert point["errors"] == 0 and point["opening_mv"] == pytest.approx(800, rel=0.01)
    assert point["dj_ui"] == pytest.approx(0, abs=0.01)
    assert (point["icorr_ua"], point["tia_mv"], point["out_mv"]) == (79.2, 1.5, 2.5)
    assert plots.passes(point)


def test_an_inverted_or_garbled_run_fails(tmp_path):
    point = plots.overload_point(eye_folder(tmp_path, "tt_a_sample_1", "20u", wrong_bit=60))
    assert point["errors"] == 1 and not plots.passes(point)
    folder = eye_folder(tmp_path, "tt_b_sample_1", "20u")
    (folder / "eye.dat").write_text(" time outd\n 0 0.1\n 1e-9 garbled\n")
    point = plots.overload_point(folder)
    assert "errors" not in point and "note" in point and not plots.passes(point)
    point = plots.overload_point(eye_folder(tmp_path, "tt_c_sample_1", "20u", log=None))
    assert "note" in point and not plots.passes(point)


def test_a_run_folder_without_its_deck_fails(tmp_path):
    folder = eye_folder(tmp_path, "tt_sample_1", "20u")
    (folder / "run.sp").unlink()
    with pytest.raises(plots.PlotError):
        plots.overload_point(folder)


def test_the_mismatch_table_of_a_run(tmp_path):
    for sample in (1, 2):
        eye_folder(tmp_path, f"tt_ihigh_20u_ilow_0.0_sample_{sample}", "20u")
        eye_folder(tmp_path, f"tt_ihigh_270u_ilow_0.0_sample_{sample}", "270u",
                   wrong_bit=60 if sample == 2 else None)
    text, best, first_fail = plots.overload_mismatch_table(tmp_path, "signoff sim y")
    assert (best, first_fail) == (pytest.approx(20e-6), pytest.approx(270e-6))
    assert "Run: `signoff sim y`" in text
    # a run of samples is not the nominal sweep
    with pytest.raises(plots.PlotError):
        plots.overload_table(tmp_path, "signoff sim y")


# INPUT RANGE AT EACH CORNER

def test_sensitivity_and_range_known_answers():
    # 2 * 7.03 * irn: irn = 1/14.06 uA gives 1 uA pp, so 100 uA pp is 40 dB and 10 uA pp 20 dB;
    # a lost factor 2 would read 34 or 46 dB, 10*log10 20 dB
    assert plots.sensitivity_uapp(1 / 14.06) == pytest.approx(1.0)
    assert plots.sensitivity_uapp(0.341) == pytest.approx(4.79446)
    assert plots.input_range_db(100.0, 1.0) == pytest.approx(40.0)
    assert plots.input_range_db(10.0, 1.0) == pytest.approx(20.0)
    assert plots.input_range_db(250.0, plots.sensitivity_uapp(0.341)) == pytest.approx(34.3438, abs=1e-3)
    # overload below the sensitivity is a negative range, not an error
    assert plots.input_range_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("irn", [0.0, -0.3, math.nan, math.inf])
def test_a_noise_figure_that_is_not_a_positive_number_fails(irn):
    with pytest.raises(plots.PlotError):
        plots.sensitivity_uapp(irn)


@pytest.mark.parametrize("overload, sensitivity", [(0.0, 5.0), (250.0, 0.0), (math.nan, 5.0), (-250.0, 5.0)])
def test_a_range_of_no_positive_numbers_fails(overload, sensitivity):
    with pytest.raises(plots.PlotError):
        plots.input_range_db(overload, sensitivity)


@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("tt_ihigh_20u_ilow_0.0_sample_3", "tt"),
                                          ("ss_hot_ihigh_300u_ilow_0.0", "ss_hot"),
                                          ("ss_cold_ihigh_300u_ilow_0.0_sample_1", "ss_cold"),
                                          ("ff_cold_sample_2", "ff_cold")])
def test_corner_of_a_run_folder(name, corner):
    assert plots.corner_of(name) == corner


@pytest.mark.parametrize("name", ["ss_ihigh_20u", "ttx_ihigh_20u", "ff_hot_sample_1", "", "sample_1"])
def test_a_run_folder_of_no_locked_corner_fails(name):
    with pytest.raises(plots.PlotError):
        plots.corner_of(name)


def test_a_run_folder_of_two_corners_fails():
    with pytest.raises(plots.PlotError):
        plots.corner_of("ss_hot_ihigh_20u", ("ss", "ss_hot"))


def noise_folders(base, values, log="post.log"):
    """The noise bench's nominal run folders, one a corner, created in the order given."""
    for corner, value in values.items():
        folder = base / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / log).write_text(f"irn_ua = {value}\ntia_irn_ua = 0.3\n")
    return base


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_each_corner_takes_its_own_noise_figure(tmp_path, order):
    values = {"tt": "0.341", "ss_hot": "0.52"}
    run = noise_folders(tmp_path, {corner: values[corner] for corner in order})
    # a sample's folder beside them is not the corner's figure
    noise_folders(tmp_path, {"tt_sample_1": "0.9"})
    assert plots.corner_noise(run, ["tt", "ss_hot"]) == {"tt": 0.341, "ss_hot": 0.52}
    assert plots.corner_noise(run, ["ss_hot"]) == {"ss_hot": 0.52}


@pytest.mark.parametrize("broken", ["corner", "figure", "garbled"])
def test_a_missing_or_garbled_noise_figure_fails(tmp_path, broken):
    if broken == "corner":
        noise_folders(tmp_path, {"tt": "0.341"})
    elif broken == "figure":
        noise_folders(tmp_path, {"tt": "0.341", "ss_hot": "0.52"})
        (tmp_path / "spec" / "noise" / "ss_hot" / "post.log").write_text("tia_irn_ua = 0.3\n")
    else:
        noise_folders(tmp_path, {"tt": "0.341", "ss_hot": "0.5x"})
    with pytest.raises(plots.PlotError):
        plots.corner_noise(tmp_path, ["tt", "ss_hot"])


def rows_of(points):
    return plots.by_amplitude(points)[1]


def test_range_at_a_corner_known_answer():
    # every run passes to 300 uA pp; at 350 uA pp sample 2 has DJ 0.21 UI and the nominal run 2 bit errors
    points = sweep([20, 250, 300, 350, 400], a350_s2={"dj_ui": 0.21}, a350_sNone={"errors": 2},
                   a400_s1={"dj_ui": 0.3})
    found = plots.corner_range("tt", rows_of(points), 0.35)
    assert found["sensitivity"] == pytest.approx(4.921)
    assert found["overload"] == pytest.approx(300) and found["first_fail"] == pytest.approx(350)
    assert found["range_db"] == pytest.approx(35.70, abs=0.01)
    assert found["limit"] == "350 uA pp fails: 2 bit errors in the nominal run; DJ 0.2100 UI over 0.2 UI in sample 2"
    # 34 dB needs 247 uA pp, which passes; 40 dB needs 492 uA pp, above the first failing 350
    assert found["required"] == "yes"
    assert found["aim"] == "no"
    # the aim belongs to tt alone
    assert plots.corner_range("ss_hot", rows_of(points), 0.35)["aim"] == "-"
    # twice the noise halves the margin by 6 dB: 29.68 dB, and 34 dB needs 494 uA pp, past 350
    doubled = plots.corner_range("tt", rows_of(points), 0.70)
    assert doubled["range_db"] == pytest.approx(29.68, abs=0.01)
    assert doubled["required"] == "no"


def test_a_sweep_that_passes_everywhere_gives_a_bound():
    points = sweep([20, 250, 300])
    found = plots.corner_range("tt", rows_of(points), 0.35)
    assert (found["overload_text"], found["range_text"]) == (">= 300", ">= 35.7")
    assert found["limit"].startswith("every amplitude of the sweep passes, up to 300 uA pp")
    assert found["required"] == "yes"
    # 40 dB needs 492 uA pp, beyond the sweep: undecided, and not a pass
    assert found["aim"] == "not shown: the sweep ends at 300 uA pp, 40 dB needs 492"


def test_a_sweep_that_passes_nowhere_gives_a_bound():
    points = sweep([20, 250], a20_s1={"errors": 1})
    found = plots.corner_range("tt", rows_of(points), 0.35)
    assert found["overload"] is None
    assert (found["overload_text"], found["range_text"]) == ("< 20", "< 12.2")
    assert found["limit"] == "20 uA pp fails: 1 bit error in sample 1"
    assert (found["required"], found["aim"]) == ("no", "no")


def test_a_target_between_the_last_pass_and_the_first_fail_is_not_shown():
    # 34 dB needs 247 uA pp: between 200 (passes) and 300 (fails)
    points = sweep([20, 200, 300], a300_s3={"dj_ui": 0.25})
    found = plots.corner_range("tt", rows_of(points), 0.35)
    assert found["required"] == "not shown: 34 dB needs 247 uA pp, between 200 (passes) and 300 (fails)"
    assert plots.verdict_db(34, 4.921, 300, None) == "yes"
    assert plots.verdict_db(34, 4.921, 200, 240) == "no"
    assert plots.verdict_db(34, 4.921, None, 300).startswith("not shown")


def corner_sweep(base, corner, amplitudes, samples=(1, 2), nominal=True, wrong=()):
    """A sweep's output folder at one corner; wrong lists (amplitude, sample) runs with a bit error."""
    run = base / corner
    for amplitude in amplitudes:
        for sample in ([None] if nominal else []) + list(samples):
            name = f"{corner}_ihigh_{amplitude}u_ilow_0.0" + ("" if sample is None else f"_sample_{sample}")
            eye_folder(run, name, f"{amplitude}u", wrong_bit=60 if (amplitude, sample) in wrong else None)
    return run


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_corners_section_does_not_mix_corners(tmp_path, order):
    # tt passes to 300 uA pp with 0.341 uA noise, ss_cold to 20 uA pp with 0.52 uA, its sample 2 failing at 300
    noise = noise_folders(tmp_path / "noise", {corner: {"tt": "0.341", "ss_cold": "0.52"}[corner] for corner in order})
    runs = {"tt": corner_sweep(tmp_path, "tt", [20, 300]),
            "ss_cold": corner_sweep(tmp_path, "ss_cold", [20, 300], wrong={(300, 2)})}
    text, found = plots.corners_section([runs[corner] for corner in order], [f"run {corner}" for corner in order],
                                        order, noise, "noise run")
    by_corner = {result["corner"]: result for result in found}
    assert by_corner["tt"]["sensitivity"] == pytest.approx(4.79446)
    assert by_corner["ss_cold"]["sensitivity"] == pytest.approx(7.3112)
    assert (by_corner["tt"]["overload_text"], by_corner["ss_cold"]["overload"]) == (">= 300", pytest.approx(20))
    assert "| tt | 0.341 | 4.79 | >= 300 | >= 35.9 |" in text
    assert "| ss_cold | 0.520 | 7.31 | 20 | 8.7 | 300 uA pp fails: 1 bit error in sample 2 | no | - |" in text
    assert "Not run at ss_hot, ff_cold." in text
    assert "Noise run: `noise run`" in text
    # each corner's own sweep under its own heading, with its own command
    tt_part = text[text.index("### tt"):]
    tt_part = tt_part[:tt_part.index("### ss_cold")] if "### ss_cold" in tt_part else tt_part
    assert "Run: `run tt`" in tt_part and "run ss_cold" not in tt_part
    assert "on transistors at tt," in tt_part
    assert "Sensitivity at tt: 2 * 7.03 * 0.341 uA = 4.79 uA pp" in tt_part


@pytest.mark.parametrize("broken", ["no sweep", "no noise", "extra sweep", "two sweeps", "mixed sweep"])
def test_a_missing_or_stray_corner_fails(tmp_path, broken):
    noise = noise_folders(tmp_path / "noise", {"tt": "0.341", "ss_cold": "0.52"})
    runs = [corner_sweep(tmp_path, "tt", [20, 300]), corner_sweep(tmp_path, "ss_cold", [20, 300])]
    corners = ["tt", "ss_cold"]
    if broken == "no sweep":
        runs = runs[:1]
    elif broken == "no noise":
        corners.append("ff_cold")
        runs.append(corner_sweep(tmp_path, "ff_cold", [20, 300]))
    elif broken == "extra sweep":
        corners = ["tt"]
    elif broken == "two sweeps":
        runs = [runs[0], runs[0]]
    else:
        eye_folder(runs[0], "ss_cold_ihigh_20u_ilow_0.0_sample_3", "20u")
    with pytest.raises(plots.PlotError):
        plots.corners_section(runs, [f"run {index}" for index in range(len(runs))], corners, noise, "noise run")


def test_the_target_writes_its_section_or_fails_without_writing(tmp_path):
    noise = noise_folders(tmp_path / "noise", {"tt": "0.341"})
    run = corner_sweep(tmp_path, "tt", [20, 300], wrong={(300, 1)})
    path = tmp_path / "input_range.md"
    plots.write_section(path, "nominal", "Nominal table.\n")
    argv = ["overload-mismatch", str(path), "--corners", "tt", "--run", str(run), "--command", "run tt",
            "--noise", str(noise), "--noise-command", "noise run"]
    assert plots.main(argv) == 0
    sections = plots.read_sections(path)
    assert sections["nominal"] == "Nominal table.\n"
    # 34 dB needs 240 uA pp, between the passing 20 and the failing 300; 40 dB needs 479, past 300
    assert ("| tt | 0.341 | 4.79 | 20 | 12.4 | 300 uA pp fails: 1 bit error in sample 1 | not shown: 34 dB needs "
            "240 uA pp, between 20 (passes) and 300 (fails) | no |") in sections["mismatch"]
    before = path.read_text()
    # a corner asked for without its runs, or no noise run named: exit 1, the file as it was
    assert plots.main(argv[:3] + ["tt,ss_hot"] + argv[4:]) == 1
    assert plots.main(argv[:-4]) == 1
    assert path.read_text() == before


def test_the_nominal_target_keeps_the_corners_section(tmp_path):
    # make overload: its own section from a sweep without samples, the corners' section as it was
    path = tmp_path / "input_range.md"
    plots.write_section(path, "mismatch", "Corners table.\n")
    run = corner_sweep(tmp_path, "tt", [20, 300, 500], samples=(), wrong={(500, None)})
    assert plots.main(["overload", str(path), "--run", str(run), "--command", "run nominal"]) == 0
    sections = plots.read_sections(path)
    assert sections["mismatch"] == "Corners table.\n"
    assert "Largest amplitude with every smaller one passing: 300 uA pp; the next amplitude run, 500 uA pp, " \
           "fails." in sections["nominal"]


# THE TABLE FILE

def test_each_sweep_keeps_the_others_section(tmp_path):
    path = tmp_path / "input_range.md"
    plots.write_section(path, "mismatch", "Mismatch table A.\n")
    plots.write_section(path, "nominal", "Nominal table A.\n")
    plots.write_section(path, "mismatch", "Mismatch table B.\n")
    assert plots.read_sections(path) == {"nominal": "Nominal table A.\n", "mismatch": "Mismatch table B.\n"}
    text = path.read_text()
    assert text.index("Nominal table A.") < text.index("Mismatch table B.")
    assert "Mismatch table A." not in text


def test_a_table_file_without_sections_is_the_nominal_one(tmp_path):
    path = tmp_path / "input_range.md"
    path.write_text(plots.SINGLE_HEADER + "\n" + plots.FILE_TITLE + "\n\nNominal table.\n")
    plots.write_section(path, "mismatch", "Mismatch table.\n")
    assert plots.read_sections(path) == {"nominal": "Nominal table.\n", "mismatch": "Mismatch table.\n"}


@pytest.mark.parametrize("text", [
    "# Input range\n\nwritten by hand\n",
    plots.FILE_HEADER + "\n" + plots.FILE_TITLE + "\nstray text\n",
    plots.FILE_HEADER + "\n" + plots.FILE_TITLE + "\n" + plots.SECTIONS["nominal"][0] + "\nNo heading.\n",
    plots.FILE_HEADER + "\n" + plots.FILE_TITLE + "\n" + 2 * (plots.SECTIONS["nominal"][0] + "\n## Without mismatch\n"),
])
def test_a_garbled_table_file_fails(tmp_path, text):
    path = tmp_path / "input_range.md"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.write_section(path, "mismatch", "Mismatch table.\n")
    assert path.read_text() == text


# TRANSIMPEDANCE IN BOTH RATE SETTINGS
def rate_run(base, corners=plots.LOCKED, log="bw_low_mhz = 999\nbw_high_mhz = 1182\nbw_ratio = 1.183\n"):
    frequency = np.logspace(3, 10, 50)
    for corner in corners:
        folder = base / "spec" / "rate_ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
        for setting, pole in (("low", 1e9), ("high", 1.2e9)):
            zt = 1.8e5 / (1 + 1j * frequency / pole)
            rows = [f"frequency zt_{setting} zt_{setting}"]
            rows += [f"{f:.6e} {z.real:.6e} {z.imag:.6e}" for f, z in zip(frequency, zt)]
            (folder / f"ac_{setting}.dat").write_text("\n".join(rows) + "\n")


def test_rate_curve_of_a_run(tmp_path):
    rate_run(tmp_path)
    plots.plot_rate(tmp_path, tmp_path / "zt_rate.png", "signoff sim ...")
    assert (tmp_path / "zt_rate.png").stat().st_size > 1000


@pytest.mark.parametrize("broken", ["corner", "figure", "curve"])
def test_a_rate_run_with_a_part_missing_fails(tmp_path, broken):
    if broken == "corner":
        rate_run(tmp_path, corners=("tt", "ss_hot", "ss_cold"))
    elif broken == "figure":
        rate_run(tmp_path, log="bw_low_mhz = 999\nbw_high_mhz = 1182\n")
    else:
        rate_run(tmp_path)
        (tmp_path / "spec" / "rate_ac" / "ss_cold" / "ac_high.dat").unlink()
    with pytest.raises((plots.PlotError, plots.wavefile.WaveError)):
        plots.plot_rate(tmp_path, tmp_path / "zt_rate.png", "signoff sim ...")
    assert not (tmp_path / "zt_rate.png").exists()


# THE DETECTOR'S HYSTERESIS LOOP
def los_run(base, corners=plots.LOCKED, log="assert_mv = 48.7\ndeassert_mv = 69.1\nhyst_db = 3.04\n",
            env_floor=0.02):
    time = np.linspace(0, 6e-6, 601)
    env = env_floor * 10 ** (0.8 * (1 - np.abs(time - 3e-6) / 3e-6))
    los = np.where(env > 0.06, 0.0, 1.8)
    for corner in corners:
        folder = base / "spec" / "los_block" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(log)
        rows = ["time env los vdd"] + [f"{t:.6e} {e:.6e} {v:.6e} 1.8" for t, e, v in zip(time, env, los)]
        (folder / "losramp.dat").write_text("\n".join(rows) + "\n")


def test_los_curve_of_a_run(tmp_path):
    los_run(tmp_path)
    plots.plot_los(tmp_path, tmp_path / "los.png", "signoff sim ...")
    assert (tmp_path / "los.png").stat().st_size > 1000


@pytest.mark.parametrize("broken", ["corner", "figure", "amplitude"])
def test_a_los_run_with_a_part_missing_fails(tmp_path, broken):
    if broken == "corner":
        los_run(tmp_path, corners=("tt", "ss_hot", "ff_cold"))
    elif broken == "figure":
        los_run(tmp_path, log="assert_mv = 48.7\nhyst_db = 3.04\n")
    else:
        los_run(tmp_path, env_floor=0.0)
    with pytest.raises((plots.PlotError, plots.wavefile.WaveError)):
        plots.plot_los(tmp_path, tmp_path / "los.png", "signoff sim ...")
    assert not (tmp_path / "los.png").exists()
