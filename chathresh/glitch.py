import numpy as np


class GlitchError(ValueError):
    pass


def _record(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 3:
        raise GlitchError("time and voltage records differ or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise GlitchError("record has non-finite values")
    if np.any(np.diff(time) <= 0):
        raise GlitchError("time is not increasing")
    return time, volts


def level(time, volts, start, stop):
    """Mean of `volts` over start <= t < stop, the settled level around a step."""
    time, volts = _record(time, volts)
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise GlitchError(f"no settled samples between {start:g} and {stop:g} s")
    return float(np.mean(volts[window]))


def glitch(time, volts, start, stop, before, after):
    """Peak and area of the part of `volts` outside the band between `before` and `after`.

    The window runs from start to stop. The peak is signed (V) and the area is
    the integral of the magnitude (V s), so a doublet does not cancel.
    """
    time, volts = _record(time, volts)
    if not (time[0] <= start < stop <= time[-1]):
        raise GlitchError("window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, volts)], volts[inside], [np.interp(stop, time, volts)]])
    low, high = min(before, after), max(before, after)
    outside = v - np.clip(v, low, high)
    peak = float(outside[np.argmax(np.abs(outside))])
    magnitude = np.abs(outside)
    area = float(np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(t)))
    return peak, area
