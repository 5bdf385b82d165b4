#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# loop.py  Closed loop at 400 MHz: settling and transistor runs
# ----------------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
# benches/ holds model.py, which would hide the package model/
sys.path = [p for p in sys.path if os.path.abspath(p or ".") != os.path.dirname(os.path.abspath(__file__))]
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import linefit  # noqa: E402
import loopfig as lf  # noqa: E402
import slots  # noqa: E402
import measure as m  # noqa: E402
from codes import WEIGHTS, bits as bits_of, split as split_code  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------------------------------
FREQ = 400e6
T = 1 / FREQ
CK4 = 4 * T
EDGE = 150e-12               # source ramps
RSRC = 200                   # source impedance, ohm
# T/100 keeps the bench in its CI time; T/50 moved a four-cell delay by 8 ps against T/200
TSTEP = T / 100
TSTEP_SEARCH = T / 50        # the search only brackets one period
JOBS = 2

HOLD = 8 * T                 # one code of a stepped line run (two ck4 cycles)
PREAMBLE = 8 * T             # the first code reaches the line's register
REST = 8e-9                  # quiet line before its timed edge
# four-cell delays beyond about 1.6 T lose pulses at 400 MHz; a deck ends at its first such code
SEARCH = [[368, 320, 280, 245], [215, 190, 168, 150], [132, 117, 104, 93], [83, 74, 66, 59]]
REFINE = (-8, -1, 6, 13)     # refine codes about the estimate: the presets lie above lock, the overshoot below
TABLE_RUNG = (1.25, 1.12, 0.96, 0.84)  # first rung about the corner table's lock code; the ladder if it misses

PRESET_SETTLE = 12           # both closed runs, units above the lock code
CYCLES_SETTLE = (40, 80)     # ck4 cycles after the preset takes: the model's lock cycle + 16, within these
WINDOW = 16                  # input cycles in lock that the transistor run's figures read
LOCK_SLACK = 16              # ck4 cycles past the model's lock that the transistor run waits for lock
LANE_SLACK = 8               # ck4 cycles more for the lane's update after lock (handshake and guard)
STROBE_LEAD = 6              # ck4 cycles before the model's lock that the strobe and data start
CARRY_STEPS = 8              # slave code steps across the carry, each way in turn
CARRY_SETTLE = 2             # ck4 cycles a code is held past the guard; the last gives its steady delay
SUPPLIES = ["vrx", "vmaster", "vslave", "vpd", "vdiv", "vobuf", "vdqe"]

# logic co-simulation
T_RESET = 2e-9
T_WRITE0 = 44e-9             # four ck4 cycles after reset is released, and 2 ns
T_WRITE_GAP = 32e-9          # a write is taken by the third ck4 edge after its toggle
REG_CONTROL, REG_PRESET_FINE, REG_PRESET_COARSE = 0, 4, 5
CTRL_ENABLE, CTRL_PRESET_GO = 1, 4
DIN = ["d_ck4", "d_rst_n", "d_w0", "d_w1", "d_w2", "d_w3", "d_wreq", "d_a0", "d_a1", "d_a2"] + \
      [f"d_d{k}" for k in range(8)] + ["d_upd_ack", "d_por_n"]
DOUT = [f"d_c{k}" for k in range(9)] + ["d_lock", "d_lol", "d_fail", "d_wack", "d_s0", "d_s1", "d_s2"] + \
       [f"d_sc{k}" for k in range(9)] + ["d_upd_req", "d_lane_ready"]
AOUT = [f"c{k}" for k in range(9)] + ["lock", "lol", "fail", "wack", "s0", "s1", "s2"] + \
       [f"sc{k}" for k in range(9)] + ["upd_req", "lane_ready"]
CODE_BITS = [f"c{k}" for k in range(9)]
SLAVE_BITS = [f"sc{k}" for k in range(9)]
# The bench's controller grants every update request after this delay, strobe or not.
GRANT_DELAY = 5e-9
OFFSET = [0.0]               # the detector's offset at this corner, from step 1


# ----------------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------------
_log_lock = threading.Lock()


def log(msg):
    with _log_lock, open(os.path.join(RUN, "loop.log"), "a") as f:
        f.write(time.strftime("%H:%M:%S ") + msg + "\n")


def run_ngspice(deck, tag, paused=False):
    path = os.path.join(RUN, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    with slots.Slot(slots.LOOP) as slot:
        t0 = time.time()
        r = subprocess.run(["ngspice", "-b", path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, tag + ".ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    seconds = time.time() - t0
    log(f"{tag}: ngspice exit {r.returncode} in {seconds:.0f} s (waited {slot.waited:.0f} s for a slot)")
    text = (r.stdout + r.stderr).lower()
    # a deck that stops itself at a breakpoint reports each pause as an interruption
    stops = paused and "condition met: stop" in text
    bad = [line for line in text.splitlines() if line.startswith("error")
           or ("simulation interrupted" in line and not stops)
           or "timestep too small" in line or "no such vector" in line]
    if r.returncode != 0 or bad:
        raise SystemExit(f"loop: ngspice failed in {tag} (exit {r.returncode}): {bad[:3]}")
    return seconds


def head(title, top=False):
    top = f'.include "{os.path.join(ROOT, "netlist", "top.sp")}"\n' if top else ""
    return f"""* {title}
.include "{HEADER}"
.include "{NETLIST}"
{top}.option method=trap klu
"""


def record(tag, names):
    return m.read_wrdata(os.path.join(RUN, tag + ".wrdata"), names)


# ----------------------------------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------------------------------
def clock_edges(t_first, t_stop, period=T, skip=None):
    """(time, level) of a 50 % clock from t_first; skip = (t0, t1) holds it low in between."""
    edges = []
    t = t_first
    while t < t_stop:
        if skip is None or not (skip[0] <= t < skip[1]):
            edges += [(t, VDD), (t + period / 2, 0.0)]
        t += period
    return edges


def source(name, node, edges, high_first=False):
    """Edges as linear ramps of EDGE, driven through RSRC."""
    pts = [(0.0, VDD if high_first else 0.0)]
    for t, level in edges:
        pts += [(t, pts[-1][1]), (t + EDGE, level)]
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {RSRC}\n"


def code_sources(schedule, bits=CODE_BITS):
    """Code bits from (time, code) changes with 40 ps ramps, like the logic's outputs."""
    out = []
    for k, c in enumerate(bits):
        level = VDD * bits_of(schedule[0][1])[k]
        pts = [(0.0, level)]
        for t, n in schedule[1:]:
            new = VDD * bits_of(n)[k]
            if new != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + 40e-12, new)]
        body = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
        out.append(f"v{c} {c} 0 pwl({body})")
    return "\n".join(out) + "\n"


def supplies(groups, shared=True):
    if shared:
        return "vdd vdd 0 {:.4f}\n".format(VDD) + "".join(f"v_{g} {g} vdd 0\n" for g in groups)
    return "".join(f"v_{g} {g} 0 {VDD:.4f}\n" for g in groups)


def nodes(ports):
    return " ".join("0" if p == "vss" else p for p in ports)


# ----------------------------------------------------------------------------------------------------
# Parts of the analog top
# ----------------------------------------------------------------------------------------------------
def top_body():
    text = open(os.path.join(ROOT, "netlist", "top.sp")).read()
    text = re.sub(r"\n\+", " ", text)
    mt = re.search(r"^\.subckt\s+strobe_analog\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not mt:
        raise SystemExit("loop: netlist/top.sp holds no subcircuit strobe_analog")
    ports = mt.group(1).split()
    lines = [ln.strip() for ln in mt.group(2).splitlines() if ln.strip() and not ln.strip().startswith("*")]
    return ports, lines


def part_of_top(name, keep, rename=None, extra=()):
    """strobe_analog cut down to the instances in keep (models renamed as asked), with the wire loads
    between the nets they use; the ports are the top's ports that remain."""
    ports, lines = top_body()
    rename = rename or {}
    body, nets = [], set()
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() in keep:
            plain = [x for x in tok[1:] if "=" not in x]
            model = plain[-1]
            nets.update(plain[:-1])
            if model in rename:
                tok[tok.index(model)] = rename[model]
            body.append(" ".join(tok))
    for ln in extra:
        body.append(ln)
        nets.update(x for x in ln.split()[1:-1] if "=" not in x)
    for ln in lines:
        tok = ln.split()
        if tok[0].lower().startswith("cw_") and tok[1] in nets and tok[2] in nets:
            body.append(ln)
    kept = [p for p in ports if p in nets]
    return kept, f".subckt {name} {' '.join(kept)}\n" + "\n".join(body) + f"\n.ends {name}\n"


def netlist_defines(sub):
    """Whether the corner's netlist (or a file it includes) defines subcircuit sub."""
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(sub) + r"\s", re.I | re.M)
    seen, todo = set(), [NETLIST]
    while todo:
        path = todo.pop()
        if path in seen or not os.path.isfile(path):
            continue
        seen.add(path)
        text = open(path).read()
        if pat.search(text):
            return True
        todo += [os.path.join(os.path.dirname(path), p)
                 for p in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.I | re.M)]
    return False


