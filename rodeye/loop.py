"""Phase margin of a loop gain, and loop gain from Tian's double injection."""

from dataclasses import dataclass

import numpy as np

from rodeye import response


class NoCrossover(ValueError):
    """The loop gain does not fall through 1 where the margin is sought."""


@dataclass
class Margin:
    phase_margin_deg: float
    crossover_hz: float


def phase_margin(frequency, loop_gain, above_hz=None):
    """Phase margin at the first fall of |T| through 1.

    T is the return ratio: break the loop, inject a signal, and T is minus
    the signal that comes back over the signal injected. The inversion of a
    negative feedback loop is thus counted once, T is positive at low
    frequency and the closed loop has 1 + T in its denominator. We unwrap the
    phase of T from the lowest frequency, where it is taken in (-180, 180],
    and the margin is 180 + angle(T) in degrees at the crossover.

    With above_hz, the crossover is sought above that frequency only, and
    |T| there must exceed 1. A loop whose gain falls through 1 below its flat
    band, as the photoreceptor's does at low light through its adaptation
    pole, then has no crossover rather than a margin far below its band.
    NoCrossover says why there is none.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape:
        raise ValueError("frequency and loop gain must be 1-D of one length")
    if len(frequency) < 2:
        raise ValueError("need at least two frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain holds a zero")

    # first point of the search
    if above_hz is None:
        start = 0
        if magnitude[0] <= 1:
            raise NoCrossover(f"|T| is {magnitude[0]:.3g} at "
                              f"{frequency[0]:g} Hz, not above 1")
    else:
        band_gain = gain_at(frequency, loop_gain, above_hz)
        if band_gain <= 1:
            raise NoCrossover(f"|T| is {band_gain:.3g} at {above_hz:g} Hz, "
                              "not above 1")
        start = int(np.searchsorted(frequency, above_hz))

    below = start + np.nonzero(magnitude[start:] < 1)[0]
    if len(below) == 0:
        raise NoCrossover(f"|T| never falls below 1 up to "
                          f"{frequency[-1]:g} Hz")
    index = below[0]

    # interpolate log|T| and the phase in log frequency
    log_f = np.log10(frequency[index - 1:index + 1])
    log_magnitude = np.log10(magnitude[index - 1:index + 1])
    phase = np.degrees(np.unwrap(np.angle(loop_gain[:index + 1])))
    phase -= 360 * np.ceil((phase[0] - 180) / 360)
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return Margin(float(180 + angle), float(crossover))


def gain_at(frequency, loop_gain, hz):
    """|T| at hz, interpolated in log frequency and log magnitude."""
    return float(10 ** (response.reference_gain_db(frequency, loop_gain, hz)
                        / 20))


def tian_loop_gain(x_voltage_run, probe_current_run):
    """Return ratio T from the two AC runs of Tian's probe.

    The probe sits at a break in the loop between node x, the side that
    drives, and node y, the side that is driven:
        Vi x y dc 0 ac 1
        Ii 0 x dc 0 ac 0
    Run 1 has Vi at ac 1 and Ii at ac 0, and gives v(x). Run 2 has Vi at
    ac 0 and Ii at ac 1, which pushes 1 A into x, and gives i(vi), the
    current from x through Vi into y. Both sources must be of unit size.

    With the voltage loop gain Tv = -v(x)/v(y) of run 1 and the current loop
    gain Ti = i_x/i(vi) of run 2, where i_x = 1 - i(vi) flows into the x
    side, the double injection result (R. D. Middlebrook, "Measurement of
    loop gain in feedback systems", Int. J. Electronics, 1975; M. Tian et
    al., "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001) is
        T = (Tv*Ti - 1) / (Tv + Ti + 2)
    and with v(y) = v(x) - 1 it reduces to
        T = (vx1 - ip2) / (1 - vx1 + ip2).
    """
    x_voltage = np.asarray(x_voltage_run, dtype=complex)
    probe_current = np.asarray(probe_current_run, dtype=complex)
    if x_voltage.shape != probe_current.shape:
        raise ValueError("the two probe runs differ in length")
    denominator = 1 - x_voltage + probe_current
    if np.any(denominator == 0):
        raise ValueError("probe data give an infinite loop gain")
    return (x_voltage - probe_current) / denominator
