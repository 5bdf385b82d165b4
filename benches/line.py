#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# line.py  Master line bench: range, bands and fine steps
# ----------------------------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import linefit  # noqa: E402
import measure as m  # noqa: E402
import slots  # noqa: E402
from codes import bits as code_bits  # noqa: E402

# ---- stimulus ----
EDGE = 150e-12          # source ramp
RSRC = 200              # source impedance, ohm
T400 = 2.5e-9
T200 = 5.0e-9
CODE_LEAD = 0.3e-9      # code bits settle this long before the ck4 edge
CK4_HIGH = 1.0e-9
TSTEP_MAX = 10e-12

# ---- clocked runs: settle, measured and tail cycles a code ----
CYCLES = {T400: (2, 2, 1), T200: (1, 2, 1)}

# ---- stepped sweep ----
SWEEP_LEAD = 2.0e-9
SWEEP_LEAD_FIRST = 3.0e-9
HOLD_SCALE = 1.3
HOLD_PAD = 0.3e-9
PROBE_HOLD = {48: 20e-9, 399: 5e-9}
SWEEP_DECKS = 14
BANDS = range(1, 8)

# ---- lock search ----
LOCK_DECKS = 6          # decks for one lock code at most
TABLES = os.path.join(ROOT, "model", "tables")

JOBS = int(os.environ.get("BENCH_JOBS", "3"))
CODE_NETS = [f"c{k}" for k in range(9)]
MASTER = ("xrxc", "xm", "xpd")     # the top's clock path
FIRST, RANGE, SWEEP = 0, 1, 2   # deck priorities
RUNNING = set()
BENCHES = []


# ----------------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------------

