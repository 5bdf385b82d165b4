#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# deck.py  Plain bench deck under the corner's header and netlist
# ----------------------------------------------------------------------------------------------------
import os
import re
import shutil
import sys
import time

sys.path.insert(0, os.path.join(os.getcwd(), "model"))
import slots  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|source) stepping failed$", re.I)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: deck.py BENCH.sp")
    deck = os.path.abspath(sys.argv[1])
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    name = os.path.splitext(os.path.basename(deck))[0]

    # kit set-up for the PSP devices
    kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not os.path.isfile(kit):
        raise SystemExit(f"{name}: the kit's .spiceinit is missing ({kit})")
    shutil.copy(kit, os.path.join(run, ".spiceinit"))

    # title line, corner, cells, then the deck's body
    with open(deck) as f:
        lines = f.readlines()
    text = lines[0] + f'.include "{header}"\n.include "{netlist}"\n' + "".join(lines[1:])
    path = os.path.join(run, name + ".sp")
    with open(path, "w") as f:
        f.write(text)

    start = time.time()
    r = slots.run(["ngspice", "-b", path], slots.BLOCK, cwd=run, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(run, name + ".log"), "w") as f:
        f.write(out + f"\nwall time {time.time() - start:.1f} s\n")
    # A failed stepping method is no failure where a later one settled the operating point.
    settled = "stepping completed" in out or "Transient op finished successfully" in out
    bad = [l for l in out.splitlines()
           if (l.lower().startswith("error") or "failed" in l.lower()) and not (settled and STEPPING.match(l))]
    if r.returncode != 0 or bad:
        raise SystemExit(f"{name}: ngspice failed (exit {r.returncode}): {bad[:3]}")

    figures = [l.strip() for l in out.splitlines() if FIGURE.match(l.strip())]
    if not figures:
        raise SystemExit(f"{name}: the deck printed no figure")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
