#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# merge.py  Extracted block with its parallel devices merged
# ----------------------------------------------------------------------------------------------------
"""usage: merge.py BLOCK FLAT OUT

Writes Magic's flat extraction FLAT of BLOCK with every set of parallel transistors (same model, width,
length and nets, drain and source either way) as one device of m units, its junction areas and
perimeters the set's mean. Capacitors, resistors and every other element are kept as extracted. The
units of a weight are drawn one device each and simulate as one instance, as the schematic holds them,
at an eighth of the devices.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHARED = ("ad", "as", "pd", "ps")


def value(word):
    mt = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", word)
    if not mt:
        raise SystemExit(f"merge: unreadable value {word}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    return float(mt.group(1)) * scale[mt.group(2)]


def merge(block, text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((k for k, ln in enumerate(lines) if re.match(r"\.subckt\s+" + re.escape(block) + r"\s", ln, re.I)),
                 None)
    if start is None:
        raise SystemExit(f"merge: the extraction has no subcircuit {block}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"merge: subcircuit {block} has no .ends")

    groups, order, others = {}, [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in MOS:
            params = dict(w.split("=", 1) for w in words[6:])
            if "m" in params or "w" not in params or "l" not in params:
                raise SystemExit(f"merge: unexpected device line: {line}")
            d, g, s, b = words[1:5]
            if d > s:
                params = {**params, **{a: params[z] for a, z in (("ad", "as"), ("as", "ad"), ("pd", "ps"),
                                                                  ("ps", "pd")) if z in params}}
            key = (words[5], params["w"], params["l"], g, b, tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
        else:
            others.append(line)

    out = [lines[start]]
    for k, key in enumerate(order):
        model, w, l, g, b, (d, s) = key
        units = groups[key]
        shared = ""
        if all(all(p in u for p in SHARED) for u in units):
            shared = " ".join(f"{p}={sum(value(u[p]) for u in units) / len(units):.4e}" for p in SHARED) + " "
        extra = {p: units[0][p] for p in units[0] if p not in SHARED + ("w", "l")}
        tail = " ".join(f"{p}={v}" for p, v in extra.items())
        out.append(f"X{k} {d} {g} {s} {b} {model} {shared}w={w} l={l} {tail} m={len(units)}".replace("  ", " "))
    out += others + [lines[end]]
    devices = sum(len(v) for v in groups.values())
    return "\n".join(lines[:start] + out + lines[end + 1:]) + "\n", devices, len(order)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    block, flat, dst = sys.argv[1:]
    with open(flat) as f:
        text, devices, merged = merge(block, f.read())
    with open(dst, "w") as f:
        f.write(f"* {block}: Magic's extraction with parallel devices merged, written by layout/merge.py\n" + text)
    print(f"merge: {block}: {devices} transistors as {merged} devices")


if __name__ == "__main__":
    main()