# ----------------------------------------------------------------------------------------------------
# Step 1: the transistor line at 400 MHz, codes stepped within one run
# ----------------------------------------------------------------------------------------------------
def line_run(tag, codes, quiet, tstep):
    """rx, master, detector and divider of the top; one code every HOLD. With quiet, the clock rests
    after the preamble and the first code is timed through a quiet line for the whole periods."""
    names, sub = part_of_top("line_top", {"xrxc", "xm", "xpd", "xdiv"})
    rest = min(REST * 368 / codes[0], 40e-9)
    t_seg0 = 1e-9 + (PREAMBLE + rest if quiet else 5 * T)
    t_end = t_seg0 + len(codes) * HOLD
    skip = (1e-9 + PREAMBLE, t_seg0) if quiet else None
    schedule = [(0.0, codes[0])] + [(t_seg0 + k * HOLD - T / 2, n) for k, n in enumerate(codes) if k]
    groups = [g for g in SUPPLIES if g in names]
    deck = head(f"loop bench, line at 400 MHz, codes {codes}") + sub + supplies(groups) + \
        source("clk", "clk_in", clock_edges(1e-9, t_end, skip=skip)) + code_sources(schedule) + f"""
xdut {nodes(names)} line_top
.control
set num_threads=1
save v(xdut.clk_r) v(xdut.tap0) v(xdut.tap4) v(ck4)
tran {tstep:.4e} {t_end:.4e} 0 {tstep:.4e}
wrdata {tag}.wrdata v(xdut.clk_r) v(xdut.tap0) v(xdut.tap4) v(ck4)
.endc
.end
"""
    run_ngspice(deck, tag)
    d = record(tag, ["clk_r", "tap0", "tap4", "ck4"])
    return d, t_seg0, t_end, schedule


def edge_time(t, v, low, high, rising):
    """Mean 20-80 % time of the edges of one sense."""
    a = m.crossings(t, v, low if rising else high, rising)
    b = m.crossings(t, v, high if rising else low, rising)
    # an edge still under way when the record ends is not timed
    a = a[a < t[-1] - 0.5e-9]
    d = m.paired_delays(a, b, 0.5e-9)
    return float(np.mean(d))


def line_points(tag, codes, quiet, estimate, tstep):
    d, t_seg0, t_end, schedule = line_run(tag, codes, quiet, tstep)
    t = d["time"]
    mid = VDD / 2
    t0 = m.crossings(t, d["tap0"], mid, True)
    t4 = m.crossings(t, d["tap4"], mid, True)
    ck4 = m.crossings(t, d["ck4"], mid, True)
    # without the quiet edge the first code counts from the register's first ck4 edge
    takes = [t_seg0 if quiet else max(t_seg0, float(ck4[0]))] + [float(ck4[ck4 > s][0]) for s, _ in schedule[1:]]
    if quiet:
        q0 = t0[t0 > t_seg0 - EDGE]
        q4 = t4[t4 > q0[0]]
        if q0.size == 0 or q4.size == 0 or np.any((t4 > t_seg0 - 1e-9) & (t4 < q0[0])):
            raise m.MeasureError(f"{tag}: the line was not quiet when its timed edge entered")
        first = float(q4[0] - q0[0])
    else:
        first = estimate
    delays, spreads = lf.segment_delays(t0, t4, takes, t_end, T, first, settle=2 * T + min(first, 4 * T),
                                        partial=quiet)
    pts = dict(zip(codes, delays))
    if len(delays) < len(codes):
        log(f"{tag}: no steady output from N={codes[len(delays)]} on")
    for n, dl, sp in zip(codes, delays, spreads):
        log(f"{tag}: N={n} four-cell delay {dl * 1e12:.1f} ps (spread {sp * 1e12:.1f} ps)")
    # entry, divider and tap edges for the fitted stand-ins
    if quiet:
        return pts, None
    clk_r = m.crossings(t, d["clk_r"], mid, True)
    late = clk_r[clk_r > t_end - 6 * T]
    tail = t > t_end - 6 * T
    shape = {
        "entry": float(np.mean(m.paired_delays(late[:-1], t0, T / 2))),
        "divider": float(np.mean(m.paired_delays(clk_r[np.searchsorted(clk_r, ck4[2:]) - 1], ck4[2:], T))),
        "tap_edge": float(np.mean([edge_time(t[tail], d[x][tail], 0.2 * VDD, 0.8 * VDD, s)
                                   for x in ("tap0", "tap4") for s in (True, False)])),
        "ck4_edge": edge_time(t[tail], d["ck4"][tail], 0.2 * VDD, 0.8 * VDD, True),
    }
    return pts, shape


