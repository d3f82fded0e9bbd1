import numpy as np


class PowerDownError(ValueError):
    pass


def rising_edges(time, volts, rail, high=0.7, low=0.3, floor=0.3):
    """Times at which `volts` rises through `high` of the rail from below `low` of it.

    The thresholds follow the rail, so that an edge on a supply that is still
    ramping counts as a counter on that supply would take it. Below `floor`
    volts of rail no edge is taken, because nothing on the rail switches yet.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time.shape != volts.shape or time.shape != rail.shape or time.size < 2:
        raise PowerDownError("time, signal and rail records differ or are too short")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(rail))):
        raise PowerDownError("record has non-finite values")
    if not 0 < low < high < 1:
        raise PowerDownError("thresholds must satisfy 0 < low < high < 1")
    edges = []
    armed = True
    for t, value, supply in zip(time, volts, rail):
        if supply < floor:
            armed = True
            continue
        if armed and value > high * supply:
            edges.append(float(t))
            armed = False
        elif not armed and value < low * supply:
            armed = True
    return edges


def window_mean(time, values, start, stop):
    """Time average of `values` between start and stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise PowerDownError("time and value records differ")
    if not start < stop:
        raise PowerDownError("window must have start before stop")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise PowerDownError("averaging window holds fewer than 10 samples")
    t, v = time[inside], values[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def first_crossing(time, volts, level, after, rising=True):
    """First time after `after` at which `volts` passes `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape:
        raise PowerDownError("time and voltage records differ")
    sign = 1.0 if rising else -1.0
    above = sign * (volts - level) > 0
    candidates = np.nonzero((time > after) & above)[0]
    if candidates.size == 0:
        raise PowerDownError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    k = candidates[0]
    if k == 0:
        return float(time[0])
    v0, v1 = volts[k - 1] - level, volts[k] - level
    return float(time[k - 1] + v0 / (v0 - v1) * (time[k] - time[k - 1]))
