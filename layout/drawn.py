#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# drawn.py  Block netlist as drawn: no wire loads, links joined
# ----------------------------------------------------------------------------------------------------
"""usage: drawn.py BLOCK IN OUT

Writes the netlist that a drawn block is matched against: the cw_* wire capacitors are left out and
each 0 V link inside BLOCK is removed, its inner net renamed to the port it names.
"""
import re
import sys


def drawn(text, block):
    out, inside, ports, renames, body = [], False, [], {}, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == block:
            inside, ports, body = True, words[2:], []
            out.append(line)
            continue
        if inside and head == ".ends":
            for entry in body:
                out.append(" ".join(renames.get(w, w) for w in entry.split()) if not entry.startswith("*") else entry)
            out.append(line)
            inside = False
            continue
        if head.startswith("cw_"):
            continue
        if inside:
            if head.startswith("v") and len(words) == 4 and words[3] in ("0", "0v", "dc0"):
                a, b = words[1], words[2]
                if b in ports and a not in ports:
                    renames[a] = b
                elif a in ports and b not in ports:
                    renames[b] = a
                else:
                    raise SystemExit(f"drawn: link {words[0]} joins two ports or two inner nets")
                continue
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise SystemExit(f"drawn: subcircuit {block} has no .ends")
    if not any(re.match(r"\.subckt\s+" + re.escape(block) + r"\s", l, re.I) for l in out):
        raise SystemExit(f"drawn: no subcircuit {block}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    block, src, dst = sys.argv[1:]
    with open(src) as f:
        text = f.read()
    with open(dst, "w") as f:
        f.write(drawn(text, block))


if __name__ == "__main__":
    main()
