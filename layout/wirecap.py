#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# wirecap.py  Wire capacitance of named nets in an extraction
# ----------------------------------------------------------------------------------------------------
"""usage: wirecap.py FLAT BLOCK NET [NET ...]

Prints the wire capacitance of each NET in Magic's flat extraction FLAT of BLOCK: the sum of every
capacitor with the net on one side, to the supplies and coupling to other nets alike. Device junctions
and gates are not wire. Then the spread, the largest net less the smallest.
"""
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WireError(Exception):
    pass


def value(word):
    mt = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnum]?)", word)
    if not mt:
        raise WireError(f"wirecap: unreadable capacitance {word}")
    return float(mt.group(1)) * SCALE[mt.group(2)]


def wire_caps(text, block, nets):
    """{net: farads} for each of nets in subcircuit block of an extraction's text."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    head = re.compile(r"\.subckt\s+" + re.escape(block) + r"\s", re.I)
    start = next((k for k, ln in enumerate(lines) if head.match(ln)), None)
    if start is None:
        raise WireError(f"wirecap: the extraction has no subcircuit {block}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise WireError(f"wirecap: subcircuit {block} has no .ends")

    total = {n: 0.0 for n in nets}
    capacitors = 0
    for line in lines[start + 1:end]:
        words = line.split(" $")[0].split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WireError(f"wirecap: unexpected capacitor line: {line}")
        a, b, farads = words[1], words[2], value(words[3])
        if farads < 0:
            raise WireError(f"wirecap: negative capacitor: {line}")
        capacitors += 1
        for n in {a, b}:
            if n in total:
                total[n] += farads
    if capacitors == 0:
        raise WireError(f"wirecap: subcircuit {block} holds no capacitors")
    missing = [n for n in nets if not total[n] > 0]
    if missing:
        raise WireError(f"wirecap: no wire on {', '.join(missing)}")
    return total


def spread(caps):
    """Largest less smallest, with the nets that set it."""
    high = max(caps, key=caps.get)
    low = min(caps, key=caps.get)
    return caps[high] - caps[low], high, low


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    flat, block, nets = sys.argv[1], sys.argv[2], sys.argv[3:]
    try:
        with open(flat) as f:
            caps = wire_caps(f.read(), block, nets)
    except (OSError, WireError) as e:
        raise SystemExit(str(e))
    for n in nets:
        print(f"{n:<8} {caps[n] * 1e15:8.2f} fF")
    width, high, low = spread(caps)
    print(f"{'spread':<8} {width * 1e15:8.2f} fF ({high} less {low})")


if __name__ == "__main__":
    main()