def rung_points(k, codes):
    """One rung of the search ladder; a rung whose line gives no timed edge adds no point."""
    try:
        pts, _ = line_points(f"search{k}", codes, True, None, TSTEP_SEARCH)
    except m.MeasureError as e:
        log(f"search{k}: no point from N={codes[0]} to {codes[-1]}: {e}")
        return {}
    return pts


def table_lock_code():
    """The corner table's 400 MHz lock code, or None where the corner has no table."""
    path = os.path.join(ROOT, "model", "tables", f"{CORNER}.json")
    if not os.path.isfile(path):
        return None
    from model.line import Line, load_table
    return Line(load_table(path)).lock_code(T * 1e9)


def table_rung(n):
    """Codes of the first rung about a table's lock code n, fastest first."""
    return sorted({min(max(round(n * s), 48), 399) for s in TABLE_RUNG}, reverse=True)


def search_ladder(pool):
    """A rung about the corner table's lock code, then the ladder's rungs two at a time where that rung
    brackets no period, until their points bracket one; returns the points and the estimated lock code."""
    points = {}
    n_table = table_lock_code()
    if n_table is not None:
        points.update(rung_points("t", table_rung(n_table)))
        try:
            n_est = lf.lock_estimate(points, T)
            log(f"search: the rung about the table's lock code N={n_table} brackets one period")
            return points, n_est
        except m.MeasureError as e:
            log(f"search: the rung about the table's lock code N={n_table} brackets no period ({e}); "
                "the ladder follows")
    problem = "no rung gave a point"
    for k in range(0, len(SEARCH), 2):
        for pts in pool.map(lambda a: rung_points(*a), [(k + j, c) for j, c in enumerate(SEARCH[k:k + 2])]):
            points.update(pts)
        if len(points) < 2:
            continue
        try:
            return points, lf.lock_estimate(points, T)
        except m.MeasureError as e:
            problem = str(e)
    raise SystemExit(f"loop: no rung of the search ladder brackets one 400 MHz period ({problem})")


def find_lock(pool):
    """Bracket one period with the search ladder, then refine around it; returns the fit, the lock
    code and the edge shapes."""
    points, n_est = search_ladder(pool)
    search_fit = lf.LineFit(points)
    log(f"search: one period near N={n_est}")

    lo, hi = max(48, n_est + REFINE[0]), min(399, n_est + REFINE[-1])
    codes = {min(max(n_est + j, lo), hi) for j in REFINE}
    for b in range(112, 400, 48):
        if lo < b <= hi:
            codes |= {b - 1, b}
    for c in {split_code(n)[0] for n in codes}:
        mine = [n for n in codes if split_code(n)[0] == c]
        if len(mine) == 1:
            alt = [n for n in range(lo, hi + 1) if split_code(n)[0] == c and abs(n - mine[0]) >= 4]
            if alt:
                codes.add(min(alt, key=lambda n: abs(abs(n - mine[0]) - 6)))
    codes = sorted(codes)

    # refine deck and the detector's offset on the master's taps, side by side
    import linefit
    bench = linefit.LineBench(HEADER, NETLIST, VDD, RUN, jobs=1, log=os.path.join(RUN, "loop.log"),
                              priority=slots.LOOP)
    f_ref = pool.submit(line_points, "refine", codes, False, search_fit.delay_of_n(codes[0]), TSTEP)
    f_off = pool.submit(bench.offset, n_est, search_fit.delay_of_n(n_est))
    fine_points, shape = f_ref.result()
    try:
        offset, half = f_off.result()
    except linefit.FitError as e:
        raise SystemExit(f"loop: the detector's offset could not be measured: {e}")
    fit = lf.LineFit(fine_points)
    # the loop locks where the detector turns, one period plus its offset
    n_lock = fit.lock_code(T + offset)
    log(f"detector offset {offset * 1e12:+.2f} ps (+-{half * 1e12:.2f}) at N={n_est}")
    for c in sorted(fit.bands):
        a, b = fit.bands[c]
        log(f"fit band {c}: D = {a * 1e9:.4f} ns + {b * 1e9:.2f} ns / N")
    log(f"fit residual {fit.residual() * 1e12:.2f} ps; lock code N={n_lock}, fitted delay "
        f"{fit.delay_of_n(n_lock) * 1e12:.1f} ps against one period and the offset, "
        f"{(T + offset) * 1e12:.1f} ps")
    log("edges: entry {entry:.3e} s, divider {divider:.3e} s, taps 20-80 % {tap_edge:.3e} s, "
        "ck4 20-80 % {ck4_edge:.3e} s".format(**shape))
    return fit, n_lock, shape, fine_points, points, offset


# ----------------------------------------------------------------------------------------------------
# Fitted stand-ins of the line and the divider (settling run only)
# ----------------------------------------------------------------------------------------------------
def fitted_master(fit, shape):
    """master with E, C1..C4 as timers: an edge leaves a timer a set delay after it enters, with the
    transistor taps' edges; a cell's delay is a quarter of the fitted D(coarse, fine) of the code in a ck4
    register. It has no bias: the settling top holds no slave (design failures 2.7.10)."""
    delay = ""
    for c in range(7, 0, -1):
        a, b = fit.coefficients(c)
        term = f"({a * 1e9:.6f} + {b * 1e9:.5f} / (48 * {c} + v(nf)))"
        delay = term if c == 7 else f"(v(nc) < {c + 0.5} ? {term} : {delay})"
    edge = shape["tap_edge"] / 0.6 * 1e9
    return f"""
* timer: ramps for each sense, reset while the input is in the other state, set an output latch whose
* edge lasts te ns; the delay is 0.5 / rt + te / 2
.subckt fit_timer in out rt vdd vss te={edge:.5f}
bin s vss v = 0.5 * (1 + tanh((v(in) - 0.5 * v(vdd)) / 0.02))
bxr vss xr i = 1f * (1e9 * v(rt) * v(s) * tanh(max(1 - v(xr), 0) / 0.02) - (1 - v(s)) * v(xr) / 20p)
bxf vss xf i = 1f * (1e9 * v(rt) * (1 - v(s)) * tanh(max(1 - v(xf), 0) / 0.02) - v(s) * v(xf) / 20p)
by vss y i = 1f * 1e9 / te * (0.5 * (1 + tanh((v(xr) - 0.5) / 0.02)) * tanh(max(1 - v(y), 0) / 0.02)
+ - 0.5 * (1 + tanh((v(xf) - 0.5) / 0.02)) * tanh(max(v(y), 0) / 0.02))
cxr xr vss 1f
cxf xf vss 1f
cy y vss 1f
rxr xr vss 1g
rxf xf vss 1g
ry y vss 1g
bo out vss v = v(vdd) * v(y)
.ends fit_timer

.subckt master_fit in tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss
* no bias: the settling top holds no slave, so ibias leads nowhere
ribias ibias vss 1g
aadc [ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8] [dck d0 d1 d2 d3 d4 d5 d6 d7 d8] fitm_adc
.model fitm_adc adc_bridge(in_low={VDD / 2 - 0.01:.4f} in_high={VDD / 2 + 0.01:.4f} rise_delay=1p fall_delay=1p)
{chr(10).join(f"aff{k} d{k} dck NULL NULL q{k} nq{k} fitm_dff" for k in range(9))}
* the transistor register and drivers take about 0.3 ns from ck4 to the switches
.model fitm_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p ic=0)
adac [q0 q1 q2 q3 q4 q5 q6 q7 q8] [b0 b1 b2 b3 b4 b5 b6 b7 b8] fitm_dac
.model fitm_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bnf nf vss v = v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5)
bnc nc vss v = v(b6) + 2 * v(b7) + 4 * v(b8)
* rates in 1/ns: a cell's delay is a quarter of the four-cell fit
brc rc vss v = 0.5 / max({delay} / 4 - {edge / 2:.5f}, 0.01)
vre re vss {0.5 / max(shape['entry'] * 1e9 - edge / 2, 0.01):.6f}
xe in n0 re vdd vss fit_timer
xc1 n0 n1 rc vdd vss fit_timer
xc2 n1 n2 rc vdd vss fit_timer
xc3 n2 n3 rc vdd vss fit_timer
xc4 n3 n4 rc vdd vss fit_timer
vt0 n0 tap0 0
vt4 n4 tap4 0
rnf nf vss 1g
rnc nc vss 1g
rrc rc vss 1g
.ends master_fit
"""


