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
    for kind in ("eye", "ac", "noise", "offset", "startup", "overload"):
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