class Slots:
    """At most JOBS ngspice runs at once; a waiting deck of lower priority number goes first."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.seq = 0
        self.cond = threading.Condition()

    def acquire(self, priority):
        with self.cond:
            self.seq += 1
            me = (priority, self.seq)
            self.waiting.append(me)
            while self.free == 0 or min(self.waiting) != me:
                self.cond.wait()
            self.waiting.remove(me)
            self.free -= 1

    def release(self):
        with self.cond:
            self.free += 1
            self.cond.notify_all()


class Bench:
    def __init__(self, name):
        self.name = name
        try:
            self.run_dir = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as e:
            raise SystemExit(f"{name}: the signoff environment is incomplete ({e})")
        self.temp = os.environ.get("SIGNOFF_TEMP", "")
        self.logfile = os.path.join(self.run_dir, name + ".log")
        self.lock = threading.Lock()
        self.t_start = time.time()
        self.text = read_spice(self.netlist)
        kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if not os.path.isfile(kit):
            raise SystemExit(f"{name}: the kit's .spiceinit is missing ({kit})")
        shutil.copy(kit, self.run_dir)
        self.env = dict(os.environ, PDK="ihp-sg13g2")
        self.slots = Slots(JOBS)
        self.machine_priority = slots.LINE if name == "line" else slots.STROBE
        self.tasks = ThreadPoolExecutor(64)
        BENCHES.append(self)

    def log(self, msg):
        with self.lock, open(self.logfile, "a") as f:
            f.write(time.strftime("%H:%M:%S ") + msg + "\n")

    def header_at(self, temp=None):
        """The corner's header, or a copy of it at another temperature."""
        if temp is None:
            return self.header
        with open(self.header) as f:
            text = f.read()
        text, n = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
        if n != 1:
            raise SystemExit(f"{self.name}: the corner header has {n} .temp lines, expected one")
        path = os.path.join(self.run_dir, f"header_{temp:g}C.spice")
        with self.lock:
            if not os.path.isfile(path):
                with open(path, "w") as f:
                    f.write(text)
        return path

    def head(self, title, temp=None, extra="", bias=("xm.vbp",)):
        # rshunt holds the nodes with no DC path (the detector's dynamic nodes, the flops' inner nodes). At 1e12
        # a mismatch sample (tt, seed 5) still failed gmin and source stepping; 1e11 converges. It also loads
        # each device's inner gate node, about 6 nA on vbp in all, which moves a cell by 0.2 ps (1e9: 21 ps).
        # Without the nodeset on the bias lines, gmin stepping leaves vbp about 30 mV off, and it then drifts
        # for hundreds of ns. KLU ran six of seven decks timed 6 to 37 % faster (one 6 % slower), with edges
        # within 0.14 ps (tt).
        nodeset = " ".join(f"v({net})={self.vdd - 0.6:.3f}" for net in bias)
        return (f"* {title}\n.include \"{self.header_at(temp)}\"\n.include \"{self.netlist}\"\n{extra}"
                f".option method=trap rshunt=1e11 klu\nvdd vdd 0 {self.vdd}\n.nodeset {nodeset}\n")

    def ngspice(self, tag, deck, names, priority=FIRST):
        """Write and run one deck; returns its wrdata vectors by name."""
        path = os.path.join(self.run_dir, tag + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        self.slots.acquire(priority)
        try:
            with slots.Slot(self.machine_priority) as slot:
                t0 = time.time()
                proc = subprocess.Popen(["ngspice", "-b", path], cwd=self.run_dir, env=self.env, text=True,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
                with self.lock:
                    RUNNING.add(proc)
                out, _ = proc.communicate()
                with self.lock:
                    RUNNING.discard(proc)
        finally:
            self.slots.release()
        with open(os.path.join(self.run_dir, tag + ".ngspice.log"), "w") as f:
            f.write(out)
        self.log(f"{tag}: ngspice exit {proc.returncode} in {time.time() - t0:.1f} s "
                 f"(waited {slot.waited:.0f} s for a slot)")
        bad = [line for line in out.splitlines()
               if line.lower().startswith("error") or "simulation interrupted" in line.lower()
               or "timestep too small" in line.lower() or "run simulation(s) aborted" in line.lower()]
        if proc.returncode != 0 or bad:
            raise SystemExit(f"{self.name}: ngspice failed in {tag} (exit {proc.returncode}): {bad[:3]}")
        return m.read_wrdata(os.path.join(self.run_dir, tag + ".wrdata"), names)

    def finish(self, figures):
        for k, v in figures.items():
            print(f"{k} = {v:.6g}")
        self.log(f"wall time {time.time() - self.t_start:.1f} s")
        self.tasks.shutdown()

    def all(self, jobs):
        """Results of (function, args...) tuples run side by side."""
        futures = [self.tasks.submit(*job) for job in jobs]
        return [f.result() for f in futures]


def read_spice(path):
    """A SPICE file with its .include files inlined; a file that cannot be read ends the bench."""
    try:
        return linefit.spice_text(path)
    except linefit.FitError as e:
        raise SystemExit(f"read_spice: {e}")


def subckt(text, name):
    """(ports, body lines) of subcircuit NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    mt = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+([^\n]*)\n(.*?)^\.ends\b", joined,
                   re.M | re.I | re.S)
    if not mt:
        raise SystemExit(f"the netlist has no subcircuit {name}")
    ports = [p for p in mt.group(1).split() if "=" not in p]
    return ports, mt.group(2).splitlines()


def fixture(text, taps=False):
    """The master cut to E, C1 and L, with the switch gates g0..g8 as ports in place of the code register.

    C2..C4 and whatever hangs on n2..n4 go and L moves to n1, so C1 is loaded by a cell input like every
    master cell. The register and its drivers go (every line fed, through any chain, by ck4 or c0..c8).
    With taps, L stays on n4 with its wires and the tap4 link, and n4 becomes a port for the bench's own
    driver of tap4."""
    ports, body = subckt(text, "master")
    cells = {}
    for k, line in enumerate(body):
        tok = line.split()
        if len(tok) >= 3 and tok[0].lower().startswith("x"):
            for j in range(1, 6):
                if tok[1] == f"n{j - 1}" and tok[2] == f"n{j}":
                    cells[j] = k
    if not cells and any(" xc1_" in line for line in body):
        return flat_fixture(ports, body, taps)
    if sorted(cells) != [1, 2, 3, 4, 5]:
        raise SystemExit(f"line: the master's cells n0->n1 .. n4->n5 were not all found ({sorted(cells)})")
    cell_ports, _ = subckt(text, body[cells[1]].split()[-1])
    c1 = body[cells[1]].split()[1:1 + len(cell_ports)]
    gates = [c1[cell_ports.index(f"g{b}")] if f"g{b}" in cell_ports else None for b in range(9)]
    if None in gates:
        raise SystemExit(f"line: the cell has no switch-gate ports g0..g8 ({cell_ports})")

    def nets(line):
        tok = [t for t in line.split()[1:] if "=" not in t]
        return set(tok[:-1] if line.lstrip()[0] in "xX" else tok[:2])

    cut = {"n2", "n3"} if taps else {"n2", "n3", "n4"}
    keep = {k for k in range(len(body)) if body[k].strip() and not body[k].lstrip().startswith("*")}
    keep -= {cells[2], cells[3], cells[4]}
    keep = {k for k in keep if k == cells[5] or not nets(body[k]) & cut}
    fed = {"ck4"} | set(CODE_NETS)
    stop = set(gates) | {"vdd", "vss", "vbp", "ibias", "n0", "n1", "n4", "n5", "in"}
    grown = True
    while grown:
        grown = False
        for k in sorted(keep):
            if k in cells.values():
                continue
            if nets(body[k]) & fed:
                keep.discard(k)
                fed |= nets(body[k]) - stop
                grown = True
    out = []
    for k in sorted(keep):
        tok = body[k].split()
        if k == cells[5] and not taps:
            tok[1] = "n1"
        out.append(" ".join(tok))
    name = "tap_fixture" if taps else "line_fixture"
    fports = [p for p in ports if p not in fed and (taps or p != "tap4")] + gates + (["n4"] if taps else [])
    return fports, gates, (f".subckt {name} " + " ".join(fports) + "\n" + "\n".join(out) +
                           f"\n.ends {name}\n")


def element_nets(line):
    tok = [t for t in line.split()[1:] if "=" not in t]
    return set(tok[:-1] if line.lstrip()[0] in "xXmM" else tok[:2])


def flat_fixture(ports, body, taps):
    """fixture() on an extracted master: one flat body whose nets keep their instance path (xc2_xa_y),
    n0 and n4 named tap0 and tap4 as drawn.

    A device goes with C2..C4 when one of its nets is theirs. Only devices carry the register's cut along
    its chain; a wire capacitor to a net that went is kept to vss, so the nets left keep their load."""
    alias = {"tap0": "n0", "tap4": "n4"}
    lines = [" ".join(alias.get(t, t) for t in ln.split()) for ln in body
             if ln.strip() and not ln.lstrip().startswith("*")]
    devices = [ln for ln in lines if ln[0] in "xXmM"]
    wires = [ln for ln in lines if ln[0] in "cCrR"]
    if len(devices) + len(wires) != len(lines):
        odd = [ln for ln in lines if ln[0] not in "xXmMcCrR"]
        raise SystemExit(f"line: the extracted master holds elements that are neither devices nor wires ({odd[:2]})")
    gates = [f"g{b}" for b in range(9)]
    named = {n for ln in devices for n in element_nets(ln)}
    lost = [n for n in gates + ["n0", "n1", "n4", "n5", "vbp"] if n not in named]
    if lost or not all(any(n.startswith(f"xc{j}_") for n in named) for j in (2, 3, 4)):
        raise SystemExit(f"line: the extracted master lacks the nets of its cells ({lost or 'xc2_ .. xc4_'})")

    cut = {"n2", "n3"} if taps else {"n2", "n3", "n4"}

    def in_line(nets):
        return any(n.startswith(("xc2_", "xc3_", "xc4_")) for n in nets)

    keep = [ln for ln in devices if not in_line(element_nets(ln))
            and (not element_nets(ln) & cut or (not taps and "n5" in element_nets(ln)))]
    fed = {"ck4"} | set(CODE_NETS)
    stop = set(gates) | {"vdd", "vss", "vbp", "n0", "n1", "n4", "n5", "in"}
    grown = True
    while grown:
        grown = False
        for ln in list(keep):
            if element_nets(ln) & fed:
                keep.remove(ln)
                fed |= element_nets(ln) - stop
                grown = True
    if not taps:
        keep = [" ".join("n1" if t == "n4" else t for t in ln.split()) for ln in keep]
    fports = [p for p in ports if p not in fed and (taps or p != "tap4")] + gates + (["n4"] if taps else [])
    live = {n for ln in keep for n in element_nets(ln)} | set(fports) | {"0", "n0"} | ({"n4"} if taps else set())
    out = keep + [f"vt{k} n{k} tap{k} 0" for k in (0, 4) if f"tap{k}" in fports]
    for ln in wires:
        tok = ln.split()
        ends = tok[1:3]
        if not any(n in live for n in ends) or tok[0][0] in "rR" and not all(n in live for n in ends):
            continue
        tok[1:3] = [n if n in live else "vss" for n in ends]
        if tok[1] != tok[2]:
            out.append(" ".join(tok))
    name = "tap_fixture" if taps else "line_fixture"
    return fports, gates, (f".subckt {name} " + " ".join(fports) + "\n" + "\n".join(out) +
                           f"\n.ends {name}\n")


def top_part(keep, swap=None, cells="", supplies=None):
    """Instances of the analog top (netlist/top.sp) flattened into a deck, supplies joined to vdd and 0
    (or to the nets that supplies = {port: net} names), with the top's wire loads on their nets.
    swap = {instance: (name, block, ports)} puts another block in an instance's place, its ports joined by
    name to the nets of the instance's own block (found in cells). Returns the lines and the nets they use."""
    swap = swap or {}
    text = read_spice(os.path.join(ROOT, "netlist", "top.sp"))
    ports, body = subckt(text, "strobe_analog")
    rename = {p: ("0" if p == "vss" else "vdd") for p in ports if p.startswith("v")}
    # these benches hold one code, so the slave takes the master's code bus
    rename.update({f"sc{k}": f"c{k}" for k in range(9)})
    rename.update(supplies or {})
    lines = [ln.split() for ln in body if ln.strip() and not ln.lstrip().startswith("*")]
    out, nets, found = [], set(), set()
    for tok in lines:
        name = tok[0].lower()
        if name not in keep:
            continue
        found.add(name)
        plain = [t for t in tok[1:] if "=" not in t]
        if name in swap:
            new, block, block_ports = swap[name]
            own, _ = subckt(cells, plain[-1])
            by_port = dict(zip(own, plain[:-1]))
            tok = [new] + [by_port.get(p, p) for p in block_ports] + [block]
            plain = tok[1:]
        nets.update(plain[:-1])
        out.append(tok)
    if found != set(keep):
        raise SystemExit(f"the analog top has no instance {sorted(set(keep) - found)}")
    for tok in lines:
        if tok[0].lower().startswith("cw_") and tok[1] in nets:
            out.append(tok)
    return "\n".join(" ".join(rename.get(t, t) for t in tok) for tok in out) + "\n", \
        {rename.get(n, n) for n in nets}


# ----------------------------------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------------------------------

def ramp_source(name, node, levels, vdd, through=RSRC):
    """PWL source (linear EDGE ramps at the (time, level) steps) through `through` ohm."""
    pts = [(0.0, levels[0][1] if levels and levels[0][0] <= 0 else 0.0)]
    for t, level in levels:
        if t <= 0:
            continue
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, level))
    body = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts)
    if through:
        return f"v{name} {node}_src 0 PWL({body})\nr{name} {node}_src {node} {through}\n"
    return f"v{name} {node} 0 PWL({body})\n"