def timer_nodeset(master):
    """The fitted master's timers at rest with their input low, as the clock starts.

    Without it the operating point of the settling deck fell back to source stepping at tt, which left
    the co-simulated logic held in reset for the whole run."""
    hints = [f"v({master}.{x}.{n})={v}" for x in ("xe", "xc1", "xc2", "xc3", "xc4")
             for n, v in (("xr", 0), ("xf", 1), ("y", 0))]
    return ".nodeset " + " ".join(hints)


def fitted_div4(shape):
    rise = shape["ck4_edge"] / 0.6
    second = max(shape["divider"] - 11e-12 - rise / 2, 1e-12)
    return f"""
.subckt div4_fit in out vdd vss
aadc [in] [din] fitd_adc
.model fitd_adc adc_bridge(in_low={VDD / 2 - 0.01:.4f} in_high={VDD / 2 + 0.01:.4f} rise_delay=1p fall_delay=1p)
af1 nq1 din NULL NULL q1 nq1 fitd_dff1
af2 nq2 q1 NULL NULL q2 nq2 fitd_dff2
.model fitd_dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model fitd_dff2 d_dff(clk_delay={second:.4e} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
adac [q2] [out] fitd_dac
.model fitd_dac dac_bridge(out_low=0 out_high={VDD:.4f} out_undef={VDD / 2:.4f} t_rise={rise:.4e} t_fall={rise:.4e})
.ends div4_fit
"""


# ----------------------------------------------------------------------------------------------------
# Logic co-simulation
# ----------------------------------------------------------------------------------------------------
def writes_for(preset):
    coarse, fine = split_code(preset)
    w = [(REG_PRESET_FINE, fine), (REG_PRESET_COARSE, coarse), (REG_CONTROL, CTRL_ENABLE | CTRL_PRESET_GO)]
    return [(T_WRITE0 + k * T_WRITE_GAP, a, dat) for k, (a, dat) in enumerate(w)]


def bus_file(tag, writes):
    """d_source rows for rst_n, por_n, wreq, waddr, wdata: address and data 1 ns before each toggle. The
    run starts from power-on, so por_n follows rst_n."""
    rows = [(0.0, 0, 0, 0, 0), (T_RESET, 1, 0, 0, 0)]
    req = 0
    for t, a, dat in writes:
        rows.append((t - 1e-9, 1, req, a, dat))
        req ^= 1
        rows.append((t, 1, req, a, dat))
    out = []
    for t, rst_n, rq, a, dat in rows:
        b = [rst_n, rst_n, rq] + [(a >> k) & 1 for k in range(3)] + [(dat >> k) & 1 for k in range(8)]
        out.append(f"{t:.6e} " + " ".join(f"{x}s" for x in b))
    path = os.path.join(RUN, tag + ".dsrc")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return os.path.basename(path)


def logic(tag, writes):
    mid = VDD / 2
    lib = os.path.join(ROOT, "build", "logic", "strobe_cosim.so")
    return f"""
* logic in d_cosim; bridges with set thresholds and delays
aadc [ck4 w0 w1 w2 w3] [d_ck4 d_w0 d_w1 d_w2 d_w3] lg_adc
.model lg_adc adc_bridge(in_low={mid - 0.01:.4f} in_high={mid + 0.01:.4f} rise_delay=1p fall_delay=1p)
abus [d_rst_n d_por_n d_wreq d_a0 d_a1 d_a2 {' '.join(f'd_d{k}' for k in range(8))}] lg_bus
.model lg_bus d_source(input_file="{bus_file(tag, writes)}")
alogic [{' '.join(reversed(DIN))}] [{' '.join(reversed(DOUT))}] lg_cosim
.model lg_cosim d_cosim(simulation="{lib}" delay=20p)
adac [{' '.join(DOUT)}] [{' '.join(AOUT)}] lg_dac
.model lg_dac dac_bridge(out_low=0 out_high={VDD:.4f} out_undef={mid:.4f} input_load=1f t_rise=40p t_fall=40p)
agrant d_upd_req d_upd_ack lg_grant
.model lg_grant d_buffer(rise_delay={GRANT_DELAY:.3e} fall_delay={GRANT_DELAY:.3e} input_load=1f)
"""


def strobe_sources(t_start, t_stop):
    """dqs_in a quarter period after the clock; dq_in 1010 at the data rate, edges with the strobe's."""
    dqs = [(t + T / 4, v) for t, v in clock_edges(1e-9, t_stop) if t >= t_start]
    return source("dqs", "dqs_in", dqs) + \
        source("dq", "dq_in", [(dqs[0][0] - T / 2, VDD)] + [(t, VDD - v) for t, v in dqs])


def codes_per_cycle(d, bits=CODE_BITS):
    """Code at the middle of each ck4 cycle (its falling edge), with the cycle's time."""
    t = d["time"]
    fall = m.crossings(t, d["ck4"], VDD / 2, False)
    n = m.code_at(t, [(w, d[c]) for w, c in zip(WEIGHTS, bits)], fall, VDD / 2)
    return n, fall


