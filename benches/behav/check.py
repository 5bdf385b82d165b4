#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# check.py  Behavioural loop verdict from the loop script's figures
# ----------------------------------------------------------------------------------------------------
import re
import sys

UNITS = 3  # lock code against the behavioural line's one-period code


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"behav: unreadable figure line: {line!r}")
    return out


def verdict(fig):
    """List of reasons the behavioural loop fails; empty when it passes."""
    missing = [k for k in ("locked", "settled_code", "lock_code_found") if k not in fig]
    if missing:
        return [f"the loop script printed no {', '.join(missing)}"]
    bad = []
    if fig["locked"] != 1:
        bad.append(f"locked = {fig['locked']:g} (lock held with fail low is 1)")
    if abs(fig["settled_code"] - fig["lock_code_found"]) > UNITS:
        bad.append(f"lock code {fig['settled_code']:g} is more than {UNITS} units from the line's "
                   f"one-period code {fig['lock_code_found']:g}")
    return bad


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: check.py FIGURES")
    with open(sys.argv[1]) as f:
        bad = verdict(figures(f.read()))
    for b in bad:
        print(f"behav: FAIL: {b}")
    if bad:
        raise SystemExit(1)
    print("behav: PASS")


if __name__ == "__main__":
    main()