def code_stimulus(codes_at, vdd):
    """c0..c8 and ck4 for codes taking effect at given ck4 edges: [(t_ck4, n), ...]."""
    out = ""
    for b, net in enumerate(CODE_NETS):
        levels = [(max(t - CODE_LEAD, 0.0), code_bits(n)[b]) for t, n in codes_at]
        levels[0] = (0.0, levels[0][1])
        pts = [(0.0, levels[0][1])]
        for t, v in levels[1:]:
            if v != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + 50e-12, v)]
        body = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts)
        out += f"v{net} {net} 0 PWL({body})\n"
    pts = [(0.0, 0.0)]
    for t, _ in codes_at:
        pts += [(t, 0.0), (t + 50e-12, 1.0), (t + CK4_HIGH, 1.0), (t + CK4_HIGH + 50e-12, 0.0)]
    out += "vck4 ck4 0 PWL(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts) + ")\n"
    return out


# ----------------------------------------------------------------------------------------------------
# Clocked master
# ----------------------------------------------------------------------------------------------------

def clocked(bench, tag, period, codes, temp=None, lost_ok=(), priority=FIRST):
    """The whole master (rx in front, pd on the taps) clocked at `period`, one deck a code from its operating
    point, so every code is measured after the same clocked time. Returns {n: {"rise": [C1..C4 delays],
    "fall": [...]}}, or None for a code in lost_ok whose pulses do not pass."""
    runs = bench.all([(clocked_code, bench, f"{tag}_{n}", period, n, temp, n in lost_ok, priority)
                      for n in codes])
    return dict(zip(codes, runs))