# ----------------------------------------------------------------------------------------------------
# Step 2: settling run (fitted line and divider; receiver and detector as transistors)
# ----------------------------------------------------------------------------------------------------
def settling_run(fit, shape, n_lock, cycles):
    tag = "settle"
    preset = min(n_lock + PRESET_SETTLE, 399)
    writes = writes_for(preset)
    t_stop = writes[-1][0] + 3 * CK4 + cycles * CK4
    names, sub = part_of_top("settle_top", {"xrxc", "xm", "xpd", "xdiv"}, {"master": "master_fit", "div4": "div4_fit"})
    deck = head("loop bench, settling run: fitted line and divider, receiver and detector as transistors") + \
        fitted_master(fit, shape) + fitted_div4(shape) + sub + \
        supplies([g for g in SUPPLIES if g in names]) + \
        source("clk", "clk_in", clock_edges(1e-9, t_stop)) + f"""
xdut {nodes(names)} settle_top
{timer_nodeset("xdut.xm")}
{logic(tag, writes)}
.control
set num_threads=1
save v(ck4) v(lock) v(fail) v(xdut.tap0) v(xdut.tap4) {' '.join(f'v({c})' for c in CODE_BITS)}
tran {TSTEP:.4e} {t_stop:.4e} 0 {TSTEP:.4e}
wrdata {tag}.wrdata v(ck4) v(lock) v(fail) v(xdut.tap0) v(xdut.tap4) {' '.join(f'v({c})' for c in CODE_BITS)}
.endc
.end
"""
    run_ngspice(deck, tag)
    d = record(tag, ["ck4", "lock", "fail", "tap0", "tap4"] + CODE_BITS)
    t = d["time"]
    mid = VDD / 2
    codes, times = codes_per_cycle(d)
    k0 = lf.preset_index(codes, times, preset, writes[-1][0])
    log(f"{tag}: codes from the preset {preset}: " + " ".join(str(c) for c in codes[k0:]))
    span = int(np.max(codes[-16:]) - np.min(codes[-16:]))
    # lock rose and held for the last eight cycles at least
    up = m.crossings(t, d["lock"], mid, True)
    dn = m.crossings(t, d["lock"], mid, False)
    held = up.size > 0 and up[-1] < t_stop - 8 * CK4 and d["lock"][-1] > mid and not np.any(dn > up[-1])
    locked = int(held and span <= 2 and d["fail"][-1] < mid)
    log(f"{tag}: lock " + (f"rose at {up[-1] * 1e9:.1f} ns" if up.size else "never rose") +
        f"; code span over the last 16 cycles {span}; fail {int(d['fail'][-1] > mid)}")
    # the stand-in against its fit, at the final code
    t0 = m.crossings(t, d["tap0"], mid, True)
    t4 = m.crossings(t, d["tap4"], mid, True)
    ph, _ = lf.window_phase(t0, t4, t_stop - 2 * CK4, t_stop, T)
    n_end = int(codes[-1])
    log(f"{tag}: fitted line at N={n_end}: four-cell delay {lf.unwrap(ph, fit.delay_of_n(n_end), T) * 1e12:.1f} ps "
        f"against the fit's {fit.delay_of_n(n_end) * 1e12:.1f} ps")
    return {"locked": locked, "settled_code": float(np.mean(codes[-8:]))}


# ----------------------------------------------------------------------------------------------------
# Step 3: transistor run (the whole top)
# ----------------------------------------------------------------------------------------------------
def transistor_run(n_lock, lock_model):
    """The whole top from the settling preset; the run stops itself WINDOW + 2 input cycles after the lane
    is ready (lock, no update pending, the slave on the locked code), and LOCK_SLACK + LANE_SLACK cycles past
    the model's lock cycle at the latest."""
    tag = "ref"
    preset = max(min(n_lock + PRESET_SETTLE, 399), 48)
    writes = writes_for(preset)
    t_take = writes[-1][0] + 3 * CK4
    after = (WINDOW + 2) * T
    t_strobe = t_take + max(lock_model - STROBE_LEAD, 1) * CK4
    t_max = t_take + (lock_model + LOCK_SLACK + LANE_SLACK) * CK4 + after
    log(f"{tag}: preset {preset}; strobe from {t_strobe * 1e9:.0f} ns; stop {after * 1e9:.0f} ns after the lane is ready, "
        f"at {t_max * 1e9:.0f} ns at the latest")
    ports, _ = top_body()
    probes = ["v(clk_in)", "v(xdut.clk_r)", "v(ck4)", "v(w0)", "v(w1)", "v(w2)", "v(w3)", "v(xdut.xpd.r)",
              "v(lock)", "v(fail)", "v(dqs_in)", "v(xdut.sin)", "v(xdut.sout)", "v(xdut.xm.vbp)",
              "v(xdut.ibias)", "v(lane_ready)"] + \
        [f"v({c})" for c in CODE_BITS + SLAVE_BITS] + [f"i(v_{g})" for g in SUPPLIES]
    deck = head("loop bench, transistor run: the whole top with the logic co-simulated", top=True) + \
        supplies(SUPPLIES, shared=False) + source("clk", "clk_in", clock_edges(1e-9, t_max)) + \
        strobe_sources(t_strobe, t_max) + f"""
xdut {nodes(ports)} strobe_analog
xload dqs_out 0 cap_cmim w=18.2u l=18.2u
{logic(tag, writes)}
.control
set num_threads=1
save {' '.join(probes)}
stop when v(lane_ready) > {VDD / 2:.4f}
tran {TSTEP:.4e} {t_max:.4e} 0 {TSTEP:.4e}
let t_lock = time[length(time) - 1]
if t_lock < {t_max - T:.4e}
  delete all
  let t_end = t_lock + {after:.4e}
  if t_end < {t_strobe + after:.4e}
    let t_end = {t_strobe + after:.4e}
  end
  stop when time > $&t_end
  resume
end
wrdata {tag}.wrdata {' '.join(probes)}
.endc
.end
"""
    run_ngspice(deck, tag, paused=True)
    names = ["clk_in", "clk_r", "ck4", "w0", "w1", "w2", "w3", "r", "lock", "fail", "dqs_in", "sin", "sout",
             "vbp", "ibias", "lane_ready"] + CODE_BITS + SLAVE_BITS + SUPPLIES
    d = record(tag, names)
    log(f"{tag}: record ends at {d['time'][-1] * 1e9:.1f} ns")
    errors = []
    return measure_transistor(d, preset, n_lock, writes, errors), errors


def attempt(fig, errors, what, fn):
    """Adds fn's figures; a measurement that fails is listed and its figures are not printed."""
    try:
        fig.update(fn())
    except m.MeasureError as e:
        errors.append(f"{what}: {e}")


