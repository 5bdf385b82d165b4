#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# deck.py  Plain bench deck under the corner's header and netlist
# ----------------------------------------------------------------------------------------------------
import os
import re
import shutil
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import slots  # noqa: E402
import line as L  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge as M  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed$", re.I)
TAP_PORTS = ["in", "tap0", "tap4", "n4", "ibias"] + [f"g{b}" for b in range(9)] + ["vdd", "vss"]


def element_nets(lines):
    """Every token of the deck's element lines (continuations joined) outside subcircuits and the
    control block."""
    joined = []
    for line in lines:
        s = line.strip().lower()
        if s.startswith(".control"):
            break
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    nets, inside = set(), False
    for s in joined:
        if s.startswith(".subckt"):
            inside = True
        elif s.startswith(".ends"):
            inside = False
        elif s and not inside and s[0] not in "*.":
            nets.update(t for t in s.split()[1:] if "=" not in t)
    return nets


def tap_fixture(cells):
    """The master cut to its taps (E, C1 and L with their wires and the bias, line.fixture), ports in
    TAP_PORTS order."""
    ports, _, text = L.fixture(cells, taps=True)
    if sorted(ports) != sorted(TAP_PORTS):
        raise SystemExit(f"deck: the master's tap fixture has ports {ports}, expected {TAP_PORTS}")
    head, rest = text.split("\n", 1)
    return f".subckt tap_fixture {' '.join(TAP_PORTS)}\n{rest}"


def top_wires(nets):
    """The analog top's wire loads (cw_*) on the nets given."""
    ports, body = L.subckt(L.read_spice(os.path.join(ROOT, "netlist", "top.sp")), "strobe_analog")
    out = [ln.split() for ln in body if ln.strip().lower().startswith("cw_")]
    return "".join(f"{tok[0]} {tok[1]} {'0' if tok[2] == 'vss' else tok[2]} {tok[3]}\n"
                   for tok in out if tok[1] in nets)


def compose(deck, header, netlist, extra=""):
    """Title line, corner, cells, the master's tap fixture where the deck uses it, the lines given in
    extra, the deck's body and the top's wires on its nets."""
    with open(deck) as f:
        lines = f.read().splitlines(keepends=True)
    nets = element_nets(lines[1:])
    parts = ""
    if "tap_fixture" in nets:
        cells = L.read_spice(netlist)
        parts = "* master cut to its taps\n" + tap_fixture(cells)
        if "pair" in nets and not re.search(r"^\.subckt\s+pair\s", cells, re.M | re.I):
            # An extracted master is flat, so the bench's tap4 driver takes the schematic's pair.
            ports, body = L.subckt(L.read_spice(os.path.join(ROOT, "build", "netlist", "master.sp")), "pair")
            parts += f".subckt pair {' '.join(ports)}\n" + "\n".join(body) + "\n.ends pair\n"
    wires = top_wires(nets)
    end = next((k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".control")), len(lines))
    return (lines[0] + f'.include "{header}"\n.include "{netlist}"\n' + parts + extra + "".join(lines[1:end]) +
            ("* wires of the analog top\n" + wires if wires else "") + "".join(lines[end:]))


# A drawn block's one deck sets the end of its configuration, so it may take its slot ahead of the
# short block decks: deck.py --priority line BENCH.sp
PRIORITIES = {"line": slots.LINE, "block": slots.BLOCK}


def merged(netlist, block, run_dir, cards=None):
    """The cells of netlist with block's parallel devices merged (layout/merge.py), written beside the run;
    returns its path. Signoff's flat extraction of a drawn block then simulates as strobe's benches see it."""
    with open(netlist) as f:
        text, devices, groups = M.merge(block, f.read(), M.read_cards() if cards is None else cards)
    path = os.path.join(run_dir, f"cells_{block}_merged.spice")
    with open(path, "w") as f:
        f.write(f"* {netlist} with {block}'s {devices} transistors as {groups} devices (layout/merge.py)\n" + text)
    return path


def run(deck, priority=slots.BLOCK, extra="", tag=None, merge=None):
    """The deck composed (extra before its body) and run in the run folder under tag (the deck's name);
    returns its figure lines. With merge, that block's parallel devices are merged first."""
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    name = tag or os.path.splitext(os.path.basename(deck))[0]
    if merge:
        netlist = merged(netlist, merge, run_dir)

    # kit set-up for the PSP devices
    kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not os.path.isfile(kit):
        raise SystemExit(f"{name}: the kit's .spiceinit is missing ({kit})")
    shutil.copy(kit, os.path.join(run_dir, ".spiceinit"))

    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write(compose(deck, header, netlist, extra))

    start = time.time()
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = slots.run(["ngspice", "-b", path], priority, cwd=run_dir, env=env, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(out + f"\nwall time {time.time() - start:.1f} s\n")
    return figures_of(name, r.returncode, out)


def figures_of(name, returncode, out):
    """The deck's figure lines; an error, a failed line or no figure fails the run."""
    # A failed stepping method is no failure where a later one settled the operating point.
    settled = "stepping completed" in out or "Transient op finished successfully" in out
    bad = [l for l in out.splitlines()
           if (l.lower().startswith("error") or "failed" in l.lower()) and not (settled and STEPPING.match(l))]
    if returncode != 0 or bad:
        raise SystemExit(f"{name}: ngspice failed (exit {returncode}): {bad[:3]}")

    figures = [l.strip() for l in out.splitlines() if FIGURE.match(l.strip())]
    if not figures:
        raise SystemExit(f"{name}: the deck printed no figure")
    return figures


def main():
    args = sys.argv[1:]
    priority, block = slots.BLOCK, None
    if len(args) >= 3 and args[0] == "--priority" and args[1] in PRIORITIES:
        priority = PRIORITIES[args[1]]
        args = args[2:]
    if len(args) >= 3 and args[0] == "--merge":
        block = args[1]
        args = args[2:]
    if len(args) != 1:
        raise SystemExit("usage: deck.py [--priority line|block] [--merge BLOCK] BENCH.sp")
    print("\n".join(run(os.path.abspath(args[0]), priority, merge=block)))


if __name__ == "__main__":
    main()