def clocked_code(bench, tag, period, n, temp, lost_ok, priority):
    vdd = bench.vdd
    settle, measured, tail = CYCLES[period]
    cycles = settle + measured + tail + (n == 48)
    t = 1.0e-9
    clock = []
    for j in range(cycles):
        clock += [(t + j * period, 1), (t + j * period + period / 2, 0)]
    t_stop = t + cycles * period
    nodes = ["tap0", "xm.n1", "xm.n2", "xm.n3", "tap4"]
    deck = bench.head(f"line bench: clocked master, {tag}", temp) + ramp_source("clk", "clk_in", clock, vdd) + \
        code_stimulus([(0.5e-9, n)], vdd) + f"""
{top_part(MASTER)[0]}.control
set num_threads=1
save {' '.join(f'v({x})' for x in nodes)}
tran {TSTEP_MAX:.3e} {t_stop:.6e} 0 {TSTEP_MAX:.3e}
wrdata {tag}.wrdata {' '.join(f'v({x})' for x in nodes)}
.endc
.end
"""
    d = bench.ngspice(tag, deck, [f"n{k}" for k in range(5)], priority)
    cross = {e: [m.crossings(d["time"], d[f"n{k}"], vdd / 2, e) for k in range(5)] for e in (True, False)}
    try:
        r = segment(cross, n, t + (settle - 0.1) * period, t + (settle + measured - 0.1) * period, t_stop, period)
    except m.MeasureError as e:
        if not lost_ok:
            raise m.MeasureError(f"{tag}: {e}")
        bench.log(f"{tag}: no steady edges at this rate ({e})")
        return None
    spread = max(float(np.ptp(x)) for x in r["rise"] + r["fall"])
    bench.log(f"{tag}: cells rise " + " ".join(f"{np.mean(x) * 1e12:.1f}" for x in r["rise"]) +
              " fall " + " ".join(f"{np.mean(x) * 1e12:.1f}" for x in r["fall"]) +
              f" ps, four-cell {four_cell(r) * 1e12:.1f} ps, spread {spread * 1e12:.2f} ps")
    return r


