import math

import numpy as np
from scipy import optimize, signal

from chathresh import linearity as lin

R_L = 4e3
R_B = 48e3
UNITS_REF = 64
OFFSET_CODES = 8
# codes 16 j + k, with k cycling through values that are neither 0 nor a power of two
CHECK_OFFSETS = (3, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15)
# A slow part larger than this would belong to the main step, not to its tail.
TAIL_LSB = 32.0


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


def model_card(name, params, delay, c_out, tails=None):
    """tails: {"up": (share, period, q), "down": (...)} of the slow part, or None for none."""
    lines = [f".model {name} chathresh"]
    extra = [("delay", delay), ("c_out", c_out)]
    for label, (share, period, q) in (tails or {}).items():
        extra += [(f"tail_{label}", share), (f"tail_period_{label}", period), (f"tail_q_{label}", q)]
    for key, value in list(params.items()) + extra:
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


GRID_NS = 0.05


def _main_step(delay, tau, stop_ns):
    """Step response of the four delay poles and tau on a uniform grid in ns."""
    a, tau = 0.25e9 * delay, 1e9 * tau
    grid = np.arange(0.0, stop_ns + 2 * GRID_NS, GRID_NS)
    denominator = np.polymul(np.poly1d([a, 1.0]) ** 4, [tau, 1.0])
    _, response = signal.step(signal.lti([1.0], denominator), T=grid)
    return grid, response


def _tail(grid, main, share, period_ns, q):
    """The slow part's own step response, passed through the main poles.

    The slow part is a band-pass of centre 1 / period and quality q: a damped
    ring above q = 0.5, a hump of two time constants below.
    """
    w0 = 1.0 / period_ns
    a = w0 / (2.0 * q)
    wd = np.sqrt(complex(w0 * w0 - a * a))
    if abs(wd) < 1e-6 * w0:
        wd = complex(1e-6 * w0)
    drive = share * np.real(w0 / wd * np.exp(-a * grid) * np.sin(wd * grid))
    return np.convolve(drive, np.diff(main, prepend=0.0))[:grid.size]


def step_response(time, delay, tau, share=0.0, period=1e-9, q=0.5):
    """Share of a unit step reached at `time` after the edge, as the model computes it.

    Four poles of delay / 4 and one of tau carry the step, and the slow part adds
    share times the step response of a band-pass (centre 1 / period, quality q).
    """
    t = 1e9 * np.asarray(time, dtype=float)
    grid, main = _main_step(delay, tau, max(float(np.max(t)), 0.0))
    response = main + _tail(grid, main, share, 1e9 * period, q)
    return np.interp(t, grid, response, left=0.0)


def fit_tail(time, error_lsb, step_lsb, delay, tau, band_lsb=2.0):
    """Share, period and quality of the slow part that best follows a step's tail.

    time: from the edge; error_lsb: (output - final) / LSB, signed so that a
    positive error lies beyond the final value in the step's direction. The fit
    uses the record from the last time that the error stands outside band_lsb.
    """
    time = np.asarray(time, dtype=float)
    error_lsb = np.asarray(error_lsb, dtype=float)
    if time.shape != error_lsb.shape or time.size < 10 or not np.all(np.isfinite(error_lsb)):
        raise ModelError("tail record is short, uneven or not finite")
    if np.any(np.diff(time) <= 0) or not step_lsb > 0 or not tau > 0:
        raise ModelError("tail record must run forward from a positive step and time constant")
    outside = np.nonzero(np.abs(error_lsb) > band_lsb)[0]
    if outside.size == 0 or outside[-1] > time.size - 10:
        raise ModelError(f"step never leaves, or never settles into, {band_lsb} LSB")
    t_ns, wanted = 1e9 * time[outside[-1]:], error_lsb[outside[-1]:]
    grid, main = _main_step(delay, tau, float(t_ns[-1]))
    base = np.interp(t_ns, grid, step_lsb * (main - 1.0))

    def residual(x):
        return base + np.interp(t_ns, grid, _tail(grid, main, x[0], x[1], x[2])) - wanted

    best = None
    for share in (-4.0, 4.0):
        for period in (5.0, 20.0, 60.0):
            for q in (0.2, 1.0):
                fit = optimize.least_squares(residual, [share, period, q],
                                             bounds=([-TAIL_LSB, 1.0, 0.05], [TAIL_LSB, 300.0, 5.0]),
                                             x_scale=[1.0, 10.0, 0.3])
                if best is None or fit.cost < best.cost:
                    best = fit
    tail_lsb, period, q = best.x
    return tail_lsb / step_lsb, 1e-9 * period, q


def settle_error_pct(model_times, transistor_times):
    """Largest departure of the model's settling times from the transistors', in %."""
    if set(model_times) != set(transistor_times) or not model_times:
        raise ModelError("model and transistor steps differ")
    if any(not value > 0 for value in transistor_times.values()):
        raise ModelError("transistor settling times must be positive")
    return max(100.0 * abs(model_times[label] - transistor_times[label]) / transistor_times[label]
               for label in model_times)


def fine_agreement(fines, model_shift, transistor_shift):
    """Largest difference, in volts, between the model's and the transistors' shift of the
    trip point from fine code 8, over the 16 fine codes of a sweep."""
    fines = np.asarray(fines, dtype=float)
    model_shift = np.asarray(model_shift, dtype=float)
    transistor_shift = np.asarray(transistor_shift, dtype=float)
    if fines.shape != (16,) or np.any(np.abs(fines - np.arange(16)) > 1e-6):
        raise ModelError("the fine sweep does not hold codes 0 to 15 in order")
    if model_shift.shape != (16,) or transistor_shift.shape != (16,):
        raise ModelError("a fine shift needs 16 points")
    if not (np.all(np.isfinite(model_shift)) and np.all(np.isfinite(transistor_shift))):
        raise ModelError("a fine shift is not finite")
    model_shift = model_shift - model_shift[8]
    transistor_shift = transistor_shift - transistor_shift[8]
    return float(np.max(np.abs(model_shift - transistor_shift)))
