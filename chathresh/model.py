import math

import numpy as np

from chathresh import linearity as lin

R_L = 4e3
R_B = 48e3
UNITS_REF = 64
OFFSET_CODES = 8
# codes 16 j + k, with k cycling through values that are neither 0 nor a power of two
CHECK_OFFSETS = (3, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15)


class ModelError(ValueError):
    pass


def nominal_lsb(vref):
    """I_U R_L, the LSB that the model's errors are counted in."""
    return vref * R_L / (UNITS_REF * R_B)


def check_codes():
    """64 codes spread over the range, none of them a code the parameters come from."""
    codes = [lin.SEGMENT * j + CHECK_OFFSETS[j % len(CHECK_OFFSETS)] for j in range(lin.SEGMENTS)]
    if set(codes) & set(lin.operating_codes()):
        raise ModelError("a check code is a parameter code")
    return codes


def parameters(points, lsb):
    """Model parameters in LSB from the outputs at lin.operating_codes().

    e_zero: code 0 against 8 LSB; e<i>: MSB segment t<i> against 16 LSB;
    w<n>_low, w<n>_high: binary segment b<n> above codes 0 and 1008 against 2^n LSB.
    """
    if not lsb > 0:
        raise ModelError("LSB must be positive")
    levels, low, high = lin.split_points(points)
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ModelError("operating points have non-finite values")
    if levels[-1] <= levels[0]:
        raise ModelError("top segment level lies below code 0; endpoints swapped or sign reversed")
    params = {"e_zero": levels[0] / lsb - OFFSET_CODES}
    for i, step in enumerate(np.diff(levels)):
        params[f"e{i}"] = step / lsb - lin.SEGMENT
    for n, bit in enumerate(lin.BINARY_BITS):
        params[f"w{n}_low"] = (low[n] - levels[0]) / lsb - bit
        params[f"w{n}_high"] = (high[n] - levels[-1]) / lsb - bit
    return {name: float(value) for name, value in params.items()}


def threshold(code, params, lsb):
    """The model's transfer at a code, as the Verilog-A model computes it."""
    msb, low = divmod(int(code), lin.SEGMENT)
    share = msb / (lin.SEGMENTS - 1)
    codes = OFFSET_CODES + params["e_zero"] + code + sum(params[f"e{i}"] for i in range(msb))
    for n, bit in enumerate(lin.BINARY_BITS):
        if low & bit:
            codes += (1.0 - share) * params[f"w{n}_low"] + share * params[f"w{n}_high"]
    return lsb * codes


def model_card(name, params, delay, c_out):
    lines = [f".model {name} chathresh"]
    for key, value in list(params.items()) + [("delay", delay), ("c_out", c_out)]:
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines) + "\n"


def step_points(time, volts, start, initial, final, band):
    """Times from `start` to half the step and into final +- band."""
    from chathresh import settling

    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    step = final - initial
    if abs(step) < 4 * band:
        raise ModelError("step is under four bands")
    try:
        t_settle = settling.settle_time(time, volts, start, final, band)
    except settling.SettlingError as error:
        raise ModelError(str(error)) from None
    after = time >= start
    t, progress = time[after], (volts[after] - initial) / step
    crossed = np.nonzero(progress >= 0.5)[0]
    if crossed.size == 0 or crossed[0] == 0:
        raise ModelError("record does not cross half the step after the start")
    k = crossed[0]
    t50 = t[k - 1] + (0.5 - progress[k - 1]) / (progress[k] - progress[k - 1]) * (t[k] - t[k - 1]) - start
    if t_settle <= t50:
        raise ModelError("settles before it crosses half the step")
    return t50, t_settle


def fit_settling(t50, t_band, band):
    """Delay and time constant of the delayed first-order step that passes both points.

    With error exp(-(t - delay) / tau) of the step, t50 = delay + tau ln 2 and
    t_band = delay + tau ln(1 / band), band being a share of the step.
    """
    if not (0 < t50 < t_band) or not (0 < band < 0.25):
        raise ModelError("step times must be positive and in order, and the band under a quarter of the step")
    tau = (t_band - t50) / math.log(0.5 / band)
    return max(t50 - tau * math.log(2.0), 0.0), tau


def agreement(model_volts, transistor_volts, codes, lsb):
    """Largest |model - transistors| in LSB over the given codes."""
    model_volts = np.asarray(model_volts, dtype=float)
    transistor_volts = np.asarray(transistor_volts, dtype=float)
    if model_volts.shape != (lin.CODES,) or transistor_volts.shape != (lin.CODES,):
        raise ModelError(f"need {lin.CODES} codes in both maps")
    if not (np.all(np.isfinite(model_volts)) and np.all(np.isfinite(transistor_volts))):
        raise ModelError("maps have non-finite values")
    if not codes:
        raise ModelError("no codes to compare")
    return float(np.max(np.abs(model_volts[codes] - transistor_volts[codes]))) / lsb
