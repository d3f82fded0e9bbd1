"""Trip points of the comparator at each fine code, and the fine DAC's figures."""
import numpy as np

STEP_V = 1.5625e-3  # one coarse LSB, the ideal fine step
FINE_CODES = 16
MID = 8
SEARCH_CODE = 184
END_CODES = (5, 1023)
RESOLUTION_V = 0.05e-3


class TrimError(ValueError):
    pass


def threshold(code):
    """vth of a DAC code."""
    return (code + 8) * STEP_V


def crossing(sweep, values, level, rising):
    """First crossing of level in sweep order, linearly interpolated, or None."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if sweep.shape != values.shape or sweep.ndim != 1 or sweep.size < 2:
        raise TrimError("sweep and values must be equal 1-D vectors of two or more points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        raise TrimError("non-finite sweep data")
    above = values > level
    for i in range(1, sweep.size):
        if rising and not above[i - 1] and above[i] or not rising and above[i - 1] and not above[i]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            return sweep[i - 1] + share * (sweep[i] - sweep[i - 1])
    return None


def split(scale, values, blocks):
    """Cut a nested sweep, written as one vector, into equal blocks with the same inner scale."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.shape != values.shape or scale.ndim != 1 or blocks < 1 or scale.size % blocks:
        raise TrimError(f"{scale.size} points do not make {blocks} equal blocks")
    points = scale.size // blocks
    inner = scale[:points]
    result = []
    for index in range(blocks):
        part = slice(index * points, (index + 1) * points)
        if not np.allclose(scale[part], inner, rtol=0, atol=1e-12):
            raise TrimError(f"block {index} of the nested sweep has its own scale")
        result.append((scale[part], values[part]))
    return result


def trip_curve(rise, fall):
    """Trip points of the 16 fine codes, each the mean of its rising and falling crossings."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != (FINE_CODES,) or fall.shape != (FINE_CODES,):
        raise TrimError(f"expected {FINE_CODES} rising and {FINE_CODES} falling trip points")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise TrimError("a trip point is missing")
    return (rise + fall) / 2


def _curve(curves, code):
    if code not in curves:
        raise TrimError(f"no trip points at code {code}")
    curve = np.asarray(curves[code], dtype=float)
    if curve.shape != (FINE_CODES,) or not np.all(np.isfinite(curve)):
        raise TrimError(f"code {code} needs {FINE_CODES} finite trip points")
    return curve


def step_error(curves, codes=END_CODES):
    """Largest deviation of any step from one coarse LSB, over the given codes (V)."""
    return max(np.max(np.abs(np.diff(_curve(curves, code)) - STEP_V)) for code in codes)


def span_error(curves, codes=END_CODES):
    """Span error from fine 0 to 15 against 15 LSB, in percent, the largest in magnitude."""
    errors = []
    for code in codes:
        curve = _curve(curves, code)
        errors.append(100 * ((curve[-1] - curve[0]) / (15 * STEP_V) - 1))
    return max(errors, key=abs)


def search(curve):
    """Fine code whose trip point at sig lies nearest vth; the lower code on a tie."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (FINE_CODES,) or not np.all(np.isfinite(curve)):
        raise TrimError(f"the search needs {FINE_CODES} finite trip points")
    return int(np.argmin(np.abs(curve)))


def residual_ratio(curve):
    """Offset left at the trim found, over half the largest step plus the resolution."""
    curve = np.asarray(curve, dtype=float)
    trim = search(curve)
    largest = np.max(np.diff(curve))
    if largest <= 0:
        raise TrimError("the trip point does not rise anywhere over the fine codes")
    return abs(curve[trim]) / (largest / 2 + RESOLUTION_V)


def tracking(curves, trim, codes=END_CODES, reference=SEARCH_CODE):
    """Largest move of the shift trip(code, fine) - trip(code, 8) from the reference code to the
    given codes, over fine 0, fine 15 and the trim found (V)."""
    base = _curve(curves, reference)
    moves = []
    for code in codes:
        curve = _curve(curves, code)
        for fine in sorted({0, FINE_CODES - 1, trim}):
            moves.append(abs((curve[fine] - curve[MID]) - (base[fine] - base[MID])))
    return max(moves)


def figures(curves):
    """The printed figures, in mV, percent and plain ratios."""
    search_curve = _curve(curves, SEARCH_CODE)
    trim = search(search_curve)
    result = {
        "fine_step_mv": 1e3 * step_error(curves),
        "fine_span_pct": span_error(curves),
        "trim_code": trim,
        "offset_mv": 1e3 * search_curve[MID],
        "residual_mv": 1e3 * abs(search_curve[trim]),
        "largest_step_mv": 1e3 * np.max(np.diff(search_curve)),
        "trim_residual_ratio": residual_ratio(search_curve),
        "trim_tracking_mv": 1e3 * tracking(curves, trim),
    }
    for code in END_CODES:
        curve = _curve(curves, code)
        result[f"span_{code}_mv"] = 1e3 * (curve[-1] - curve[0])
    return result


def spread(curves):
    """Trimmed trip points of channels that share vth, each at its own trim found by the search,
    and their spread over the largest measured step of any channel plus twice the resolution.

    curves: one 16-point trip curve (trip point minus vth) for each channel.
    Returns (trims, trimmed trip points, largest step, ratio)."""
    if len(curves) < 2:
        raise TrimError("the spread needs two or more channels")
    trims, trimmed, largest = [], [], 0.0
    for curve in curves:
        curve = np.asarray(curve, dtype=float)
        trims.append(search(curve))
        trimmed.append(float(curve[trims[-1]]))
        largest = max(largest, float(np.max(np.diff(curve))))
    if largest <= 0:
        raise TrimError("no channel's trip point rises over the fine codes")
    return trims, trimmed, largest, (max(trimmed) - min(trimmed)) / (largest + 2 * RESOLUTION_V)