def segment(cross, n, t0, t1, t_next, period):
    """Delays of each cell in turn for the first node's edges in [t0, t1), each followed down the line."""
    res = {}
    for edge, key in ((True, "rise"), (False, "fall")):
        cr = cross[edge]
        chain = cr[0][(cr[0] >= t0) & (cr[0] < t1)]
        if chain.size == 0:
            raise m.MeasureError(f"N={n}: no edge at the line's input")
        per_cell = []
        for k in range(1, len(cr)):
            dl = m.cell_delays(cr[k - 1], cr[k], chain[0], chain[-1] + 1e-15, max_delay=period)
            per_cell.append(dl)
            chain = chain + dl
        if chain[-1] >= t_next:
            raise m.MeasureError(f"N={n}: an edge measured is still in the line at the next code")
        res[key] = per_cell
    return res


def fixture_deck(bench, tag, title, text, clock, codes_at, gates, ports, t_end, vdd):
    """E, one cell and its load cut from the master, clocked, with the code on the switch gates."""
    return bench.head(title, extra=text, bias=("xf.vbp",)) + \
        ramp_source("clk", "clk_in", clock, vdd) + gate_stimulus(codes_at, vdd, gates) + f"""
{top_part(("xrxc", "xm"), {"xm": ("xf", "line_fixture", ports)}, bench.text)[0]}.control
set num_threads=1
save v(xf.n0) v(xf.n1)
tran {TSTEP_MAX:.3e} {t_end:.6e} 0 {TSTEP_MAX:.3e}
wrdata {tag}.wrdata v(xf.n0) v(xf.n1)
.endc
.end
"""


def clocked_fixture(bench, tag, period, codes):
    """E -> C1 -> L clocked at `period`, gates stepped: {n: C1's rising delay}."""
    vdd = bench.vdd
    settle, measured, tail = CYCLES[period]
    cycles = settle + measured + tail
    ports, gates, text = fixture(bench.text)
    t = 1.0e-9
    plan, codes_at, clock = [], [], []
    for n in codes:
        codes_at.append((max(t - 0.5e-9, 0.0), n))
        for j in range(cycles):
            clock += [(t + j * period, 1), (t + j * period + period / 2, 0)]
        plan.append((n, t + (settle - 0.1) * period, t + (settle + measured - 0.1) * period,
                     t + cycles * period - 0.5e-9))
        t += cycles * period
    deck = fixture_deck(bench, tag, f"line bench: clocked cell, {tag}", text, clock, codes_at, gates, ports, t,
                        vdd)
    d = bench.ngspice(tag, deck, ["n0", "n1"], FIRST)
    cross = {e: [m.crossings(d["time"], d[f"n{k}"], vdd / 2, e) for k in range(2)] for e in (True, False)}
    out = {}
    for n, t0, t1, t_next in plan:
        out[n] = float(np.mean(segment(cross, n, t0, t1, t_next, period)["rise"][0]))
        bench.log(f"{tag}: N={n} C1 rise {out[n] * 1e12:.1f} ps")
    return out


def four_cell(res):
    """Four-cell delay tap0 -> tap4 on rising edges."""
    return float(sum(np.mean(x) for x in res["rise"]))


def quiet_edge(bench, tag, n, wait, temp=None):
    """Four-cell delay of one rising edge through the quiet master (line at rest before it)."""
    vdd = bench.vdd
    t_edge = 1.5e-9
    deck = bench.head(f"line bench: one edge through the quiet master, {tag}", temp) + \
        ramp_source("clk", "clk_in", [(t_edge, 1)], vdd) + code_stimulus([(0.5e-9, n)], vdd) + f"""
{top_part(MASTER)[0]}.control
set num_threads=1
save v(tap0) v(tap4)
tran {TSTEP_MAX:.3e} {t_edge + wait:.6e} 0 {TSTEP_MAX:.3e}
wrdata {tag}.wrdata v(tap0) v(tap4)
.endc
.end
"""
    d = bench.ngspice(tag, deck, ["n0", "n4"], RANGE)
    t0 = m.crossings(d["time"], d["n0"], vdd / 2, True)
    t4 = m.crossings(d["time"], d["n4"], vdd / 2, True)
    if t0.size != 1 or t4.size != 1:
        raise m.MeasureError(f"{tag}: expected one rising edge at tap0 and tap4, found {t0.size} and {t4.size}")
    return float(m.paired_delays(t0, t4, wait)[0])


# ----------------------------------------------------------------------------------------------------
# Stepped sweep on the fixture
# ----------------------------------------------------------------------------------------------------

def switch_bits(code):
    """c0..c8 of a code given as N (the logic's split) or as (coarse, fine), which reaches every fine code
    of a band, N of the band above included."""
    if isinstance(code, tuple):
        coarse, fine = code
        return [(fine >> k) & 1 for k in range(6)] + [(coarse >> k) & 1 for k in range(3)]
    return code_bits(code)


def units(code):
    return 48 * code[0] + code[1] if isinstance(code, tuple) else code


