import os
import pathlib
import re
import subprocess

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small", re.M)


class SimulationError(RuntimeError):
    pass


class SweepError(ValueError):
    pass


def write_spiceinit(folder, root=None, extra_osdi=()):
    root = pathlib.Path.cwd() if root is None else pathlib.Path(root)
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines += [f"osdi {pathlib.Path(path).resolve()}" for path in extra_osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath {root} )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, extra_osdi=()):
    """Run one deck in batch mode in its folder; return its output or raise."""
    folder = pathlib.Path(folder)
    write_spiceinit(folder, extra_osdi=extra_osdi)
    log_path = folder / (pathlib.Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text(errors="replace")
    if result.returncode != 0 or ERROR.search(output):
        raise SimulationError(f"ngspice failed on {deck_name}; see {log_path.name}")
    return output


def integer_parameter(bench_name, name, default, allowed):
    """An integer bench parameter from SIGNOFF_<NAME>, or default where signoff sets none."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"{bench_name}: {name.lower()} = {text!r} is not a number") from None
    if value != int(value) or int(value) not in allowed:
        wanted = f"{allowed.start} to {allowed.stop - 1}" if isinstance(allowed, range) else " or ".join(map(str, allowed))
        raise SystemExit(f"{bench_name}: {name.lower()} = {text}, wanted {wanted}")
    return int(value)


def signoff_includes():
    """Model header and cell netlists that signoff hands a command bench."""
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def dac_fixture(root, vdd, swept=False):
    """The DAC with vref behind 1 kOhm, vth loaded by the comparator at fine 8 and 2 pF, gates from DC sources.

    With swept, the gates follow the voltage on net code, so that one DC sweep of
    vcode walks through the codes.
    """
    ports = gate_ports()
    lines = signoff_includes() + [
        f".include {pathlib.Path(root) / 'spice' / 'dac.spice'}",
        "vdda vdda 0 {vdd}",
        "vrefsrc vrefin 0 1.2",
        "rref vrefin vref 1k",
        "xdac vdda 0 vref vth icmp " + " ".join(ports) + " 0 vdda off icmp1 icmp2 icmp3 dac et=1",
        "xcmp vdda 0 sig vth icmp hit 0 vdda 0 0 0 0 vdda vdda vdda comparator",
        "vsig sig 0 0",
        "chit hit 0 20f",
        "cvth vth 0 2p",
    ]
    if swept:
        return lines + swept_gates(vdd)
    return lines + [f"v{name} {name} 0 {vdd}" for name in ports]


# The switch gates that a swept bench writes out, and the sweep itself. Every
# point starts from the one before, so the sweep runs up from code 0.
SWEPT_GATES = [f"ps_t{i}" for i in range(63)] + [f"ps_b{n}" for n in range(4)]
CODE_SWEEP = ["vcode code 0 0"]
SWEEP = "dc vcode 0 1023 1"


def check_sweep(codes, gates, vdd):
    """Every swept point holds an integer code and the switch gates of that code.

    gates: {net name: voltages at each point}, for ps_t<i> and ps_b<n>.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (1024,) or np.any(np.abs(codes - np.arange(1024)) > 1e-6):
        raise SweepError("sweep does not hold codes 0 to 1023 in order")
    for code in range(1024):
        wanted = gate_voltages(code, vdd)
        for name, volts in gates.items():
            if abs(volts[code] - wanted[name]) > 1e-3 * vdd:
                raise SweepError(f"gate {name} at code {code} is {volts[code]:.3f} V, wanted {wanted[name]:.3f}")


def swept_gates(vdd, high=None):
    """Behavioural gate sources that decode v(code): ps and pd nets for the DAC,
    or, with high set, t and b nets at logic levels for the model."""
    lines = []
    for i in range(63):
        on = f"(v(code) > {16 * (i + 1) - 0.5})"
        lines += _gate_lines(f"t{i}", on, vdd, high)
    for n in range(4):
        # the small offsets keep floor() off its steps at integer codes
        on = f"(floor(v(code)/{2 ** n} + 1e-3) - 2*floor(v(code)/{2 ** (n + 1)} + 1e-3))"
        lines += _gate_lines(f"b{n}", on, vdd, high)
    return lines


def _gate_lines(name, on, vdd, high):
    if high is not None:
        return [f"b{name} {name} 0 v = {high}*{on}"]
    return [f"bps_{name} ps_{name} 0 v = {vdd}*(1 - {on})", f"bpd_{name} pd_{name} 0 v = {vdd}*{on}"]


def code_bits(code):
    """Thermometer and binary bits of a 10-bit code: t[0..62], b[0..3]."""
    if not 0 <= code < 1024:
        raise ValueError(f"code {code} out of range")
    msb, lsb = divmod(code, 16)
    return [int(i < msb) for i in range(63)], [(lsb >> n) & 1 for n in range(4)]


def gate_voltages(code, vdd):
    """Switch gate voltages for one code; the conducting switch of a pair sits at 0 V."""
    t, b = code_bits(code)
    levels = {}
    for name, bits in (("t", t), ("b", b)):
        for i, on in enumerate(bits):
            levels[f"ps_{name}{i}"] = 0.0 if on else vdd
            levels[f"pd_{name}{i}"] = vdd if on else 0.0
    return levels


def gate_ports():
    """Gate nets in the port order of the dac subcircuit."""
    return ([f"ps_t{i}" for i in range(62, -1, -1)] + [f"pd_t{i}" for i in range(62, -1, -1)]
            + [f"ps_b{n}" for n in range(3, -1, -1)] + [f"pd_b{n}" for n in range(3, -1, -1)])


def pwl_bit(levels, edge=1e-9):
    """PWL text for a logic input that takes levels [(time, 0 or 1), ...] at vddl."""
    points = ["0 0"] if levels[0][0] > 0 else []
    value = 0
    for time, new in levels:
        points.append(f"{time:.12g} {{vddl*{value}}}")
        points.append(f"{time + edge:.12g} {{vddl*{new}}}")
        value = new
    return "pwl(" + " ".join(points) + ")"


def code_sources(schedule, edge=1e-9):
    """Bench sources for code[9:0]: schedule is [(time, code), ...], in time order."""
    lines = []
    for bit in range(9, -1, -1):
        levels = [(time, (code >> bit) & 1) for time, code in schedule]
        lines.append(f"vcode{bit} code_src{bit} 0 {pwl_bit(levels, edge)}")
    return lines