def measure_transistor(d, preset, n_lock, writes, errors):
    t = d["time"]
    t_end = float(t[-1])
    mid = VDD / 2
    fig = {}
    codes, times = codes_per_cycle(d)
    lock_at = np.interp(times, t, d["lock"])
    start = {}

    def sign():
        k0 = lf.preset_index(codes, times, preset, writes[-1][0])
        start["k0"] = k0
        log(f"ref: codes from the preset {preset}: " + " ".join(str(c) for c in codes[k0:]))
        log("ref: slave codes from the preset: " + " ".join(str(c) for c in codes_per_cycle(d, SLAVE_BITS)[0][k0:]))
        log("ref: lock from the preset: " + "".join(str(int(x > mid)) for x in lock_at[k0:]))
        flag, judged = lf.right_sign(codes, k0, n_lock)
        log("ref: steps of the first ten cycles (cycle, from, to, right): " + str(judged))
        return {"ref_right_sign": flag, "_after": codes[k0:]}

    def count():
        clk_r = m.crossings(t, d["clk_r"], mid, True)
        ck4 = m.crossings(t, d["ck4"], mid, True)
        ck4 = ck4[ck4 > writes[0][0]]
        div_ok, counts = lf.divider_count(clk_r, ck4)
        fall = m.crossings(t, d["clk_r"], mid, False)
        fall = fall[fall > 10e-9]
        decisions = (np.interp(fall, t, d["r"]) > mid).astype(int)
        words, last, torn = [], [], 0
        for a, b in zip(ck4[:-1], ck4[1:]):
            w = [int(np.interp(0.5 * (a + b), t, d[f"w{k}"]) > mid) for k in range(4)]
            taken = [int(np.interp(b - 30e-12, t, d[f"w{k}"]) > mid) for k in range(4)]
            torn += int(w != taken)
            words.append(w)
            last.append(int(np.searchsorted(fall, a)) - 1)
        words_ok, offsets, informative = lf.word_count(words, decisions, last)
        log(f"ref: input cycles a ck4 cycle {sorted(set(counts.tolist()))}; words fit the decisions at "
            f"offsets {offsets} (words {'with both signs' if informative else 'of one sign only'}); {torn} "
            "words torn at the logic's edge")
        return {"ref_count_right": int(div_ok and words_ok and torn == 0)}

    def locked():
        if "k0" not in start:
            raise m.MeasureError("the preset was not found, so no lock cycle can be counted")
        k = lf.first_locked_cycle(lock_at, start["k0"], mid)
        # every figure below reads the last WINDOW input cycles, with the output edge of the first
        lf.in_lock(t, d["lock"], d["fail"], t_end - (WINDOW + 1) * T, t_end, mid)
        # The strobe is read once the lane is ready, so the figures wait for it too.
        try:
            lf.in_lock(t, d["lane_ready"], d["fail"], t_end - (WINDOW + 1) * T, t_end, mid)
        except m.MeasureError as e:
            raise m.MeasureError(f"the lane is not ready over the window ({e})") from e
        log(f"ref: lock from ck4 cycle {k} after the preset, held with fail low and the lane ready over the last "
            f"{WINDOW + 1} input cycles")
        return {"ref_lock_cycle": k}

    def quarter():
        out = {}
        for rising, name in ((True, "quarter_error_ps"), (False, "quarter_error_fall_ps")):
            tin = m.crossings(t, d["sin"], mid, rising)
            tout = m.crossings(t, d["sout"], mid, rising)
            q, dl = m.quarter_error(tin, tout, T, t_end, WINDOW)
            out[name] = q * 1e12
            log(f"ref: {name} from delays (ps) " + " ".join(f"{x * 1e12:.1f}" for x in dl))
        return out

    def dither():
        ref = m.crossings(t, d["dqs_in"], mid, True)
        return {"dither_pp_ps": m.dither_pp(ref, m.crossings(t, d["sout"], mid, True), T, t_end, WINDOW) * 1e12}

    def power():
        each, total = lf.block_power(t, {g: d[g] for g in SUPPLIES}, VDD, t_end - WINDOW * T, t_end)
        for g in SUPPLIES:
            log(f"ref: supply {g}: {each[g] / VDD * 1e6:.1f} uA mean, {each[g] * 1e6:.1f} uW")
        return {"power_mw": total * 1e3}

    def drift():
        if "k0" not in start:
            raise m.MeasureError("the preset was not found")
        ck4 = m.crossings(t, d["ck4"], mid, True)
        taken = ck4[ck4 < times[start["k0"]]]
        if taken.size == 0:
            raise m.MeasureError("no ck4 edge before the preset's cycle")
        out = {}
        for net, name in (("vbp", "vbp_drift_mv"), ("ibias", "lane_bias_drift_mv")):
            first = lf.window_mean(t, d[net], taken[-1], taken[-1] + WINDOW * T)
            last = lf.window_mean(t, d[net], t_end - WINDOW * T, t_end)
            log(f"ref: {net} {first * 1e3:.2f} mV over the first {WINDOW} input cycles after the preset, "
                f"{last * 1e3:.2f} mV over the last {WINDOW}")
            out[name] = (last - first) * 1e3
        return out

    attempt(fig, errors, "ref_right_sign", sign)
    attempt(fig, errors, "ref_count_right", count)
    attempt(fig, errors, "vbp_drift_mv", drift)
    attempt(fig, errors, "ref_lock_cycle", locked)
    if "ref_lock_cycle" in fig:
        attempt(fig, errors, "quarter_error_ps", quarter)
        attempt(fig, errors, "dither_pp_ps", dither)
        attempt(fig, errors, "power_mw", power)
    else:
        errors.append("the transistor run did not lock, so quarter_error_ps, quarter_error_fall_ps, "
                      "dither_pp_ps and power_mw are not measured")
    return fig


# ----------------------------------------------------------------------------------------------------
# Carry run: the slave across a coarse boundary
# ----------------------------------------------------------------------------------------------------
def guard_cycles():
    """The logic's guard: ck4 edges from the scode load to the update request falling."""
    text = open(os.path.join(ROOT, "rtl", "strobe_ctrl.sv")).read()
    mt = re.search(r"parameter\s+int\s+GUARD\s*=\s*(\d+)", text)
    if not mt:
        raise m.MeasureError("rtl/strobe_ctrl.sv states no GUARD")
    return int(mt.group(1))


def carry_deck(tag, title, n_lock, keep, extra, stepped, held):
    """A carry deck: the bits in stepped cross the band boundary nearest n_lock both ways, one step every
    guard + CARRY_SETTLE ck4 cycles, the bits in held rest at the code below it, and the strobe's phase
    against ck4 walks one period over the run, so the steps meet every phase. Returns the record, the
    ck4 edges that take the steps, their codes and the hold in ck4 cycles."""
    hold = guard_cycles() + CARRY_SETTLE
    b = min(range(112, 400, 48), key=lambda x: abs(x - n_lock))
    low, high = b - 1, b
    names, sub = part_of_top(f"{tag}_top", keep, extra=extra)
    t_first = 1e-9 + PREAMBLE
    t_stop = t_first + (CARRY_STEPS * hold + 1) * CK4
    schedule = [(0.0, low)] + [(t_first + k * hold * CK4 - T / 2, high if k % 2 else low)
                               for k in range(1, CARRY_STEPS + 1)]
    period = T * (1 + 1 / (4 * CARRY_STEPS * hold))
    dqs = [(t + T / 4, v) for t, v in clock_edges(1e-9, t_stop, period)]
    rest = code_sources([(0.0, held[1])], held[0]) if held else ""
    deck = head(f"loop bench, carry run: {title}, {low} <-> {high}") + sub + \
        supplies([g for g in SUPPLIES if g in names]) + source("clk", "clk_in", clock_edges(1e-9, t_stop)) + \
        source("dqs", "dqs_in", dqs) + code_sources(schedule, stepped) + rest + f"""
xdut {nodes(names)} {tag}_top
xload dqs_out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
save v(ck4) v(xdut.sin) v(xdut.sout)
tran {TSTEP:.4e} {t_stop:.4e} 0 {TSTEP:.4e}
wrdata {tag}.wrdata v(ck4) v(xdut.sin) v(xdut.sout)
.endc
.end
"""
    run_ngspice(deck, tag)
    d = record(tag, ["ck4", "sin", "sout"])
    ck4 = m.crossings(d["time"], d["ck4"], VDD / 2, True)
    takes = np.array([ck4[ck4 > s][0] for s, _ in schedule[1:]])
    return d, takes, np.array([n for _, n in schedule[1:]]), hold


