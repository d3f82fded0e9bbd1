import math
import re
import statistics


class SharesError(ValueError):
    pass


KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh"}
BIAS_CELLS = ("vi_bias", "bias_ota")

# DEVICE GROUPS OF THE COMPARATOR
# Each entry names comparator devices; "rest" takes every comparator device that no other group
# names, and "bias" every device of vi_bias and bias_ota.
GROUPS = {
    "followers": ("xmfp", "xmfn"),
    "sources": ("xmsp", "xmsn"),
    "pair": ("xm1", "xm2"),
    "loads": ("xrl*",),
    "second": ("xm3", "xm4", "xm5", "xm6"),
    "rest": (),
    "bias": (),
}

_OFFSET = re.compile(r"^offset_mv = (\S+)\s*$", re.M)


def read_offset(log):
    """The offset_mv figure of one comparator_offset log, in mV."""
    found = _OFFSET.findall(log)
    if len(found) != 1:
        raise SharesError(f"expected one offset_mv line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SharesError(f"offset_mv is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise SharesError(f"offset_mv out of range: {value}")
    return value


def summary(values):
    """Mean, sample sigma and mean plus three sigma, as the offset row takes them."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise SharesError("fewer than two samples")
    if not all(math.isfinite(value) for value in values):
        raise SharesError("a sample is not finite")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma


def _logical_lines(lines):
    """Index ranges of each SPICE statement with its continuation lines."""
    start = None
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            continue
        if start is not None:
            yield start, index
        start = index
    if start is not None:
        yield start, len(lines)


def _model(tokens):
    for position, token in enumerate(tokens):
        if "=" in token:
            return tokens[position - 1].lower() if position > 1 else None
    return tokens[-1].lower()


def _member(cell, name, group):
    if group == "bias":
        return cell in BIAS_CELLS
    if cell != "comparator":
        return False
    if group == "rest":
        return not any(_member(cell, name, other) for other in GROUPS if other not in ("rest", "bias"))
    return any(re.fullmatch(pattern.replace("*", ".*"), name) for pattern in GROUPS[group])


def freeze(text, group):
    """Set mm_ok=0 on every kit device outside `group` ("all" keeps every draw, "none" none).

    Returns the edited netlist and the names (cell, device) that keep their mismatch.
    """
    if group not in GROUPS and group not in ("all", "none"):
        raise SharesError(f"unknown group {group!r}")
    lines = text.splitlines()
    kept, cell = [], None
    for start, stop in list(_logical_lines(lines)):
        statement = " ".join(line.lstrip("+") for line in lines[start:stop])
        tokens = statement.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            cell = tokens[1].lower()
            continue
        if head == ".ends":
            cell = None
            continue
        if not head.startswith("x") or _model(tokens) not in KIT_DEVICES:
            continue
        if "mm_ok=" in statement.lower():
            raise SharesError(f"{cell}.{head} already sets mm_ok")
        if cell not in ("comparator",) + BIAS_CELLS:
            raise SharesError(f"kit device {head} outside the comparator and the bias cells ({cell})")
        if group == "all" or (group != "none" and _member(cell, head, group)):
            kept.append((cell, head))
        else:
            lines[stop - 1] += " mm_ok=0"
    return "\n".join(lines) + "\n", kept


def check(group, kept):
    """Refuse a group that kept none of its named devices, over every file of a run."""
    for pattern in GROUPS.get(group, ()):
        if not any(cell == "comparator" and re.fullmatch(pattern.replace("*", ".*"), name) for cell, name in kept):
            raise SharesError(f"group {group} has no device {pattern}")
    if group != "none" and not kept:
        raise SharesError(f"group {group} holds no device")
