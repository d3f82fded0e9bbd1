#!/usr/bin/env python3
"""Magic's extraction of a drawn block with its parallel fingers joined, for simulation."""
import argparse
import re
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    value = float(match[1])
    return value * SCALE.get(match[2][:1].lower(), 1.0) if match[2] else value


def joined(lines):
    """The cards of a netlist, with continuation lines folded in."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip("\n"))
    return cards


def merge(cards):
    """Join MOS fingers that share every terminal and length. A finger whose four
    terminals are one net carries nothing, so it is left out."""
    groups, order, kept, dropped = defaultdict(list), [], [], 0
    for card in cards:
        words = card.split()
        if words and words[0][:1].upper() == "X" and len(words) > 5 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:])
            if drain == gate == source == bulk:
                dropped += 1
                continue
            # drain and source are interchangeable, so a finger turned over joins its neighbours
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            key = (drain, gate, source, bulk, model, values["l"])
            if key not in groups:
                order.append(key)
            groups[key].append(values)
            kept.append(None)
        else:
            kept.append(card)

    devices = []
    for n, key in enumerate(order):
        drain, gate, source, bulk, model, length = key
        fingers = groups[key]
        total = {name: sum(number(one.get(name, "0")) for one in fingers) for name in ("w", "ad", "as", "pd", "ps")}
        devices.append(f"XM{n} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} ng={len(fingers)} "
                       f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")

    out, placed = [], False
    for card in kept:
        if card is None:
            if not placed:
                out += devices
                placed = True
        else:
            out.append(card)
    return out, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    with open(args.extracted) as source:
        cards = joined(source)
    out, dropped = merge(cards)
    out[0] = out[0] + ", fingers joined"
    with open(args.merged, "w") as target:
        target.write("\n".join(out) + "\n")
    devices = sum(1 for card in out if card.startswith("XM"))
    print(f"{args.merged}: {devices} devices, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
