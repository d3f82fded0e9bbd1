import re

import numpy as np

from chathresh import pulses


class ChannelsError(ValueError):
    pass


EXTRA = (1, 2, 3)
NODESET = re.compile(r"^\.nodeset v\(xch\.xcore\.xcmp\.([^)]+)\)=(\S+)\s*$")


def fine_bits(fine):
    """Bits 3 to 0 of an offset-binary fine code."""
    if not 0 <= fine <= 15 or fine != int(fine):
        raise ChannelsError(f"fine code {fine} is not 0 to 15")
    return [(int(fine) >> bit) & 1 for bit in (3, 2, 1, 0)]


def extra_channels(fines):
    """Deck lines for channels 1 to 3 on vth: fine sources at vddl, their shifters
    and comparators, fed from the spare bias sinks icmp1 to icmp3 and from off."""
    if len(fines) != len(EXTRA):
        raise ChannelsError(f"{len(fines)} fine codes for {len(EXTRA)} channels")
    lines = []
    for channel, fine in zip(EXTRA, fines):
        highs, lows = [], []
        for bit, value in zip((3, 2, 1, 0), fine_bits(fine)):
            name = f"f{channel}_{bit}"
            lines.append(f"v{name} {name} 0 {{vddl*{value}}}")
            lines.append(f"xls{channel}_{bit} vdda vddd 0 {name} hi{channel}_{bit} hib{channel}_{bit} lvlshift")
            highs.append(f"hi{channel}_{bit}")
            lows.append(f"hib{channel}_{bit}")
        lines.append(f"xcmp{channel} vdda 0 sig{channel} vth icmp{channel} hit{channel} off "
                     + " ".join(highs + lows) + " comparator")
        lines.append(f"chit{channel} hit{channel} 0 20f")
    return lines


def extra_nodesets(text):
    """The reset-state nodesets with each line of the channel's comparator repeated
    for the comparators of channels 1 to 3; every other line is kept as it is."""
    out, copied = [], 0
    for line in text.splitlines():
        out.append(line)
        match = NODESET.match(line)
        if match:
            copied += 1
            out += [f".nodeset v(xcmp{channel}.{match.group(1)})={match.group(2)}" for channel in EXTRA]
    if copied == 0:
        raise ChannelsError("no nodeset of the channel's comparator found")
    return "\n".join(out) + "\n"


def count_windows(time, hit, window, rail, labels=(1, 2, 3)):
    """Rising passes of hit, thresholds at 0.7 and 0.3 of the rail, in each window label."""
    time = np.asarray(time, dtype=float)
    hit = np.asarray(hit, dtype=float)
    window = np.asarray(window, dtype=float)
    if not (time.shape == hit.shape == window.shape) or time.size < 10:
        raise ChannelsError("time, hit and window records differ or are too short")
    if not rail > 0:
        raise ChannelsError("supply is not positive")
    counts = []
    for label in labels:
        inside = np.abs(window - label) < 1e-6
        if np.count_nonzero(inside) < 10:
            raise ChannelsError(f"window {label} holds fewer than 10 samples")
        counts.append(pulses.count_pulses(time[inside], hit[inside], 0.7 * rail, 0.3 * rail))
    return tuple(counts)
