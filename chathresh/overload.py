import numpy as np

from chathresh import pulses


class OverloadError(ValueError):
    pass


FLASH, SECOND, QUIET = 1, 2, 3


def _windows(time, window):
    time = np.asarray(time, dtype=float)
    window = np.asarray(window, dtype=float)
    if time.shape != window.shape or time.size < 10:
        raise OverloadError("time and window records differ or are too short")
    if np.any(np.diff(time) <= 0):
        raise OverloadError("time is not increasing")
    labels = np.rint(window)
    if np.any(np.abs(window - labels) > 1e-6) or not np.all(np.isin(labels, (0, FLASH, SECOND, QUIET))):
        raise OverloadError("window record holds values other than 0 to 3")
    for label in (FLASH, SECOND, QUIET):
        if np.count_nonzero(labels == label) < 10:
            raise OverloadError(f"window {label} holds fewer than 10 samples")
    return time, labels


def kick(time, vth, window, rest_span=20e-9):
    """Largest departure of vth, in volts and with its sign, from its mean over
    rest_span before the flash window, taken from the flash until the second
    window begins. Returns (reference, departure)."""
    time, labels = _windows(time, window)
    vth = np.asarray(vth, dtype=float)
    if vth.shape != time.shape or not np.all(np.isfinite(vth)):
        raise OverloadError("vth record differs from time or is not finite")
    flash = np.nonzero(labels == FLASH)[0]
    second = np.nonzero(labels == SECOND)[0]
    start, stop = time[flash[0]], time[second[0]]
    if stop <= start:
        raise OverloadError("second window starts before the flash")
    before = (time >= start - rest_span) & (time < start)
    if np.count_nonzero(before) < 5:
        raise OverloadError("too few samples before the flash")
    reference = float(np.mean(vth[before]))
    inside = (time >= start) & (time < stop)
    deviation = vth[inside] - reference
    return reference, float(deviation[np.argmax(np.abs(deviation))])


def firings(time, hit, window, rail):
    """Rising passes of hit in the flash, second and quiet windows."""
    time, labels = _windows(time, window)
    hit = np.asarray(hit, dtype=float)
    if hit.shape != time.shape:
        raise OverloadError("hit record differs from time")
    if not rail > 0:
        raise OverloadError("supply is not positive")
    high, low = 0.7 * rail, 0.3 * rail
    counts = []
    for label in (FLASH, SECOND, QUIET):
        inside = labels == label
        counts.append(pulses.count_pulses(time[inside], hit[inside], high, low))
    return tuple(counts)


def errors(flash, second, quiet):
    """Wrong firings: each flash must fire exactly once, nothing else at all."""
    return abs(flash - 1) + abs(second - 1) + quiet
