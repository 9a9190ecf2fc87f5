import numpy as np
import pytest

from rxmeas import fit

F = np.logspace(6, 10, 161)


@pytest.mark.parametrize("gain, fz, fp, q", [
    (2.2e3, 3.1e9, 1.4e9, 0.62),      # pole pair with a left-half-plane zero
    (-850.0, 8e9, 2.5e9, 0.35),       # two real poles, inverting
    (1.0e3, -6e9, 1.1e9, 0.9),        # right-half-plane zero
])
def test_biquad_fitted_back_from_its_own_samples(gain, fz, fp, q):
    known = fit.Biquad(gain, fz, fp, q)
    got = fit.biquad(F, known.response(F), 1e7, 5e9)
    assert got.gain == pytest.approx(gain, rel=1e-3)
    assert got.fz_hz == pytest.approx(fz, rel=1e-3)
    assert got.fp_hz == pytest.approx(fp, rel=1e-3)
    assert got.q == pytest.approx(q, rel=1e-3)


def test_biquad_tells_apart_a_pole_pair_at_twice_the_frequency():
    slow = fit.Biquad(1e3, 4e9, 1e9, 0.7)
    fast = fit.Biquad(1e3, 4e9, 2e9, 0.7)
    assert fit.biquad(F, slow.response(F), 1e7, 5e9).fp_hz == pytest.approx(1e9, rel=1e-3)
    assert fit.biquad(F, fast.response(F), 1e7, 5e9).fp_hz == pytest.approx(2e9, rel=1e-3)


@pytest.mark.parametrize("gain, fz, fp, q, fr", [
    (2.3e3, -3.3e9, 1.6e9, 0.68, 1.9e9),    # pair, right-half-plane zero and a real pole
    (-900.0, 5e9, 2.0e9, 0.4, 0.8e9),       # three real poles: the pair is the two slowest
])
def test_front_end_fitted_back_from_its_own_samples(gain, fz, fp, q, fr):
    known = fit.FrontEnd(gain, fz, fp, q, fr)
    got = fit.front_end(F, known.response(F), 1e7, 5e9)
    assert np.max(np.abs(got.response(F) / known.response(F) - 1)) < 1e-3
    assert got.gain == pytest.approx(gain, rel=1e-3)
    assert got.fz_hz == pytest.approx(fz, rel=5e-3)
    if q >= 0.5:
        assert (got.fp_hz, got.q, got.fr_hz) == pytest.approx((fp, q, fr), rel=1e-3)


def test_front_end_with_a_right_half_plane_pole_fails():
    response = 1e3 / ((1 - 1j * F / 1e9) * (1 + 1j * F / 2e9) * (1 + 1j * F / 3e9))
    with pytest.raises(fit.FitError):
        fit.front_end(F, response, 1e7, 5e9)


@pytest.mark.parametrize("gain, fp", [(2.9, 4.5e9), (-1.3, 1.8e9)])
def test_pole_fitted_back_from_its_own_samples(gain, fp):
    got = fit.pole(F, fit.Pole(gain, fp).response(F), 1e7, 3e9)
    assert got.gain == pytest.approx(gain, rel=1e-4)
    assert got.fp_hz == pytest.approx(fp, rel=1e-4)


def test_pole_of_a_response_with_a_far_second_pole_sits_near_its_3db_point():
    response = 3.0 / ((1 + 1j * F / 2e9) * (1 + 1j * F / 40e9))
    got = fit.pole(F, response, 1e7, 3e9)
    assert got.fp_hz == pytest.approx(fit.bandwidth_hz(F, response), rel=0.05)
    assert got.gain == pytest.approx(3.0, rel=1e-3)


def test_bandwidth_of_a_single_pole():
    assert fit.bandwidth_hz(F, fit.Pole(5.0, 1.2e9).response(F)) == pytest.approx(1.2e9, rel=0.01)


def test_misfit_reads_a_gain_error():
    known = fit.Pole(2.0, 3e9)
    assert fit.misfit_db(fit.Pole(4.0, 3e9), F, known.response(F), 1e7, 3e9) == pytest.approx(6.02, abs=0.01)


def test_garbled_response_fails():
    response = fit.Pole(2.0, 3e9).response(F)
    response[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.pole(F, response, 1e7, 3e9)


def test_unequal_lengths_fail():
    with pytest.raises(fit.FitError):
        fit.biquad(F, fit.Pole(2.0, 3e9).response(F)[:-1], 1e7, 3e9)


def test_too_few_points_in_the_band_fail():
    with pytest.raises(fit.FitError):
        fit.biquad(F, fit.Pole(2.0, 3e9).response(F), 1e7, 1.05e7)


def test_a_response_that_never_falls_has_no_bandwidth():
    with pytest.raises(fit.FitError):
        fit.bandwidth_hz(F, np.full(F.size, 2.0 + 0j))


@pytest.mark.parametrize("swing, drive", [(0.398, 0.723), (0.6, 1.67), (0.4, 0.41)])
def test_tanh_limit_reaches_the_swing_at_the_drive(swing, drive):
    limit = fit.tanh_limit(swing, drive)
    assert limit * np.tanh(drive / limit) == pytest.approx(swing, rel=1e-9)
    assert limit > swing


def test_tanh_limit_of_the_buffer_is_about_7_percent_above_its_swing():
    # A = 1.2 driven by 0.6 V: tanh reaches only 0.946 of a limit equal to the swing
    assert fit.tanh_limit(0.398, 1.2 * 0.6) == pytest.approx(0.427, rel=0.01)


def test_tanh_limit_of_a_stage_that_cannot_switch_is_its_swing():
    assert fit.tanh_limit(0.5, 0.4) == 0.5


@pytest.mark.parametrize("swing, drive", [(0.0, 1.0), (0.4, -1.0), (float("nan"), 1.0)])
def test_tanh_limit_of_a_garbled_input_fails(swing, drive):
    with pytest.raises(fit.FitError):
        fit.tanh_limit(swing, drive)


def test_noise_bandwidth_of_a_single_pole():
    # integral of 1/(1 + (f/fp)^2) to fmax is fp atan(fmax/fp); pi/2 fp to infinity
    got = fit.noise_bandwidth_hz(fit.Pole(3.0, 1e9), 16e9)
    assert got == pytest.approx(1e9 * np.arctan(16.0), rel=1e-4)
    assert got != pytest.approx(2e9 * np.arctan(8.0), rel=0.05)


def test_noise_bandwidth_needs_a_band():
    with pytest.raises(fit.FitError):
        fit.noise_bandwidth_hz(fit.Pole(3.0, 1e9), 0.0)
