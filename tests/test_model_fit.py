import numpy as np
import pytest

from rodeye.model_fit import (fit_pixel, gain_expansion, pixel_response, power_exponent,
                              slope_per_efold, step_error_pct)

TRUE = dict(gain_transient=0.21, gain_dc=0.012, f_hp=0.3, f0=900.0, q=0.62)
FREQUENCY = np.logspace(-3, 6, 181)


def test_pixel_fit_recovers_parameters():
    response = pixel_response(FREQUENCY, **TRUE)
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(TRUE["gain_transient"], rel=1e-3)
    assert fit["gain_dc_v"] == pytest.approx(TRUE["gain_dc"], rel=1e-3)
    assert fit["f_hp_hz"] == pytest.approx(TRUE["f_hp"], rel=1e-3)
    assert fit["f0_hz"] == pytest.approx(TRUE["f0"], rel=1e-3)
    assert fit["q"] == pytest.approx(TRUE["q"], rel=1e-3)


def test_pixel_fit_follows_a_doubled_gain():
    response = 2 * pixel_response(FREQUENCY, **TRUE)
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(2 * TRUE["gain_transient"], rel=1e-3)
    assert fit["gain_dc_v"] == pytest.approx(2 * TRUE["gain_dc"], rel=1e-3)


def test_pixel_fit_sees_the_sign_of_the_phase():
    # An inverting stage has the same magnitude, and the fit must not match it
    response = -pixel_response(FREQUENCY, **TRUE)
    fit = fit_pixel(FREQUENCY, response)
    model = pixel_response(FREQUENCY, fit["gain_transient_v"], fit["gain_dc_v"],
                           fit["f_hp_hz"], fit["f0_hz"], fit["q"])
    assert np.max(np.abs(model - response)) > 0.1 * TRUE["gain_transient"]


@pytest.mark.parametrize("spoil", ["magnitude only", "nan", "short", "no adaptation", "backwards"])
def test_pixel_fit_rejects_bad_input(spoil):
    frequency = FREQUENCY.copy()
    response = pixel_response(frequency, **TRUE)
    if spoil == "magnitude only":
        response = np.abs(response)
    elif spoil == "nan":
        response[40] = np.nan
    elif spoil == "short":
        frequency, response = frequency[:5], response[:5]
    elif spoil == "no adaptation":
        response = pixel_response(frequency, 0.2, 0.2, 0.3, 900.0, 0.6)
    elif spoil == "backwards":
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        fit_pixel(frequency, response)


def test_slope_per_efold():
    currents = np.array([0.5e-9, 1e-9, 2e-9])
    voltages = 0.3 + 0.025 * np.log(currents / 1e-9)
    assert slope_per_efold(currents, voltages) == pytest.approx(0.025, rel=1e-9)
    assert slope_per_efold(currents, voltages[::-1]) == pytest.approx(-0.025, rel=1e-9)
    with pytest.raises(ValueError):
        slope_per_efold([1e-9, 1e-9], [0.3, 0.31])
    with pytest.raises(ValueError):
        slope_per_efold([1e-9, -1e-9], [0.3, 0.31])
    with pytest.raises(ValueError):
        slope_per_efold([1e-9], [0.3])


def step(time, size, decay, base):
    response = size * (1 - np.exp(-(time - 5e-3) / 1e-3)) * np.exp(-(time - 5e-3) / decay)
    return base + np.where(time >= 5e-3, response, 0.0)


def test_step_error_known_answer_in_both_orders():
    time = np.linspace(0, 60e-3, 6001)
    small = step(time, 0.020, 1.0, 0.40)
    large = step(time, 0.022, 1.0, 0.35)
    peak = np.max(small - 0.40)
    assert step_error_pct(time, small, time, large, 5e-3, 60e-3) == pytest.approx(10.0, rel=1e-6)
    assert step_error_pct(time, large, time, small, 5e-3, 60e-3) == \
        pytest.approx(100 * 0.1 * peak / (1.1 * peak), rel=1e-6)


def test_step_error_interpolates_other_time_points():
    time = np.linspace(0, 60e-3, 6001)
    coarse = np.linspace(0, 60e-3, 1201)
    reference = step(time, 0.020, 1.0, 0.40)
    same = step(coarse, 0.020, 1.0, 0.40)
    assert step_error_pct(time, reference, coarse, same, 5e-3, 60e-3) < 0.5


@pytest.mark.parametrize("spoil", ["short", "nan", "flat", "backwards"])
def test_step_error_rejects_bad_input(spoil):
    time = np.linspace(0, 60e-3, 601)
    wave = step(time, 0.020, 1.0, 0.40)
    other = wave.copy()
    if spoil == "short":
        time_other = time[:300]
        other = other[:300]
    else:
        time_other = time.copy()
    if spoil == "nan":
        other[100] = np.nan
    if spoil == "flat":
        wave = np.full_like(wave, 0.4)
    if spoil == "backwards":
        time_other = time_other[::-1]
    with pytest.raises(ValueError):
        step_error_pct(time, wave, time_other, other, 5e-3, 60e-3)


def test_gain_expansion_known_answer():
    levels = np.array([0.193, 0.248])
    gains = 0.2065 * (1 + 11.7 * (levels - 0.219))
    assert gain_expansion(levels, gains, 0.219, 0.2065) == pytest.approx(11.7, rel=1e-9)
    # A gain that falls as the level rises has a negative growth
    falling = 0.2065 * (1 - 3.0 * (levels - 0.219))
    assert gain_expansion(levels, falling, 0.219, 0.2065) == pytest.approx(-3.0, rel=1e-9)


@pytest.mark.parametrize("spoil", ["same level", "negative gain", "nan", "ragged"])
def test_gain_expansion_rejects_bad_input(spoil):
    levels = [0.193, 0.248]
    gains = [0.14, 0.27]
    if spoil == "same level":
        levels = [0.219, 0.219]
    elif spoil == "negative gain":
        gains = [0.14, -0.27]
    elif spoil == "nan":
        gains = [0.14, float("nan")]
    elif spoil == "ragged":
        gains = [0.14]
    with pytest.raises(ValueError):
        gain_expansion(levels, gains, 0.219, 0.2065)


def test_power_exponent_known_answer_in_both_orders():
    assert power_exponent(100e-12, 988.0, 1e-9, 988.0 * 10 ** 0.43) == pytest.approx(0.43)
    assert power_exponent(1e-9, 988.0 * 10 ** 0.43, 100e-12, 988.0) == pytest.approx(0.43)
    assert power_exponent(100e-12, 2000.0, 1e-9, 1000.0) == pytest.approx(-np.log10(2))
    with pytest.raises(ValueError):
        power_exponent(1e-9, 988.0, 1e-9, 2000.0)
    with pytest.raises(ValueError):
        power_exponent(1e-9, -988.0, 2e-9, 2000.0)
