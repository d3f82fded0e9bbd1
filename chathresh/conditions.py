import math

import numpy as np


class ConditionsError(ValueError):
    pass


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise ConditionsError(f"not a number: {text!r} in {line!r}") from None


def parse_runs(text, bench):
    """Runs that `signoff sim` printed for one bench, as [(corner, params, figures)].

    Each run is one line, "BENCH CORNER [NAME=VALUE ...]: NAME=VALUE, ...".
    A line of the bench that does not read this way is an error.
    """
    runs = []
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        label, colon, values = line[len(bench) + 1:].partition(": ")
        words = label.split()
        if not colon or not words:
            raise ConditionsError(f"unparsed line: {line!r}")
        params = {}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or not name:
                raise ConditionsError(f"unparsed parameter {word!r} in {line!r}")
            params[name] = _number(value, line)
        figures = {}
        for item in values.split(","):
            name, equals, value = item.strip().partition("=")
            if not equals or not name:
                raise ConditionsError(f"unparsed figure {item!r} in {line!r}")
            figures[name] = _number(value, line)
        runs.append((words[0], params, figures))
    return runs


def select(runs, corner, params):
    """Figures of the one run at `corner` whose parameters are exactly `params`.

    Rows pinned to other parameters add runs of their own, which are skipped.
    """
    def same(run_params):
        return run_params.keys() == params.keys() and all(
            math.isclose(run_params[name], float(value), rel_tol=1e-6) for name, value in params.items())

    found = [figures for run_corner, run_params, figures in runs if run_corner == corner and same(run_params)]
    if len(found) != 1:
        pins = " ".join(f"{name}={value}" for name, value in params.items())
        raise ConditionsError(f"{len(found)} runs at {corner} {pins}")
    return found[0]


def figure(figures, name):
    if name not in figures:
        raise ConditionsError(f"figure {name} missing")
    return figures[name]


def fires_cleanly(figures):
    """The channel fired once on the N = pe flash, never on N = pe - 1 and never between."""
    return (figure(figures, "fired_n") == 1 and figure(figures, "fired_n_minus_1") == 0
            and figure(figures, "errors") == 0)


def shortest_passing(grid, passes):
    """Smallest value of an ascending grid at which `passes` holds, by bisection.

    Passing is taken to be monotonic in the grid value. Both ends are tried
    first. Returns the value (None where even the largest fails) and every
    value tried with its outcome, in order.
    """
    grid = list(grid)
    if not grid or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ConditionsError("grid must be ascending and not empty")
    tried = []

    def trial(index):
        outcome = bool(passes(grid[index]))
        tried.append((grid[index], outcome))
        return outcome

    high = len(grid) - 1
    if not trial(high):
        return None, tried
    if high == 0 or trial(0):
        return grid[0], tried
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return grid[high], tried


def pulse_peak(time, volts):
    """Peak of a positive pulse that has fallen again before the record ends."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 3 or not np.all(np.isfinite(volts)):
        raise ConditionsError("pulse record too short, unequal or not finite")
    top = int(np.argmax(volts))
    if volts[top] <= 0 or volts[-1] > 0.5 * volts[top]:
        raise ConditionsError("no positive pulse that falls again inside the record")
    return float(volts[top])


def front_end_gains(peaks, reference_pole, reference_gain):
    """Gain for each pole that gives the 1 pe peak that the reference pole has at its gain."""
    if reference_pole not in peaks:
        raise ConditionsError(f"no peak at the reference pole {reference_pole}")
    if any(not peak > 0 for peak in peaks.values()):
        raise ConditionsError("peaks must be positive")
    return {pole: reference_gain * peaks[reference_pole] / peak for pole, peak in peaks.items()}