def gate_stimulus(codes_at, vdd, gates):
    """Switch gates for codes taking effect at given times, [(t, code), ...]: PMOS switches, so a gate is
    low where its code bit is 1."""
    out = ""
    for b, net in enumerate(gates):
        pts = [(0.0, 1 - switch_bits(codes_at[0][1])[b])]
        for t, n in codes_at[1:]:
            v = 1 - switch_bits(n)[b]
            if v != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + 50e-12, v)]
        out += f"vg{b} {net} 0 PWL(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts) + ")\n"
    return out


def lead_time(previous, n):
    """Code step to input edge. The switch gates' steps disturb the starved nodes for a few ns; a lead
    that differed from code to code read as a step of up to 0.7 ps, so every code gets the same."""
    return SWEEP_LEAD_FIRST if previous is None else SWEEP_LEAD


def stepped(bench, tag, codes, holds, priority=SWEEP):
    """E -> C1 -> L with the code stepped, one rising and one falling input edge a code, each held for its
    hold. Returns {n: (rise, fall)} of C1 (n0 -> n1)."""
    vdd = bench.vdd
    ports, gates, text = fixture(bench.text)
    # the first code twice: its first edges leave the operating point
    codes, holds = [codes[0]] + list(codes), [holds[0]] + list(holds)
    t = 0.2e-9
    codes_at, clock, bounds = [], [], []
    previous = None
    for n, (h_rise, h_fall) in zip(codes, holds):
        bounds.append(t)
        codes_at.append((t, n))
        lead = lead_time(previous, n)
        clock += [(t + lead, 1), (t + lead + h_rise, 0)]
        t += lead + h_rise + h_fall
        previous = n
    bounds.append(t)
    deck = fixture_deck(bench, tag, f"line bench: stepped sweep of one cell, {tag}", text, clock, codes_at, gates,
                        ports, t, vdd)
    d = bench.ngspice(tag, deck, ["n0", "n1"], priority)
    mid = vdd / 2
    out = {}
    edges = {e: (m.crossings(d["time"], d["n0"], mid, e), m.crossings(d["time"], d["n1"], mid, e))
             for e in (True, False)}
    rise = m.window_delays(*edges[True], bounds)
    fall = m.window_delays(*edges[False], bounds)
    for k, n in enumerate(codes):
        out[n] = (float(rise[k]), float(fall[k]))
    return out


def estimate(probe):
    """D(N) = a + b/N for each edge through the probe's two codes."""
    (n1, d1), (n2, d2) = sorted(probe.items())
    fits = []
    for e in range(2):
        b = (d1[e] - d2[e]) / (1 / n1 - 1 / n2)
        fits.append((d1[e] - b / n1, b))
    if any(b <= 0 for _, b in fits):
        raise m.MeasureError("line: the probe's cell does not slow as the code falls")
    return lambda n: tuple(max(a + b / n, 0.05e-9) for a, b in fits)


def sweep_plan(est):
    """Every fine code of every band, cut into SWEEP_DECKS decks of about equal simulated time."""
    codes = [(c, f) for c in BANDS for f in range(64)]
    holds = [tuple(HOLD_SCALE * x + HOLD_PAD for x in est(units(n))) for n in codes]
    span = np.cumsum([lead_time(a, b) + sum(h) for a, b, h in zip([None] + codes, codes, holds)])
    cut = np.searchsorted(span, span[-1] * np.arange(1, SWEEP_DECKS) / SWEEP_DECKS)
    parts = np.split(np.arange(len(codes)), cut)
    return [([codes[i] for i in p], [holds[i] for i in p]) for p in parts if p.size]


# ----------------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------------

def cell_table(runs):
    """{n: [C1 rise, .., C4 rise, C1 fall, .., C4 fall]} means."""
    out = {}
    for res in runs:
        for n, r in res.items():
            out[n] = [float(np.mean(x)) for x in r["rise"] + r["fall"]]
    return out


def lock_guess(bench, tag, period, est):
    """A first lock code from the clocked fixture at three codes around the probe's guess (the clocked
    cell runs about 20 % faster than the stepped one)."""
    g = m.nearest_code({n: 4 * 0.8 * sum(est(n)) / 2 for n in range(48, 400)}, period)
    codes = sorted({min(max(round(g * s), 48), 399) for s in (1 / 1.15, 1.0, 1.15)})
    cells = clocked_fixture(bench, tag, period, codes)
    return m.lock_guess({n: 4 * d for n, d in cells.items()}, period)


