"""Parameters of the behavioural pixel model, fitted to transistor runs."""

import numpy as np
from scipy.optimize import least_squares

# The fit stops where the pixel's phase first falls below -135 degrees. Beyond it the
# receptor's third pole and the buffer take the phase past -180 degrees, which a second-order
# section cannot follow, and over the whole band they pulled the fitted gain 9 to 12% low.
BAND_PHASE_DEG = -135.0


def pixel_response(frequency, gain_transient, gain_dc, f_hp, f0, q):
    """Output volts per e-fold of photocurrent, as the model's equations give it.

    The adaptation is a pole at f_hp with a zero at f_hp * gain_dc / gain_transient, so the
    gain is gain_dc at DC and gain_transient above the corner. A second-order low-pass with
    natural frequency f0 and quality factor q follows.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole = 2 * np.pi * f_hp
    zero = pole * gain_dc / gain_transient
    natural = 2 * np.pi * f0
    high_pass = gain_transient * (s + zero) / (s + pole)
    low_pass = natural ** 2 / (s ** 2 + s * natural / q + natural ** 2)
    return high_pass * low_pass


def _check_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be 1-D of one length")
    if len(frequency) < 10:
        raise ValueError("need at least ten frequency points to fit five parameters")
    if not np.iscomplexobj(response):
        raise ValueError("the response must be complex, with its phase")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(response == 0):
        raise ValueError("response holds a zero")
    return frequency, response


def fit_band(frequency, response):
    """Points up to where the phase first falls below BAND_PHASE_DEG above the gain's peak."""
    frequency, response = _check_response(frequency, response)
    peak = int(np.argmax(np.abs(response)))
    phase = np.degrees(np.unwrap(np.angle(response)))
    beyond = np.nonzero(phase[peak:] < BAND_PHASE_DEG)[0]
    if len(beyond) == 0:
        raise ValueError(f"the phase does not fall below {BAND_PHASE_DEG} degrees")
    band = frequency <= frequency[peak + beyond[0]]
    if np.count_nonzero(band) < 10:
        raise ValueError("fewer than ten points lie in the band")
    return band


def fit_pixel(frequency, response):
    """Fit gain_transient, gain_dc (V per e-fold), f_hp, f0 (Hz) and q to a complex response.

    The response is in volts per e-fold of photocurrent, that is the AC output for a small
    photocurrent signal times the DC photocurrent divided by the signal. The fit works on the
    complex logarithm, so gain and phase weigh alike at every frequency, and takes the points
    that fit_band keeps.
    """
    frequency, response = _check_response(frequency, response)
    band = fit_band(frequency, response)
    frequency, response = frequency[band], response[band]
    magnitude = np.abs(response)

    # Starting point from the curve itself
    peak = int(np.argmax(magnitude))
    gain_transient = magnitude[peak]
    gain_dc = magnitude[0]
    if not gain_dc < gain_transient:
        raise ValueError("no adaptation seen: the gain at the lowest frequency is the largest")
    below = np.nonzero(magnitude[:peak] < gain_transient / np.sqrt(2))[0]
    above = np.nonzero(magnitude[peak:] < gain_transient / np.sqrt(2))[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError("the data do not reach 3 dB below the peak on both sides")
    f_hp = frequency[below[-1]]
    f0 = frequency[peak + above[0]]
    start = np.log([gain_transient, gain_dc, f_hp, f0, 0.5])

    def residual(log_parameters):
        model = pixel_response(frequency, *np.exp(log_parameters))
        difference = np.log(model) - np.log(response)
        # Wrap the phase difference into one turn
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    result = least_squares(residual, start, method="lm", x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise ValueError(f"pixel fit did not converge: {result.message}")
    names = ("gain_transient_v", "gain_dc_v", "f_hp_hz", "f0_hz", "q")
    return dict(zip(names, (float(value) for value in np.exp(result.x))))


def slope_per_efold(currents, voltages):
    """Least-squares slope of voltage against the natural logarithm of current."""
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if currents.shape != voltages.shape or currents.ndim != 1 or len(currents) < 2:
        raise ValueError("need two or more currents with one voltage each")
    if np.any(currents <= 0) or not np.all(np.isfinite(voltages)):
        raise ValueError("currents must be positive and voltages finite")
    if len(np.unique(currents)) < 2:
        raise ValueError("need at least two different currents")
    slope, _ = np.polyfit(np.log(currents), voltages, 1)
    return float(slope)


def power_exponent(x_low, y_low, x_high, y_high):
    """Exponent a of y proportional to x to the power a, through two points."""
    values = np.array([x_low, y_low, x_high, y_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("both points need positive finite coordinates")
    if x_low == x_high:
        raise ValueError("the two points need different x")
    return float(np.log(y_high / y_low) / np.log(x_high / x_low))


def step_error_pct(time_a, wave_a, time_b, wave_b, step_at, end):
    """Largest difference of two step responses after the step, in percent of the first's peak.

    Each wave is taken relative to its own value at the step, and the second is interpolated
    onto the first's time points between step_at and end.
    """
    time_a, wave_a, time_b, wave_b = (np.asarray(x, dtype=float)
                                      for x in (time_a, wave_a, time_b, wave_b))
    for time, wave in ((time_a, wave_a), (time_b, wave_b)):
        if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
            raise ValueError("each wave needs 1-D time and value arrays of one length")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
            raise ValueError("a wave holds NaN or inf")
        if np.any(np.diff(time) < 0):
            raise ValueError("time must not decrease")
        if time[0] > step_at or time[-1] < end:
            raise ValueError(f"a wave does not cover {step_at:g} to {end:g} s")

    base_a = np.interp(step_at, time_a, wave_a)
    base_b = np.interp(step_at, time_b, wave_b)
    window = (time_a >= step_at) & (time_a <= end)
    response_a = wave_a[window] - base_a
    response_b = np.interp(time_a[window], time_b, wave_b) - base_b
    peak = np.max(np.abs(response_a))
    if peak == 0:
        raise ValueError("the reference wave does not move after the step")
    return float(100 * np.max(np.abs(response_b - response_a)) / peak)
