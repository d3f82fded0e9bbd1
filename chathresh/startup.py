import numpy as np

from chathresh import settling


class StartupError(ValueError):
    pass


def supplies_final_time(time, rails, share=0.999):
    """First time after which every rail stays at or above `share` of its last value."""
    time = np.asarray(time, dtype=float)
    latest = time[0]
    for rail in rails:
        rail = np.asarray(rail, dtype=float)
        if rail.shape != time.shape:
            raise StartupError("rail and time records differ")
        final = rail[-1]
        if final <= 0:
            raise StartupError("a rail ends at or below 0 V")
        low = np.nonzero(rail < share * final)[0]
        if low.size == 0:
            raise StartupError("a rail never ramps")
        if low[-1] + 1 >= time.size:
            raise StartupError("a rail ends below its final value")
        latest = max(latest, time[low[-1] + 1])
    return float(latest)


def final_value(time, volts, tail, flat):
    """Mean over the last `tail` seconds, which must vary by less than `flat`."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 3:
        raise StartupError("time and voltage records differ or are too short")
    window = time >= time[-1] - tail
    if np.count_nonzero(window) < 3:
        raise StartupError("the settled tail holds too few samples")
    spread = float(np.ptp(volts[window]))
    if spread > flat:
        raise StartupError(f"output still moves by {spread:.3g} V at the end of the record")
    return float(np.mean(volts[window]))


def startup_time(time, volts, rails, band, tail):
    """Time from the supplies' final value until `volts` stays within band of its final value."""
    start = supplies_final_time(time, rails)
    final = final_value(time, volts, tail, band / 2)
    try:
        return settling.settle_time(time, volts, start, final, band), final
    except settling.SettlingError as error:
        raise StartupError(str(error)) from None