def find_lock(bench, tag, period, guess, extra=(), span=2):
    """The master at `extra` and at the codes within `span` of the guess, and more codes where the one
    nearest a period lies at the edge. Returns (runs by code, lock code, {n: cell means} within span)."""
    # the clocked fixture reads about 1 % slow against a master cell, so its guess lies high
    runs = clocked(bench, tag, period, list(extra) + [n for n in range(guess - span - 1, guess + span + 1)
                                                      if 48 <= n <= 399 and n not in extra])
    for attempt in range(4):
        delays = {n: four_cell(r) for n, r in runs.items() if n not in extra}
        lock = m.nearest_code(delays, period)
        near = [n for n in range(lock - span, lock + span + 1) if 48 <= n <= 399]
        want = [n for n in near if n not in runs]
        if not want:
            bench.log(f"{tag}: lock code {lock}, four-cell delay {delays[lock] * 1e12:.1f} ps")
            table = cell_table([{n: runs[n] for n in near}])
            return runs, lock, {n: table[n] for n in near}
        if attempt == 3:
            break
        # A guess more than a few codes off would take a round for every two codes: each round also runs
        # the codes around the D = a + b/N guess through the two codes nearest one period.
        if len(delays) >= 2:
            guess = min(max(m.lock_guess(delays, period), 48), 399)
            want += [n for n in range(guess - span, guess + span + 1)
                     if 48 <= n <= 399 and n not in runs and n not in want]
        runs.update(clocked(bench, tag, period, want))
    raise m.MeasureError(f"{tag}: the codes around the lock code were not all measured")


def table_points(path):
    """A model table's four-cell delays by code: {n: s}."""
    with open(path) as f:
        return {p["n"]: p["delay_ns"] * 1e-9 for p in json.load(f)["points"]}


def start_code(bench, period=T400):
    """A first code from the corner's model table (the typical one where the corner has none)."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    path = os.path.join(TABLES, f"{corner}.json")
    if not os.path.isfile(path):
        path = os.path.join(TABLES, "tt.json")
    try:
        n = m.lock_guess(table_points(path), period)
    except (OSError, ValueError, KeyError, TypeError, m.MeasureError) as e:
        raise SystemExit(f"{bench.name}: no start code from {path} ({e})")
    bench.log(f"start code {n} from {os.path.relpath(path, ROOT)}")
    return n


def first_guess(bench, tag, period, est):
    """The corner table's lock code at period where the corner has a table, else the clocked fixture's
    guess about the probe's estimate."""
    path = os.path.join(TABLES, f"{os.environ.get('SIGNOFF_CORNER', '')}.json")
    if os.path.isfile(path):
        try:
            n = m.lock_guess(table_points(path), period)
            bench.log(f"{tag}: N={n} from {os.path.relpath(path, ROOT)}")
            return n
        except (OSError, ValueError, KeyError, TypeError, m.MeasureError) as e:
            bench.log(f"{tag}: no guess from {os.path.relpath(path, ROOT)} ({e}); the clocked fixture's follows")
    return lock_guess(bench, tag, period, est)


def bracket_lock(bench, run, decks=LOCK_DECKS, period=T400):
    """The lock code at period: codes are run from the table's start code until two adjacent ones bracket
    one period. run(n) gives the master's four-cell delay at n and the run itself. Returns the code and its
    run."""
    runs, delays = {}, {}
    n = start_code(bench, period)
    for _ in range(decks):
        delays[n], runs[n] = run(n)
        bench.log(f"N={n}: master four-cell {delays[n] * 1e12:.1f} ps")
        lock, n = m.next_code(delays, period)
        if lock is not None:
            return lock, runs[lock]
    raise m.MeasureError(f"{bench.name}: no lock code bracketed in {decks} decks ({sorted(delays)})")


def slowest(bench, tag, est, temp=None):
    """Four-cell delay at N=48 clocked at 200 MHz, or of one edge through the quiet line where the line
    at 48 cannot pass a 200 MHz clock: a cell's ramp then outlasts about half a period, so the four-cell
    delay is well over one period either way."""
    if 0.8 * min(est(48)) < T200 / 2:
        res = clocked(bench, tag, T200, [48], temp, lost_ok=(48,), priority=RANGE)[48]
        if res is not None:
            return four_cell(res)
    wait = 4 * (2.0 if temp is not None else 1.5) * max(est(48)) + 2e-9
    d = quiet_edge(bench, tag + "_quiet", 48, wait, temp)
    bench.log(f"{tag}: N=48 does not pass a 200 MHz clock; one edge through the quiet line: {d * 1e12:.1f} ps")
    return d