def carry_run(n_lock):
    """The slave's code steps while the master rests at the lock code. The logic loads scode one ck4 edge
    before the slave's register takes it and drops its request GUARD edges after the load, from when a
    strobe may reach the lane."""
    guard = guard_cycles()
    quiet = not netlist_defines("bias")
    extra = ["xquiet vss qtap0 qtap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vmaster vss master"] if quiet else \
        ["xbias vbp ibias vmaster vss bias"]
    d, takes, codes, hold = carry_deck("carry", f"the slave stepping, guard {guard} ck4 cycles", n_lock,
                                       {"xrxc", "xdiv", "xrxs", "xs", "xob"}, extra, SLAVE_BITS,
                                       (CODE_BITS, n_lock) if quiet else None)
    t = d["time"]
    mid = VDD / 2
    free = takes + (guard - 1) * CK4
    steady = takes + (hold - 2) * CK4
    # The slave's register holds its power-up state until the first ck4 edge, which may leave every branch
    # off, so strobes launched before that edge are not paired.
    loaded = m.crossings(t, d["ck4"], mid, True)[0]
    worst = {"after_guard": 0.0, "in_flight": 0.0}
    for rising in (True, False):
        tin = m.crossings(t, d["sin"], mid, rising)
        tin = tin[tin >= loaded]
        tout = m.crossings(t, d["sout"], mid, rising)
        r = lf.update_errors(tin, tout, takes, codes, free, steady, T / 2, CK4)
        sense = "rising" if rising else "falling"
        log(f"carry: {sense} edges, steady delays " +
            ", ".join(f"N={c}: {r['mean'][c] * 1e12:.1f} ps (spread {r['spread'][c] * 1e12:.1f})"
                      for c in sorted(r["mean"])) +
            f"; after the guard {r['after_guard'] * 1e12:.1f} ps, in flight {r['in_flight'] * 1e12:.1f} ps")
        log(f"carry: {sense} edges, worst error by ck4 cycle after the take " +
            " ".join(f"{c}: {e * 1e12:.1f}" for c, e in r["by_cycle"].items()))
        for k in worst:
            worst[k] = max(worst[k], r[k])
    return {"carry_glitch_ps": worst["after_guard"] * 1e12, "carry_in_flight_ps": worst["in_flight"] * 1e12,
            "carry_guard_cycles": guard}


def carry_master_run(n_lock):
    """The master, clocked, steps while the slave holds the code below the boundary. The master tracks
    with strobes in flight, so this reaches the lane through the bias alone."""
    b = min(range(112, 400, 48), key=lambda x: abs(x - n_lock))
    d, takes, _, hold = carry_deck("carry_master", "the master stepping, the slave held", n_lock,
                                   {"xrxc", "xm", "xdiv", "xrxs", "xs", "xob"}, (), CODE_BITS,
                                   (SLAVE_BITS, b - 1))
    t = d["time"]
    mid = VDD / 2
    worst = 0.0
    for rising in (True, False):
        tin = m.crossings(t, d["sin"], mid, rising)
        tout = m.crossings(t, d["sout"], mid, rising)
        err, mean, spread = lf.kick_error(tin, tout, takes, (hold - 2) * CK4, T / 2)
        log(f"carry_master: {'rising' if rising else 'falling'} slave edges at N={b - 1}, steady "
            f"{mean * 1e12:.1f} ps (spread {spread * 1e12:.1f}); worst {err * 1e12:.1f} ps from it")
        worst = max(worst, err)
    return {"carry_master_ps": worst * 1e12}


# ----------------------------------------------------------------------------------------------------
# Model on the same preset
# ----------------------------------------------------------------------------------------------------
def local_slope(measured, n):
    """b of D = a + b / N through the nearest measured codes below and above n, or the two nearest on
    its one side at the ends. The drawn line is flatter at high N than one fit of every code says."""
    below = sorted(k for k in measured if k < n)
    above = sorted(k for k in measured if k > n)
    pair = (below[-1:] + above[:1]) if below and above else (below[-2:] or above[:2])
    if len(pair) < 2:
        return 0.0
    p, q = pair
    return (measured[p] - measured[q]) / (1 / p - 1 / q)


def model_table(points, search):
    """The common table format from this run's refine points, and its search points in bands the refine
    points do not hold twice. A band with fewer than two measured codes still gets two points of the
    fit of all of them, marked so; the comparison checks that the model never reaches one."""
    pts = [{"n": int(n), "delay_ns": d * 1e9} for n, d in sorted(points.items())]
    have = {}
    for n in points:
        have.setdefault(split_code(n)[0], set()).add(n)
    for n, d in sorted(search.items()):
        c = split_code(n)[0]
        if len(have.get(c, ())) < 2 and n not in points:
            pts.append({"n": int(n), "delay_ns": d * 1e9, "search": True})
            have.setdefault(c, set()).add(n)
    measured = {**search, **points}
    slope = lf.LineFit(measured).all[1]
    for c in range(1, 8):
        for n in (48 * c + 20, 48 * c + 40, 48 * c + 30):
            n = min(n, 399)
            if len(have.get(c, ())) < 2 and n not in have.get(c, ()):
                # the nearest measured code, moved along D = a + b / N through the measured codes about n
                q = min(measured, key=lambda k: abs(k - n))
                b = local_slope(measured, n)
                pts.append({"n": n, "delay_ns": (measured[q] + (b if b > 0 else slope) * (1 / n - 1 / q)) * 1e9,
                            "fitted": True})
                have.setdefault(c, set()).add(n)
    try:
        which = linefit.netlist_kind(NETLIST)
    except linefit.FitError as e:
        raise m.MeasureError(str(e)) from e
    table = {"corner": CORNER, "netlist": which,
             "freq_note": "loop bench: four-cell delays at 400 MHz, codes stepped in one run; points "
                          "marked search have coarser time steps, points marked fitted are the fit of the "
                          "measured ones, in bands the loop does not reach",
             "points": pts,
             # Near lock the decision depends on the offset alone; the late window is set to half a
             # period, because the loop compared here never leaves a few units of one period.
             "pd": {"offset_ps": OFFSET[0] * 1e12,
                    "windows": [{"period_ps": k * T * 1e12, "late_window_ps": k * T * 1e12 / 2} for k in (1, 2)]}}
    path = os.path.join(RUN, "loop_table.json")
    with open(path, "w") as f:
        json.dump(table, f, indent=1)
    return path


