import re

import numpy as np

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class SummingError(ValueError):
    pass


def figures(text, names):
    """The figures `names` from a bench's printed "name = value" lines, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SummingError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SummingError(f"{name} is not a number: {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise SummingError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SummingError(f"figures missing: {', '.join(missing)}")
    return found


def widest_span(points, limit=1.0):
    """Widest full scale held with INL within `limit`, stepping up the R_L scale.

    points: (rl_scale, full_scale_v, inl_lsb) in any order. Returns the last
    point that holds, with every smaller scale holding too, and the first point
    that fails (None when every point holds, so the span is a lower bound).
    """
    points = sorted(points)
    if len({point[0] for point in points}) != len(points):
        raise SummingError("an R_L scale appears twice")
    if not points:
        raise SummingError("no span points")
    held = None
    for point in points:
        if point[2] > limit:
            if held is None:
                raise SummingError(f"INL {point[2]} LSB at the smallest scale {point[0]}: no span holds")
            return held, point
        held = point
    return held, None
