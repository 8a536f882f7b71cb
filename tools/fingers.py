#!/usr/bin/env python3
# =============================================================================
# fingers.py  parallel MOS fingers of an extracted netlist as one device
# =============================================================================
"""Merge the parallel fingers of a flat extracted netlist.

Magic writes every finger of a MOS as its own device, about 5,200 in
pi_core, and ngspice then runs the core several times slower than the
schematic. Fingers of one model, width and length on the same gate, bulk and
pair of diffusion nets are written here as one device with m equal to their
count. Source and drain are swapped where a finger faces the other way, with
their junction areas and perimeters, and each junction value is the mean over
the fingers, so m times it is the total that Magic found. Capacitors,
resistors and every other line pass unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def joined(lines):
    """Continuation lines (+) appended to the line before them."""
    cards = []
    for line in lines:
        if line.startswith("+"):
            if not cards:
                raise NetlistError("a continuation line opens the netlist")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip("\n"))
    return cards


def parse_mos(card):
    words = card.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or plain[4] not in MOS_MODELS:
        return None
    values = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    for key in ("w", "l", *JUNCTIONS):
        if key not in values:
            raise NetlistError(f"{words[0]} has no {key}")
        number(values[key])
    drain, gate, source, bulk, model = plain
    return words[0], drain, gate, source, bulk, model, values


def merge(lines):
    """The netlist lines with parallel fingers merged."""
    cards = joined(lines)
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    out = []
    for card in cards:
        mos = parse_mos(card) if card[:1] in "Xx" else None
        if mos is None:
            out.append(card)
            continue
        name, drain, gate, source, bulk, model, values = mos
        junction = {key: number(values[key]) for key in JUNCTIONS}
        if drain > source:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        others = tuple((key, value) for key, value in values.items() if key not in (*JUNCTIONS, "m"))
        key = (model, drain, gate, source, bulk, others)
        copies = int(round(number(values.get("m", "1"))))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sum": dict.fromkeys(JUNCTIONS, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += copies
        for part in JUNCTIONS:
            group["sum"][part] += junction[part] * copies

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, bulk, others = item
        group = groups[item]
        mean = {part: group["sum"][part] / group["count"] for part in JUNCTIONS}
        sizes = " ".join(f"{key}={value}" for key, value in others)
        junctions = " ".join(f"{part}={mean[part]:.9g}" for part in JUNCTIONS)
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} {junctions} m={group['count']}")
    return text, len(groups)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="flat extracted netlist, as signoff extract writes it")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        before = sum(1 for card in joined(lines) if card[:1] in "Xx" and parse_mos(card))
        text, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"fingers: {before} MOS fingers merged into {after} devices", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