def model_codes(points, search, preset, cycles):
    from model import loopsim
    path = model_table(points, search)
    try:
        return loopsim.settle_codes(path, preset, cycles=cycles, mhz=FREQ / 1e6)
    except (RuntimeError, ValueError) as e:
        raise m.MeasureError(f"the model loop did not run: {e}") from e


def model_lock_cycle(codes):
    """The first cycle that ends 16 cycles of codes within a span of 2, as the logic's lock asks."""
    return next((k for k in range(15, len(codes)) if max(codes[k - 15:k + 1]) - min(codes[k - 15:k + 1]) <= 2),
                None)


def plan(points, search, n_lock):
    """Run lengths from the model on this corner's line, from the settling preset: the settling run to
    the model's lock and 16 cycles more; the model's lock cycle, which places the transistor run's strobe
    and its latest end."""
    fallback = CYCLES_SETTLE[1] - 16
    try:
        settle = model_codes(points, search, min(n_lock + PRESET_SETTLE, 399), CYCLES_SETTLE[1])
    except m.MeasureError as e:
        log(f"plan: {e}; a settling run of {CYCLES_SETTLE[1]} ck4 cycles, lock taken at cycle {fallback}")
        return CYCLES_SETTLE[1], fallback
    lock = model_lock_cycle(settle)
    if lock is None:
        log(f"plan: the model does not lock within {CYCLES_SETTLE[1]} cycles; lock taken at cycle {fallback}")
        lock = fallback
    cycles = min(max(lock + 16, CYCLES_SETTLE[0]), CYCLES_SETTLE[1])
    log(f"plan: the model locks {lock} cycles after the preset; a settling run of {cycles} ck4 cycles")
    return cycles, lock


def settle_figure(after, points, search, preset):
    """Settling error against the model from the same preset, each trajectory against its own final code,
    and the offset of the two final codes."""
    model = model_codes(points, search, preset, len(after))
    log("model: codes from the preset: " + " ".join(str(c) for c in model))
    lo, hi = min(points), max(points)
    if min(model) < lo or max(model) > hi:
        raise m.MeasureError(f"the model's codes leave the measured span {lo}..{hi}")
    # cycles to enter and stay within one unit of the final code, on the same number of cycles
    c_model = lf.settle_cycles(model)
    # A transistor run that has not settled by its end settles later: its length is a lower bound.
    try:
        c_tr = lf.settle_cycles(after)
    except lf.MeasureError as e:
        c_tr = len(after)
        log(f"settling: the transistor run did not settle within its {c_tr} cycles ({e}); "
            f"settle_error_pct is a lower bound")
    offset = lf.final_code(after) - lf.final_code(model)
    log(f"settling: {c_tr} cycles on transistors, {c_model} in the model; final codes "
        f"{lf.final_code(after):.2f} and {lf.final_code(model):.2f} ({offset:+.2f} units)")
    return {"settle_error_pct": lf.settle_error_pct(c_tr, c_model), "settle_offset_units": abs(offset)}


# ----------------------------------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------------------------------
def carry_only():
    """The carry run alone (LOOP_ONLY=carry), at the corner table's 400 MHz lock code."""
    from model.line import Line, load_table
    path = os.path.join(ROOT, "model", "tables", f"{CORNER}.json")
    if not os.path.isfile(path):
        raise SystemExit(f"loop: the carry run alone needs the corner table {path}")
    n_lock = Line(load_table(path)).lock_code(T * 1e9)
    log(f"carry run alone at the table's lock code N={n_lock}")
    fig, errors = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = [pool.submit(attempt, fig, errors, what, lambda f=f: f(n_lock))
                for what, f in (("carry_glitch_ps", carry_run), ("carry_master_ps", carry_master_run))]
        for r in runs:
            r.result()
    for k in ("carry_glitch_ps", "carry_in_flight_ps", "carry_guard_cycles", "carry_master_ps"):
        if k in fig:
            v = fig[k]
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if errors:
        raise SystemExit("loop: measurements failed: " + "; ".join(errors))


def main():
    t_wall = time.time()
    if os.environ.get("LOOP_ONLY") == "carry":
        carry_only()
        return
    if not os.path.isfile(os.path.join(ROOT, "build", "logic", "strobe_cosim.so")):
        raise SystemExit("loop: build/logic/strobe_cosim.so is missing (make logic)")
    fig, errors = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        fit, n_lock, shape, fine_points, search_points, offset = find_lock(pool)
        OFFSET[0] = offset
        fig["lock_code_found"] = n_lock
        log(f"step 1 done at {time.time() - t_wall:.0f} s")
        cycles_settle, lock_model = plan(fine_points, search_points, n_lock)

        # The master's own step on the slave (carry_master_ps) judges no row; `make carry` runs it.
        def settle_then_carry():
            out = {}
            attempt(out, errors, "locked", lambda: settling_run(fit, shape, n_lock, cycles_settle))
            attempt(out, errors, "carry_glitch_ps", lambda: carry_run(n_lock))
            return out

        ref = pool.submit(transistor_run, n_lock, lock_model)
        rest = pool.submit(settle_then_carry)
        fig.update(rest.result())
        fig_ref, ref_errors = ref.result()
    errors += ref_errors
    fig.update(fig_ref)
    after = fig.pop("_after", None)
    if after is not None:
        preset = min(n_lock + PRESET_SETTLE, 399)
        attempt(fig, errors, "settle_error_pct", lambda: settle_figure(after, fine_points, search_points, preset))
    log(f"wall time {time.time() - t_wall:.0f} s")
    order = ["locked", "ref_right_sign", "ref_count_right", "ref_lock_cycle", "quarter_error_ps",
             "quarter_error_fall_ps", "dither_pp_ps", "power_mw", "settle_error_pct", "settle_offset_units",
             "vbp_drift_mv", "lane_bias_drift_mv", "carry_glitch_ps", "carry_in_flight_ps", "carry_guard_cycles",
             "carry_master_ps", "lock_code_found", "settled_code"]
    for k in order:
        if k in fig:
            v = fig[k]
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if errors:
        for e in errors:
            log("failed: " + e)
        raise SystemExit("loop: measurements failed: " + "; ".join(errors))


if __name__ == "__main__":
    HEADER = os.environ["SIGNOFF_HEADER"]
    NETLIST = os.environ["SIGNOFF_NETLIST"]
    VDD = float(os.environ["SIGNOFF_VDD"])
    RUN = os.environ["SIGNOFF_DIR"]
    CORNER = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        main()
    except m.MeasureError as e:
        raise SystemExit(f"loop: a measurement failed: {e}")
