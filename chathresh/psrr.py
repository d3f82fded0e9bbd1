import numpy as np

LSB = 1.5625e-3
RIPPLE_PEAK = 20e-3
FREQUENCIES = (100e3, 1e6, 10e6)


class PsrrError(ValueError):
    pass


def magnitude_at(freq, magnitude, target):
    """|H| at one frequency, interpolated in log frequency and log magnitude."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.shape != magnitude.shape or freq.size < 2:
        raise PsrrError("frequency and magnitude records differ or are too short")
    if np.any(np.diff(freq) <= 0):
        raise PsrrError("frequency is not increasing")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise PsrrError("magnitude has zero, negative or non-finite values")
    if not freq[0] <= target <= freq[-1]:
        raise PsrrError(f"{target:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(magnitude))))


def ripple_lsb(gain):
    """Peak-to-peak ripple of vth in LSB for a 20 mV peak sine on vdda, from |vth/vdda|."""
    return 2 * RIPPLE_PEAK * gain / LSB


def worst_ripple(freq, magnitude, frequencies=FREQUENCIES):
    """Ripple at each named frequency and the largest of them."""
    ripples = {target: ripple_lsb(magnitude_at(freq, magnitude, target)) for target in frequencies}
    return ripples, max(ripples.values())


def worst_trip(freq, pair, follower, frequencies=FREQUENCIES):
    """Ripple of the trip point referred to sig at each named frequency, and the largest.

    pair is |fn - fp| per volt on vdda and follower |fp| per volt on sig, on the same sweep.
    """
    if np.shape(pair) != np.shape(follower):
        raise PsrrError("pair and follower records differ in length")
    ripples = {}
    for target in frequencies:
        gain = magnitude_at(freq, follower, target)
        ripples[target] = ripple_lsb(magnitude_at(freq, pair, target) / gain)
    return ripples, max(ripples.values())


def label(frequency):
    """100khz, 1mhz, 10mhz: a frequency as it appears in a figure's name."""
    for unit, scale in (("mhz", 1e6), ("khz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:g}{unit}"
    return f"{frequency:g}hz"


def tone_ripple_lsb(time, vth, frequency, periods):
    """Peak-to-peak ripple in LSB of vth at one frequency over the last whole periods of a record.

    An offset, a straight drift and the sine at that frequency are fitted together, so a
    slow tail of the start does not count as ripple. Returns the fitted and the raw figure.
    """
    time = np.asarray(time, dtype=float)
    vth = np.asarray(vth, dtype=float)
    if time.shape != vth.shape or time.size < 3 or np.any(np.diff(time) <= 0):
        raise PsrrError("time and vth records differ, are too short or not increasing")
    if not np.all(np.isfinite(vth)):
        raise PsrrError("vth has non-finite values")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise PsrrError(f"the record is shorter than {periods} periods")
    window = time >= start
    if window.sum() < 8 * periods:
        raise PsrrError("too few points a period in the window")
    t = time[window] - start
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), t, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, vth[window], rcond=None)
    amplitude = np.hypot(coefficients[2], coefficients[3])
    raw = vth[window].max() - vth[window].min()
    return float(2 * amplitude / LSB), float(raw / LSB)
