import math
import re

PARAMETERS = ("vds", "vgs", "vdss", "ids")

# Blocks by instance path, as the margins bench places them. The first match wins.
BLOCKS = (
    ("bias_ota", re.compile(r"^xbias\.xota\.")),
    ("vi_bias", re.compile(r"^xbias\.")),
    ("cell_array", re.compile(r"^xarray\.")),
    ("CG_S", re.compile(r"^xsum\.xcgs$")),
    ("CG_D", re.compile(r"^xsum\.xcgd$")),
    ("fc_amp_s", re.compile(r"^xsum\.xas\.")),
    ("fc_amp_d", re.compile(r"^xsum\.xad\.")),
)
IGNORED = re.compile(r"^xcmp\.")  # the comparator is the load, judged by its own benches
EXCLUDED = (
    (re.compile(r"^xarray\.xmw"), "switch, works in triode"),
    (re.compile(r"^xbias\.xsu\d"), "start-up device, off or holding su low once the bias runs"),
)
DIODE = "diode-connected"


class MarginError(ValueError):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_show(text):
    """MOS operating points from ngspice's `show all : vds vgs vdss ids`.

    Returns {instance path: {parameter: value}}. The path is taken from the
    model row (path:model), which must not be cut off. Tables of devices
    without these parameters (capacitors, resistors) are skipped.
    """
    devices = {}
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        fields = lines[k].split()
        if fields[:1] != ["device"]:
            k += 1
            continue
        names = fields[1:]
        k += 1
        model = lines[k].split() if k < len(lines) else []
        if model[:1] == ["model"]:
            if len(model) != len(names) + 1:
                raise MarginError(f"line {k + 1}: model row of the wrong width")
            k += 1
        else:
            model = None  # sources print no model row
        rows = {}
        while k < len(lines) and lines[k].split()[:1] and lines[k].split()[0] in PARAMETERS:
            row = lines[k].split()
            if len(row) != len(names) + 1:
                raise MarginError(f"line {k + 1}: row {row[0]} has {len(row) - 1} values for {len(names)} devices")
            rows[row[0]] = row[1:]
            k += 1
        if set(rows) != set(PARAMETERS):
            raise MarginError(f"device table near line {k}: rows {sorted(rows)} in place of {sorted(PARAMETERS)}")
        for column, name in enumerate(names):
            values = {parameter: _number(rows[parameter][column]) for parameter in PARAMETERS}
            if all(value is None for value in values.values()):
                continue
            if any(value is None for value in values.values()):
                raise MarginError(f"device {name}: unreadable values {[rows[p][column] for p in PARAMETERS]}")
            label = model[column + 1] if model else ""
            if ":" not in label:
                raise MarginError(f"device {name}: instance path missing or cut off in the model row ({label})")
            path = label.split(":", 1)[0].lower()
            if path in devices:
                raise MarginError(f"device {path} listed twice")
            devices[path] = values
    if not devices:
        raise MarginError("no MOS operating points found")
    return devices


def margin(point):
    """Saturation margin |vds| - |vdss| of one device, in volts."""
    return abs(point["vds"]) - abs(point["vdss"])


def exclusion(path, point):
    """Reason why a device is not held to the margin, or None."""
    for pattern, reason in EXCLUDED:
        if pattern.search(path):
            return reason
    if abs(point["vds"] - point["vgs"]) < 1e-6:
        return DIODE
    return None


def block_of(path):
    for name, pattern in BLOCKS:
        if pattern.search(path):
            return name
    if IGNORED.search(path):
        return None
    raise MarginError(f"device {path} belongs to no listed block")


def block_margins(devices):
    """Smallest margin of each block: ({block: (volts, path)}, {path: reason excluded})."""
    worst = {}
    excluded = {}
    for path, point in sorted(devices.items()):
        block = block_of(path)
        if block is None:
            continue
        reason = exclusion(path, point)
        if reason:
            excluded[path] = reason
            continue
        value = margin(point)
        if block not in worst or value < worst[block][0]:
            worst[block] = (value, path)
    missing = [name for name, _ in BLOCKS if name not in worst]
    if missing:
        raise MarginError(f"no device held to a margin in {', '.join(missing)}")
    return worst, excluded


def worst_over_codes(runs):
    """Worst margin of each block over codes: {block: (volts, path, code)}.

    `runs` maps code to the (worst, excluded) pair of block_margins.
    """
    if not runs:
        raise MarginError("no operating points")
    worst = {}
    for code, (blocks, _) in sorted(runs.items()):
        for block, (value, path) in blocks.items():
            if block not in worst or value < worst[block][0]:
                worst[block] = (value, path, code)
    return worst


def render_rst(table, excluded, command, limit=0.1):
    """Document of the margins: table is {corner: {block: (volts, path, code)}}, in row order."""
    names = [name for name, _ in BLOCKS]
    lines = [
        "Saturation margins",
        "==================",
        "",
        "This page is generated by ``make margins`` (scripts/margins_doc.py) and is",
        "not edited by hand.",
        "",
        "Each entry is the smallest saturation margin, abs(vds) - abs(vdss), of the",
        "devices of one block at one corner, over the operating points at codes 0,",
        "512 and 1023, with the device and code that set it. PSP's vdss is the",
        "saturation voltage. The figures are from the schematic, in the run of",
        "",
        "::",
        "",
        f"    {command}",
        "",
        f"and every margin must be at least {1e3 * limit:.0f} mV.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
    ]
    lines += [f"     - {name} (mV)" for name in names]
    smallest = None
    for corner, blocks in table.items():
        lines.append(f"   * - {corner}")
        for name in names:
            value, path, code = blocks[name]
            lines.append(f"     - {1e3 * value:.0f} ({path}, code {code})")
            if smallest is None or value < smallest[0]:
                smallest = (value, corner, path, code)
    value, corner, path, code = smallest
    verdict = "meets" if value >= limit else "misses"
    lines += [
        "",
        f"The smallest margin is {1e3 * value:.0f} mV ({path} at {corner}, code {code}), which {verdict}",
        f"the {1e3 * limit:.0f} mV limit. The comparator is the load here and is not listed.",
        "",
        "Devices not held to the margin",
        "------------------------------",
        "",
    ]
    by_reason = {}
    for path, reason in excluded.items():
        by_reason.setdefault(reason, set()).add(re.sub(r"\[\d+\]", "[*]", path))
    for reason in sorted(by_reason):
        lines.append(f"- {reason[0].upper() + reason[1:]}: {', '.join(sorted(by_reason[reason]))}.")
    return "\n".join(lines) + "\n"
