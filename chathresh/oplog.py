"""Reads from an ngspice log whether the operating point came from the transient fallback."""
import pathlib

FALLBACK = "Transient op started"
CIRCUIT = "Circuit:"
SOLVED = "Initial Transient Solution"


class OpLogError(ValueError):
    pass


def op_fallback(path):
    """1 if the run's operating point came from ngspice's transient fallback, else 0.

    The log must name its circuit and show the start of the transient, so that a
    missing, empty or cut-off log is never read as a converged operating point.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise OpLogError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if CIRCUIT not in text:
        raise OpLogError(f"{path.name} is not an ngspice log")
    if SOLVED not in text:
        raise OpLogError(f"{path.name} ends before the transient's initial solution")
    # stdout and stderr interleave in the log, so the note can sit mid-line
    return int(FALLBACK in text)