def main():
    bench = Bench("line")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    bench.log(f"corner {corner}, vdd {bench.vdd}, temp {bench.temp}")
    go = bench.tasks.submit

    # probe, then the lock codes first, the range and the sweep behind them
    probe = stepped(bench, "probe", list(PROBE_HOLD), [(h, h) for h in PROBE_HOLD.values()], FIRST)
    est = estimate(probe)
    bench.log("probe: " + ", ".join(f"N={n} rise {r * 1e12:.1f} fall {f * 1e12:.1f} ps"
                                    for n, (r, f) in probe.items()))
    job400 = go(lambda: find_lock(bench, "lock400", T400, first_guess(bench, "guess400", T400, est), (399, 368)))
    job200 = go(lambda: find_lock(bench, "lock200", T200, first_guess(bench, "guess200", T200, est)))
    job48 = go(slowest, bench, "range200_48", est)
    # The cold and hot decks run only at the corner whose row reads them.
    cold = go(clocked, bench, "cold", T400, [368], -40, (), RANGE) if corner == "slow" else None
    hot = go(slowest, bench, "hot", est, 125) if corner == "fast" else None
    sweeps = [go(stepped, bench, f"sweep{k}", codes, holds) for k, (codes, holds) in enumerate(sweep_plan(est))]

    # range
    fig = {}
    r400, n400, near400 = job400.result()
    _, n200, near200 = job200.result()
    d48 = job48.result()
    fig["fastest_ns"] = four_cell(r400[399]) * 1e9
    fig["search_start_ns"] = four_cell(r400[368]) * 1e9
    fig["slowest_ns"] = d48 * 1e9
    if cold:
        fig["search_start_cold_ns"] = four_cell(cold.result()[368]) * 1e9
    if hot:
        fig["slowest_hot_ns"] = hot.result() * 1e9
    fig["dn_ratio_400"] = d48 * 48 / (four_cell(r400[368]) * 368)

    # fine steps and rise against fall at the lock codes
    for key, near in (("fine_step_400_ps", near400), ("fine_step_200_ps", near200)):
        step, n, col = m.largest_step(near)
        fig[key] = step * 1e12
        bench.log(f"{key}: {step * 1e12:.2f} ps, N {n} -> {n + 1}, C{col % 4 + 1} {'rise' if col < 4 else 'fall'}")
    cells = near400[n400]
    rf = [cells[k] - cells[k + 4] for k in range(4)]
    bench.log(f"rise - fall at the 400 MHz lock code N={n400}: " + " ".join(f"{x * 1e12:+.1f}" for x in rf) + " ps")
    fig["rise_fall_ps"] = abs(m.worst(rf)) * 1e12
    fig["lock_code_400"] = n400
    fig["lock_code_200"] = n200

    # bands
    sweep = {}
    for job in sweeps:
        sweep.update(job.result())
    table = {n: (r + f) / 2 for n, (r, f) in sweep.items()}
    bands = [[table[(c, f)] for f in range(64)] for c in BANDS]
    ov, k = m.least_overlap(bands)
    fig["band_overlap_steps"] = ov
    bench.log(f"least band overlap {ov:.2f} steps, bands {k + 1} and {k + 2}")
    rev = 0
    for c in BANDS:
        for e, name in ((0, "rise"), (1, "fall")):
            idx = m.reversals([sweep[(c, f)][e] for f in range(64)])
            rev += len(idx)
            for i in idx:
                step = sweep[(c, i + 1)][e] - sweep[(c, i)][e]
                bench.log(f"reversal: band {c}, fine {i} -> {i + 1}, {name}, {step * 1e12:+.2f} ps")
    fig["fine_reversals"] = rev
    with open(os.path.join(bench.run_dir, "sweep.csv"), "w") as f:
        f.write("coarse,fine,rise_ps,fall_ps\n")
        for c, fine in sorted(sweep):
            f.write(f"{c},{fine},{sweep[(c, fine)][0] * 1e12:.3f},{sweep[(c, fine)][1] * 1e12:.3f}\n")
    bench.finish(fig)
    return 0


def dn_ratio():
    """D(48) * 48 over D(368) * 368, both clocked at 200 MHz (make dn-ratio)."""
    bench = Bench("dn_ratio")
    bench.log(f"corner {os.environ.get('SIGNOFF_CORNER', '')}, vdd {bench.vdd}, temp {bench.temp}")
    probe = stepped(bench, "probe", list(PROBE_HOLD), [(h, h) for h in PROBE_HOLD.values()], FIRST)
    est = estimate(probe)
    job48 = bench.tasks.submit(slowest, bench, "range200_48", est)
    d368 = four_cell(clocked(bench, "range200", T200, [368], None, (), RANGE)[368])
    d48 = job48.result()
    bench.finish({"slowest_ns": d48 * 1e9, "d368_200_ns": d368 * 1e9, "dn_ratio_200": d48 * 48 / (d368 * 368)})
    return 0


def run(main, name):
    """Exit non-zero on the first failure, stopping the decks still running rather than waiting for them."""
    try:
        code = main()
    except (m.MeasureError, SystemExit) as e:
        if isinstance(e, SystemExit) and not isinstance(e.code, str):
            raise
        print(f"{name}: {e}", file=sys.stderr, flush=True)
        for proc in list(RUNNING):
            proc.kill()
        for bench in BENCHES:
            bench.log(f"failed: {e}; wall time {time.time() - bench.t_start:.1f} s")
        os._exit(1)
    sys.exit(code)


if __name__ == "__main__":
    if sys.argv[1:] == ["--dn-ratio"]:
        run(dn_ratio, "line")
    elif sys.argv[1:]:
        raise SystemExit("usage: line.py [--dn-ratio]")
    else:
        run(main, "line")
