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

The kit's mismatch card scales its threshold and mobility draws with 1/sqrt(m) but draws width and
length once an instance, which would give a set of m units the spread of one. A set therefore goes
through a subcircuit of its own (BLOCK_units_MODEL) that divides the kit's width and length sigmas by
sqrt(units) for the card inside it, the values read from the kit's cards.
"""
import os
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHARED = ("ad", "as", "pd", "ps")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
CARDS = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")


def value(word):
    mt = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", word)
    if not mt:
        raise SystemExit(f"merge: unreadable value {word}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    return float(mt.group(1)) * scale[mt.group(2)]


def kit_draws(cards, model):
    """(parameter line, {sigma name: value}) of the kit's mismatch card of model, for its width and
    length draws. Any other draw of the card must scale with 1/sqrt(m), or a merged set would not
    stand for its units."""
    text = re.sub(r"\n\+", " ", cards)
    card = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not card:
        raise SystemExit(f"merge: the kit's cards hold no subcircuit {model}")
    draws = re.findall(r"(\w+)\s*=\s*'agauss\(\s*([^,]+?)\s*,\s*([^,]+?)\s*,", card.group(2))
    sizes = [(param, nominal, sigma) for param, nominal, sigma in draws if param in ("w", "l")]
    if {param for param, _, _ in sizes} != {"w", "l"}:
        raise SystemExit(f"merge: the kit's card of {model} draws no width or no length")
    if any(nominal != param or not re.fullmatch(r"\w+", sigma) for param, nominal, sigma in sizes):
        raise SystemExit(f"merge: the kit's card of {model} draws its size in an unexpected form")
    odd = [param for param, _, sigma in draws
           if param not in ("w", "l") and not re.search(r"/\s*sqrt\(\s*m\s*\*", sigma)]
    if odd:
        raise SystemExit(f"merge: the kit's card of {model} draws {', '.join(sorted(set(odd)))} once an instance")
    sigmas = {sigma for _, _, sigma in sizes}
    values = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I))
    missing = sorted(name for name in sigmas if name not in values)
    if missing:
        raise SystemExit(f"merge: the kit's cards give no value for {', '.join(missing)}")
    return card.group(1).split(), {name: value(values[name]) for name in sigmas}


def units_cell(block, model, cards):
    """Subcircuit BLOCK_units_MODEL: the kit's device of m = units, its width and length sigmas divided
    by sqrt(units)."""
    line, sigmas = kit_draws(cards, model)
    ports = [w for w in line if "=" not in w]
    params = [w for w in line if "=" in w and w.split("=")[0].lower() != "m"]
    passed = " ".join(f"{p.split('=')[0]}={p.split('=')[0]}" for p in params)
    name = f"{block}_units_{model}"
    return name, "\n".join(
        [f".subckt {name} {' '.join(ports)} units=1 {' '.join(params)}"] +
        [f".param {sigma}='{v:.6g}/sqrt(units)'" for sigma, v in sorted(sigmas.items())] +
        [f"X0 {' '.join(ports)} {model} {passed} m=units", f".ends {name}"])


def merge(block, text, cards):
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

    cells, out = {}, [lines[start]]
    for k, key in enumerate(order):
        model, w, l, g, b, (d, s) = key
        units = groups[key]
        shared = ""
        if all(all(p in u for p in SHARED) for u in units):
            shared = " ".join(f"{p}={sum(value(u[p]) for u in units) / len(units):.4e}" for p in SHARED) + " "
        extra = {p: units[0][p] for p in units[0] if p not in SHARED + ("w", "l")}
        tail = " ".join(f"{p}={v}" for p, v in extra.items())
        if len(units) == 1:
            out.append(f"X{k} {d} {g} {s} {b} {model} {shared}w={w} l={l} {tail} m={len(units)}".replace("  ", " "))
            continue
        if model not in cells:
            cells[model] = units_cell(block, model, cards)
        out.append(f"X{k} {d} {g} {s} {b} {cells[model][0]} {shared}w={w} l={l} {tail} units={len(units)}"
                   .replace("  ", " "))
    out += others + [lines[end]]
    devices = sum(len(v) for v in groups.values())
    return ("\n".join(lines[:start] + [c[1] for c in cells.values()] + out + lines[end + 1:]) + "\n", devices,
            len(order))


def read_cards(folder=KIT):
    text = []
    try:
        for name in CARDS:
            with open(os.path.join(folder, name)) as f:
                text.append(f.read())
        return "\n".join(text)
    except OSError as e:
        raise SystemExit(f"merge: the kit's mismatch cards are missing ({e})")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    block, flat, dst = sys.argv[1:]
    with open(flat) as f:
        text, devices, merged = merge(block, f.read(), read_cards())
    with open(dst, "w") as f:
        f.write(f"* {block}: Magic's extraction with parallel devices merged, written by layout/merge.py\n" + text)
    print(f"merge: {block}: {devices} transistors as {merged} devices")


if __name__ == "__main__":
    main()
