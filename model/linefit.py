# ----------------------------------------------------------------------------------------------------
# linefit.py  Line and detector tables measured on transistors
# ----------------------------------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import slots  # noqa: E402
from codes import bits as code_bits, split as code_split  # noqa: E402


class FitError(Exception):
    """A line or detector measurement that could not be made."""


# ---- edge extraction -------------------------------------------------------------------------------

# Rising edges are followed tap0 -> n1 -> n2 -> n3 -> tap4, one cell a hop. A hop is far below one period
# when the line is clocked near its own rate, so each hop pairs with the next edge and the whole number
# of periods in the line comes out of the chain itself.
CHAIN = ["tap0", "xm.n1", "xm.n2", "xm.n3", "tap4"]
HOP_LIMIT = 0.75
HOP_SPREAD = 0.25
STEADY_SPREAD = 0.05


def chain_delays(edges, period, t_from, t_to):
    """Delay tap0 -> tap4 of every tap0 rising edge in [t_from, t_to), followed one hop at a time."""
    if len(edges) != len(CHAIN):
        raise FitError(f"chain_delays: {len(edges)} edge lists for {len(CHAIN)} nodes")
    start = np.asarray(edges[0], float)
    start = start[(start >= t_from) & (start < t_to)]
    if start.size == 0:
        raise FitError("chain_delays: no tap0 edge in the window")
    t = start
    hops = []
    for nxt in edges[1:]:
        try:
            hops.append(measure.paired_delays(t, nxt, HOP_LIMIT * period))
        except measure.MeasureError as e:
            raise FitError(f"chain_delays: {e}") from e
        t = t + hops[-1]
    # The four cells are alike, so a hop far from the others is an edge of the wrong cycle or node.
    hops = np.array(hops)
    mean = np.mean(hops, axis=0)
    if np.any(np.abs(hops - mean) > HOP_SPREAD * mean):
        raise FitError(f"chain_delays: cell delays {np.round(hops[:, 0] * 1e12, 1)} ps differ by more "
                       f"than {HOP_SPREAD * 100:.0f} %")
    return t - start


def steady_delay(edges, period, t_from, t_to):
    """Mean tap0 -> tap4 delay over a window of the steady state, which must not drift."""
    d = chain_delays(edges, period, t_from, t_to)
    if d.size < 2:
        raise FitError(f"steady_delay: {d.size} edges in the window, need at least 2")
    mean = float(np.mean(d))
    if np.ptp(d) > STEADY_SPREAD * mean:
        raise FitError(f"steady_delay: delays spread {np.ptp(d) * 1e12:.1f} ps over the window "
                       f"(mean {mean * 1e12:.1f} ps): not a steady state")
    return mean


def flip_pair(runs):
    """The late and the early run nearest each other, from runs (x, decision, ...) that hold both readings."""
    late = sorted((r for r in runs if r[1] == 1), key=lambda r: r[0])
    early = sorted((r for r in runs if r[1] == 0), key=lambda r: r[0])
    if not late or not early:
        raise FitError("bracket_flip: the runs did not read both late and early")
    return min(((a, b) for a in late for b in early), key=lambda ab: abs(ab[0][0] - ab[1][0]))


def bracket_flip(runs):
    """x where a decision flips, from (x, decision, ...) runs that hold both readings.

    The flip lies between the closest pair of runs that read differently; the midpoint is returned with
    the half-width of the bracket."""
    a, b = flip_pair(runs)
    return (a[0] + b[0]) / 2, abs(a[0] - b[0]) / 2


def short_line_window(runs):
    """Late window of a line shorter than half a period, from chirp runs (skew, decision, delay, period).

    Such a line reads late while its delay lies under the window, so the window equals the delay where the
    reading turns early as the clock speeds up: (window, period at the turn, half-width of the period)."""
    late, early = flip_pair([(r[3], r[1], r[2]) for r in runs])
    if not late[0] > early[0]:
        raise FitError(f"short-line window: late at {late[0] * 1e12:.0f} ps and early at {early[0] * 1e12:.0f} "
                       "ps, but a short line reads late at the longer period")
    return (late[2] + early[2]) / 2, (late[0] + early[0]) / 2, (late[0] - early[0]) / 2


# ---- table -------------------------------------------------------------------------------------------

def make_table(corner, netlist, points, pd, generator, note, periods=None, lost=()):
    """points and periods: {n: s}, the delay of each code and the clock period it was measured at."""
    rows = []
    for n, d in sorted(points.items()):
        row = {"n": int(n), "delay_ns": round(float(d) * 1e9, 5)}
        if periods is not None:
            if n not in periods:
                raise FitError(f"table: no clock period for N={n}")
            row["period_ns"] = round(float(periods[n]) * 1e9, 5)
        rows.append(row)
    table = {"corner": corner, "netlist": netlist, "generated": generator, "freq_note": note, "points": rows,
             "pd": rounded(pd),
             "codes_lost": sorted(int(n) for n in lost)}
    check_table(table)
    return table


def rounded(value):
    if isinstance(value, dict):
        return {k: rounded(v) for k, v in value.items()}
    if isinstance(value, list):
        return [rounded(v) for v in value]
    return value if isinstance(value, (int, str)) else round(float(value), 3)


def check_table(table):
    for key in ("corner", "netlist", "points", "pd"):
        if key not in table:
            raise FitError(f"table: no '{key}'")
    if table["netlist"] not in ("schematic", "extracted"):
        raise FitError(f"table: netlist '{table['netlist']}' is neither schematic nor extracted")
    pts = table["points"]
    if not isinstance(pts, list) or len(pts) < 14:
        raise FitError("table: fewer than 14 points")
    try:
        ns = [p["n"] for p in pts]
        delays = [float(p["delay_ns"]) for p in pts]
    except (KeyError, TypeError, ValueError) as e:
        raise FitError(f"table: a point without a code or a delay ({e})") from e
    if len(set(ns)) != len(ns) or ns != sorted(ns):
        raise FitError("table: codes repeated or out of order")
    for n, d in zip(ns, delays):
        if not (isinstance(n, int) and 48 <= n <= 399):
            raise FitError(f"table: code {n} outside 48..399")
        if not (math.isfinite(d) and 0.1 < d < 100):
            raise FitError(f"table: delay {d} ns at N={n}")
    for p in pts:
        if "period_ns" in p and not (isinstance(p["period_ns"], (int, float))
                                     and math.isfinite(p["period_ns"]) and 0.1 < p["period_ns"] < 100):
            raise FitError(f"table: clock period {p['period_ns']!r} ns at N={p['n']}")
    lost = table.get("codes_lost", [])
    if not isinstance(lost, list) or not all(isinstance(n, int) and 48 <= n <= 399 for n in lost):
        raise FitError(f"table: codes_lost {lost!r} is not a list of codes")
    if set(lost) & set(ns):
        raise FitError(f"table: codes {sorted(set(lost) & set(ns))} both lost and measured")
    bands = {code_split(n)[0] for n in ns}
    if bands != set(range(1, 8)):
        raise FitError(f"table: coarse bands {sorted(bands)} measured, all of 1..7 needed")
    pd = table["pd"]
    if not isinstance(pd, dict) or not isinstance(pd.get("offset_ps"), (int, float)) \
            or not math.isfinite(pd["offset_ps"]):
        raise FitError("table: pd has no finite 'offset_ps'")
    windows = pd.get("windows")
    if not isinstance(windows, list) or len(windows) < 2:
        raise FitError("table: pd needs late windows at two clock periods")
    for w in windows:
        if not isinstance(w, dict) or not all(isinstance(w.get(k), (int, float)) and math.isfinite(w[k])
                                              for k in ("period_ps", "late_window_ps")):
            raise FitError(f"table: pd window {w!r} without a finite period and window")
        if not max(pd["offset_ps"], 0.0) < w["late_window_ps"] < w["period_ps"]:
            raise FitError(f"table: late window {w['late_window_ps']} ps not between the offset and the period "
                           f"{w['period_ps']} ps")
    if len({round(w["period_ps"]) for w in windows}) < 2:
        raise FitError("table: pd windows at one clock period only")


def standin_points(table):
    """Table points the model takes from anything but the line at its own rate: points clocked more than
    RATE_TOLERANCE off their own delay, and lost codes, whose delay the table's neighbouring codes supply."""
    check_table(table)
    if "codes_lost" not in table:
        raise FitError("table: no 'codes_lost'")
    off = 0
    for p in table["points"]:
        if "period_ns" not in p:
            raise FitError(f"table: no clock period at N={p['n']}, stand-ins cannot be counted")
        if abs(p["delay_ns"] / p["period_ns"] - 1) > RATE_TOLERANCE:
            off += 1
    return off + len(table["codes_lost"])


def write_table(path, table):
    check_table(table)
    with open(path, "w") as f:
        json.dump(table, f, indent=1)
        f.write("\n")


def read_table(path):
    try:
        with open(path) as f:
            table = json.load(f)
    except (OSError, ValueError) as e:
        raise FitError(f"cannot read table {path}: {e}") from e
    check_table(table)
    return table


# ---- netlist -----------------------------------------------------------------------------------------

def spice_text(path, depth=0):
    """A SPICE file with its .include files inlined."""
    if depth > 8:
        raise FitError(f"netlist: includes nest too deep at {path}")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FitError(f"netlist: {e}") from e
    out = []
    for line in lines:
        inc = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if inc:
            out.append(spice_text(os.path.join(os.path.dirname(path), inc.group(1)), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def netlist_kind(path, cell="master"):
    """"extracted" or "schematic", as the cell's subcircuit in the netlist that signoff hands a bench.

    signoff names no kind: it writes the extraction of a drawn cell (the configuration's `extracted` file
    where it names one), or with --schematic the schematic. An extraction is one flat subcircuit of
    devices, merged units (CELL_units_MODEL) and wire capacitors; a schematic instantiates subcircuits of
    its own."""
    text = re.sub(r"\n\+", " ", spice_text(path))
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    found = re.search(r"^\s*\.subckt\s+" + re.escape(cell) + r"\s[^\n]*\n(.*?)^\s*\.ends\b", text,
                      re.M | re.I | re.S)
    if not found:
        raise FitError(f"netlist {path}: no subcircuit {cell}")
    lines = [ln.split() for ln in found.group(1).splitlines()
             if ln.strip() and not ln.lstrip().startswith("*")]
    used = {[t for t in tok[1:] if "=" not in t][-1].lower() for tok in lines
            if tok[0][0] in "xX" and len(tok) > 2}
    # the merged extraction's parallel devices stand behind subcircuits of their own (layout/merge.py)
    used = {u for u in used if not u.startswith(f"{cell.lower()}_units_")}
    if used & defined:
        return "schematic"
    if any(tok[0][0] in "cC" for tok in lines):
        return "extracted"
    raise FitError(f"netlist {path}: {cell} is flat and holds no wire capacitor, so neither schematic nor "
                   "extraction")


# ---- codes -------------------------------------------------------------------------------------------

def spread_codes(lo, hi, count):
    """count codes spaced evenly in log N over lo..hi."""
    grid = np.exp(np.linspace(math.log(lo), math.log(hi), count))
    return sorted({int(round(x)) for x in grid})


def coarse_codes():
    """First pass: every band's ends and middle, and a log grid over the whole range."""
    ends = []
    for c in range(1, 8):
        low = 48 if c == 1 else 48 * c + 16
        high = min(48 * c + 63, 399)
        ends += [low, (low + high) // 2, high]
    return sorted(set(ends) | set(spread_codes(48, 399, 12)))


def lock_range_codes(points, count, t_min=2.3e-9, t_max=5.4e-9):
    """Second pass: codes spaced in log N where the measured line spans 200..400 MHz lock."""
    n = np.array(sorted(points))
    d = np.array([points[k] for k in n])
    inside = n[(d >= t_min) & (d <= t_max)]
    lo = int(inside.min()) if inside.size else int(n[np.argmin(abs(d - t_max))])
    hi = int(inside.max()) if inside.size else int(n[np.argmin(abs(d - t_min))])
    lo, hi = max(48, lo - 8), min(399, hi + 8)
    return [k for k in spread_codes(lo, hi, count) if k not in points]


def nearest_code(points, target):
    """The code of 48..399 whose predicted delay lies nearest target; of two equally near, the lower."""
    return min(range(48, 400), key=lambda n: (abs(predict(points, n) - target), n))


def predict(points, n):
    """Four-cell delay at code n from measured codes: D*N linear in N between neighbours."""
    if len(points) < 2:
        raise FitError(f"predict: {len(points)} measured codes, need two")
    ks = np.array(sorted(points), float)
    dn = np.array([points[int(k)] * k for k in ks])
    j = int(np.clip(np.searchsorted(ks, n), 1, len(ks) - 1))
    slope = (dn[j] - dn[j - 1]) / (ks[j] - ks[j - 1])
    return float((dn[j - 1] + slope * (n - ks[j - 1])) / n)


# ---- benches -----------------------------------------------------------------------------------------

EDGE = 150e-12
RSRC = 200
SEGMENT_CYCLES = 4
MEASURE_FIRST, MEASURE_LAST = 2, 3
TAIL_CYCLES = 2
STEPS_PER_PERIOD = 100
RATE_TOLERANCE = 0.05
FALLBACK_TOLERANCE = 0.25
SLOWER = 1.25
CHIRP_STEPS = 100
CHIRP_CYCLES = 32
SHORT_SHARE = 0.48
SHORT_FROM, SHORT_TO = 0.38, 0.62
RUNT = 0.1
CODE_NAMES = [f"c{k}" for k in range(9)]


def pwl(name, node, points, rsrc=RSRC):
    body = "\n+ ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {node}_src 0 PWL(\n+ {body})\nr{name} {node}_src {node} {rsrc}\n"


def ramps(levels, start):
    """PWL points of a waveform moving to each (time, level) by a ramp of EDGE."""
    pts = [(0.0, start)]
    for t, level in levels:
        if level != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + EDGE, level)]
    return pts


class LineBench:
    """Transistor decks of the master line at one corner: rx, master, pd on the taps.

    A deck runs a list of segments, one code each, clocked at the segment's period. The code bits change
    at the segment's first clock edge and a ck4 pulse from the bench half a period later loads them into
    the master's register (the divider is not simulated); tap0 edges MEASURE_FIRST..MEASURE_LAST of the segment are measured, the later ones are
    spare so that no measured edge meets the next code."""

    def __init__(self, header, netlist, vdd, run_dir, jobs=2, log=None, priority=slots.MODEL):
        self.header, self.netlist, self.vdd, self.run_dir = header, netlist, vdd, run_dir
        self.jobs = jobs
        self.priority = priority
        self.log_path = log or os.path.join(run_dir, "linefit.log")
        self.lock = threading.Lock()
        self.decks = 0
        self.fallback = set()
        self.lost = set()
        self.periods = {}
        self.seconds = {}

    def log(self, msg):
        with self.lock, open(self.log_path, "a") as f:
            f.write(time.strftime("%H:%M:%S ") + msg + "\n")

    def tag(self, prefix):
        with self.lock:
            self.decks += 1
            return f"{prefix}{self.decks:02d}"

    def text(self, title, sources, probes, step, t_stop):
        return f"""* {title}
.include "{self.header}"
.include "{self.netlist}"
.option method=trap klu
vdd vdd 0 {self.vdd}
{sources}
xrx clk_in clk_r vdd 0 rx
xm clk_r tap0 tap4 ck4 ibias {' '.join(CODE_NAMES)} vdd 0 master
xpd tap0 tap4 clk_r ck4 w0 w1 w2 w3 vdd 0 pd
cw_clk_r clk_r 0 12f
cw_tap0 tap0 0 3f
cw_tap4 tap4 0 3f
cw_ck4 ck4 0 18f
cw_ibias ibias 0 20f
.control
set num_threads=1
save {' '.join(f'v({p})' for p in probes)}
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata run.wrdata {' '.join(f'v({p})' for p in probes)}
.endc
.end
"""

    def deck(self, title, segments, cycles, steps_per_period, probes):
        """segments: [(n, period)]. Returns (deck text, segment start times)."""
        clock, ck4, bits = [], [], [[] for _ in CODE_NAMES]
        starts = []
        t = 1e-9
        for n, period in segments:
            starts.append(t)
            for k, b in enumerate(code_bits(n)):
                bits[k].append((t, self.vdd * b))
            ck4 += [(t + period / 2, self.vdd), (t + period / 2 + 0.4e-9, 0.0)]
            for k in range(cycles):
                clock += [(t + k * period, self.vdd), (t + k * period + period / 2, 0.0)]
            t += cycles * period
        # The clock runs on after the last code, so that its last measured edge, like every other,
        # has the next edges behind it in the line (a lone edge runs faster on a very slow line).
        for k in range(TAIL_CYCLES):
            clock += [(t + k * period, self.vdd), (t + k * period + period / 2, 0.0)]
        t_stop = t + (TAIL_CYCLES + 0.5) * period
        sources = pwl("clk", "clk_in", ramps(clock, 0.0)) + pwl("ck4", "ck4", ramps(ck4, 0.0))
        for k, c in enumerate(CODE_NAMES):
            sources += pwl(c, c, ramps(bits[k][1:], bits[k][0][1]))
        step = min(p for _, p in segments) / steps_per_period
        return self.text(title, sources, probes, step, t_stop), starts

    def run(self, tag, text, probes):
        folder = os.path.join(self.run_dir, tag)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(text)
        with slots.Slot(self.priority) as slot:
            t0 = time.time()
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        kind = tag.rstrip("0123456789")
        with self.lock:
            decks, seconds = self.seconds.get(kind, (0, 0.0))
            self.seconds[kind] = (decks + 1, seconds + time.time() - t0)
        out = r.stdout + r.stderr
        with open(os.path.join(folder, "ngspice.log"), "w") as f:
            f.write(out)
        self.log(f"{tag}: ngspice exit {r.returncode} in {time.time() - t0:.1f} s "
                 f"(waited {slot.waited:.0f} s for a slot)")
        bad = [ln for ln in out.splitlines() if ln.lower().startswith("error")
               or "simulation interrupted" in ln.lower() or "timestep too small" in ln.lower()]
        if r.returncode != 0 or bad:
            raise FitError(f"ngspice failed in {tag} (exit {r.returncode}): {bad[:3]}")
        try:
            return measure.read_wrdata(os.path.join(folder, "run.wrdata"), probes)
        except measure.MeasureError as e:
            raise FitError(f"{tag}: {e}") from e

    def segments(self, segments):
        """Four-cell delay of each (n, period) segment, in one deck: [(n, period, delay)]."""
        tag = self.tag("line")
        text, starts = self.deck(f"linefit {tag}: {len(segments)} codes, each clocked near one period",
                                    segments, SEGMENT_CYCLES, STEPS_PER_PERIOD, CHAIN)
        d = self.run(tag, text, CHAIN)
        mid = self.vdd / 2
        edges = [measure.crossings(d["time"], d[p], mid, True) for p in CHAIN]
        out = []
        for (n, period), s in zip(segments, starts):
            t_from = s + (MEASURE_FIRST - 0.5) * period
            t_to = s + (MEASURE_LAST + 0.5) * period
            try:
                delay = steady_delay(edges, period, t_from, t_to)
            except FitError as e:
                self.log(f"{tag}: N={n} at period {period * 1e12:.1f} ps: {e}")
                out.append((n, period, None))
                continue
            self.log(f"{tag}: N={n} {delay * 1e12:.1f} ps at period {period * 1e12:.1f} ps "
                     f"({(delay / period - 1) * 100:+.1f} %)")
            out.append((n, period, delay))
        return out

    def pool(self, groups):
        """Run groups of segments as decks, self.jobs at a time."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return [r for part in pool.map(self.segments, groups) for r in part]

    def sweep(self, codes, points, guess=None):
        """Codes clocked near their own one-period rate, predicted from measured points (or guess);
        those that land off by more than RATE_TOLERANCE run again at their measured delay."""
        todo = [(n, guess(n) if guess else predict(points, n)) for n in codes]
        for attempt in range(4):
            if not todo:
                return points
            todo = self.settle(todo, points, RATE_TOLERANCE)
        # A line that drops edges at a code's own rate cannot lock there: the code is left out of the
        # table and counted, and the table's neighbouring codes stand for it.
        lost = [n for n, _ in todo if n in self.fallback]
        if len(lost) < len(todo):
            raise FitError(f"no rate near one period after four decks for N = {[n for n, _ in todo]}")
        self.lost.update(lost)
        self.log(f"N = {lost}: the line drops edges near its own rate; left out of the table")
        return points

    def settle(self, todo, points, tolerance, grow=SLOWER, own_rate=True):
        """One round of decks: codes within tolerance of their rate go to points, the rest are returned
        with the rate to try next. A code whose edges could not be followed is tried at a slower clock
        (grow times the period) and is then taken within FALLBACK_TOLERANCE of its rate. Only a loss
        near the code's own rate counts: the anchors' guessed rates may lie far off."""
        again = []
        for n, period, delay in self.pool(split_groups(todo, self.jobs)):
            if delay is None:
                again.append((n, grow * period))
                if own_rate:
                    self.fallback.add(n)
            elif abs(delay / period - 1) <= (max(tolerance, FALLBACK_TOLERANCE) if n in self.fallback
                                             else tolerance):
                points[n] = delay
                if own_rate:
                    self.periods[n] = period
                    self.lost.discard(n)
                if n in self.fallback and abs(delay / period - 1) > tolerance:
                    self.log(f"N={n}: taken {(delay / period - 1) * 100:+.1f} % off its rate, where the "
                             "line could not be followed nearer")
            else:
                again.append((n, delay))
        return again

    # ---- detector on real taps --------------------------------------------------------------------

    def chirp(self, n, p_from, p_to, cycles, name, least=None):
        """Code n clocked with a period moving from p_from to p_to over `cycles` cycles; for each tap0 edge
        the skew tap4 - next tap0 at the detector's inputs and the decision that edge's firing leaves in
        the SR latch. Returns [(skew_s, late, delay_s, period_s)], the period from that edge to the next."""
        tag = self.tag(name)
        periods = np.linspace(p_from, p_to, cycles)
        clock, t = [], 1e-9
        for p in periods:
            clock += [(t, self.vdd), (t + p / 2, 0.0)]
            t += p
        ck4 = [(1e-9 + periods[0] / 2, self.vdd), (1e-9 + periods[0] / 2 + 0.4e-9, 0.0)]
        probes = CHAIN + ["xpd.late"]
        bits = code_bits(n)
        sources = pwl("clk", "clk_in", ramps(clock, 0.0)) + pwl("ck4", "ck4", ramps(ck4, 0.0))
        sources += "".join(f"v{c} {c} 0 {self.vdd * bits[k]}\n" for k, c in enumerate(CODE_NAMES))
        title = (f"linefit {tag}: detector on the taps, N = {n}, period {p_from * 1e12:.1f} to "
                 f"{p_to * 1e12:.1f} ps")
        d = self.run(tag, self.text(title, sources, probes, min(periods) / CHIRP_STEPS, t + 2 * p_to), probes)
        mid = self.vdd / 2
        edges = [measure.crossings(d["time"], d[p], mid, True) for p in CHAIN]
        t0 = edges[0]
        t0 = t0[t0 > 1e-9 + 3 * max(periods)]
        fall4 = measure.crossings(d["time"], d["tap4"], mid, False)
        runs = []
        for k in range(t0.size - 2):
            try:
                t4 = t0[k] + chain_delays(edges, max(periods), t0[k] - 1e-15, t0[k] + 1e-15)[0]
            except FitError:
                break
            # A line clocked too fast narrows tap4's pulse until it is lost: stop at a runt.
            high = fall4[fall4 > t4]
            if high.size == 0 or high[0] - t4 < RUNT * min(periods):
                break
            fire = t0[k + 1]
            skew = t4 - fire
            late = int(np.interp(t0[k + 2] - 0.05 * max(periods), d["time"], d["xpd.late"]) > mid)
            runs.append((skew, late, t4 - t0[k], fire - t0[k]))
        if len(runs) < (least or cycles // 2):
            raise FitError(f"{tag}: {len(runs)} detector firings measured of {cycles}")
        for s, l, dl, p in runs:
            self.log(f"{tag}: skew {s * 1e12:+8.2f} ps  delay {dl * 1e12:7.1f} ps  period {p * 1e12:7.1f} ps  "
                     f"{'late' if l else 'early'}")
        return runs

    def offset(self, n, delay):
        """Skew where the reading turns late, from a chirp across the code's delay; a chirp that holds no
        flip runs once more over four times the range."""
        for span in (40e-12, 160e-12):
            runs = self.chirp(n, delay - span, delay + span, CHIRP_CYCLES, "pdoff")
            try:
                return bracket_flip(runs)
            except FitError:
                self.log(f"pdoff: no flip within {span * 1e12:.0f} ps of {delay * 1e12:.1f} ps")
        raise FitError(f"pdoff: the detector did not flip at N={n}")

    def window(self, n, delay):
        """Largest skew still read late, from a chirp that speeds the clock until the reading turns early:
        (window, half-width, kind, period at the turn).

        A line clocked that fast may stop carrying edges before the reading turns: the largest skew read
        late is then returned as a lower bound, with its half-width zero."""
        runs = self.chirp(n, delay / 1.2, delay / 1.9, CHIRP_CYCLES, "pdwin", least=6)
        try:
            late, early = flip_pair(runs)
            return (late[0] + early[0]) / 2, abs(late[0] - early[0]) / 2, "flip", (late[3] + early[3]) / 2
        except FitError:
            late = [r for r in runs if r[1] == 1]
            if not late or len(late) != len(runs):
                raise
            last = max(late, key=lambda r: r[0])
            self.log(f"pdwin: read late up to the last edge the line carried, {last[0] * 1e12:.1f} ps")
            return last[0], 0.0, "lower bound", last[3]

    def short_window(self, n, delay):
        """Late window near the slow clock's period, on a line shorter than half a period: (window, period
        at the turn, half-width of the period). The clock speeds up over the turn, from the line's delay at
        SHORT_FROM of a period to SHORT_TO."""
        runs = self.chirp(n, delay / SHORT_FROM, delay / SHORT_TO, CHIRP_CYCLES, "pdwshort")
        return short_line_window(runs)

    def detector(self, points, period=2.5e-9, slow_period=5e-9):
        """Offset of the transistor detector on the master's taps near period, and its late window near
        period and near slow_period.

        Offset: the code whose predicted line is nearest one period, its clock swept slowly across that
        delay. Window near period: the code predicted nearest 1.55 periods, clocked from about 1.3 periods
        down, where the reading turns back to early once tap4 rises a whole low time of tap4 after tap0.
        Window near slow_period: the code predicted nearest SHORT_SHARE of it, whose one edge reads late until
        it passes the next tap0 edge a high time of tap4 early. The codes are predicted from the first pass,
        so that the chirps run beside the second."""
        n_off = nearest_code(points, period)
        n_win = nearest_code(points, 1.55 * period)
        n_short = nearest_code(points, SHORT_SHARE * slow_period)
        with ThreadPoolExecutor(max_workers=3) as pool:
            f_off = pool.submit(self.offset, n_off, predict(points, n_off))
            f_win = pool.submit(self.window, n_win, predict(points, n_win))
            f_short = pool.submit(self.short_window, n_short, predict(points, n_short))
            (offset, half), (window, half_w, kind, p_win) = f_off.result(), f_win.result()
            short, p_short, half_p = f_short.result()
        self.log(f"detector: offset {offset * 1e12:+.2f} ps (+-{half * 1e12:.2f}) at N={n_off}, late window "
                 f"{window * 1e12:.1f} ps (+-{half_w * 1e12:.1f}, {kind}) at period {p_win * 1e12:.1f} ps, N={n_win}, "
                 f"and {short * 1e12:.1f} ps at period {p_short * 1e12:.1f} ps (+-{half_p * 1e12:.1f}), N={n_short}")
        return {"offset_ps": offset * 1e12, "offset_code": n_off,
                "windows": [{"period_ps": p_win * 1e12, "late_window_ps": window * 1e12, "is": kind,
                             "code": n_win},
                            {"period_ps": p_short * 1e12, "late_window_ps": short * 1e12, "is": "flip",
                             "code": n_short}]}


def split_groups(todo, jobs, per_deck=8):
    """Segments sorted by period, cut into decks of similar periods, at least `jobs` decks."""
    todo = sorted(todo, key=lambda x: x[1])
    count = jobs * math.ceil(len(todo) / (per_deck * jobs))
    size = math.ceil(len(todo) / count)
    return [todo[k:k + size] for k in range(0, len(todo), size)]


# ---- entry points ------------------------------------------------------------------------------------

ANCHORS = (48, 100, 200, 300, 399)
GUESS_NS_UNITS = 600.0


def measure_line(header, netlist, vdd, run_dir, codes, jobs=2, log=None):
    """Four-cell delay tap0 -> tap4 of each code, the line clocked near its own one-period rate: {n: s}."""
    bench = LineBench(header, netlist, vdd, run_dir, jobs, log)
    return bench_line(bench, codes)


def bench_line(bench, codes):
    # The anchors run at a guessed rate and serve only to predict the others' rates; the line's delay moves
    # little with the rate near one period, so the prediction lands within a few percent.
    rough = {}
    todo = [(n, GUESS_NS_UNITS * 1e-9 / n) for n in ANCHORS]
    for attempt in range(4):
        todo = bench.settle(todo, rough, math.inf, grow=2.0, own_rate=False)
        if not todo:
            return bench.sweep(sorted(set(codes) | set(ANCHORS)), {}, guess=lambda n: predict(rough, n))
    raise FitError(f"the line's edges could not be followed at N = {[n for n, _ in todo]}")


def table_codes(points, count):
    """Codes for the table's second pass: the 200..400 MHz lock range and the 400 MHz lock code's
    neighbours, on top of the first pass."""
    near = nearest_code(points, 2.5e-9)
    around = [n for n in range(near - 3, near + 4) if 48 <= n <= 399 and n not in points]
    rest = lock_range_codes(points, count - len(points) - len(around))
    return sorted(set(around) | set(rest))


def measure_table(header, netlist, vdd, run_dir, corner, jobs=2, count=60, generator="", log=None,
                  bench=None):
    """The model table of one corner: about count codes and the detector's offset and late window."""
    which = netlist_kind(netlist)
    bench = bench or LineBench(header, netlist, vdd, run_dir, jobs, log)
    points = bench_line(bench, coarse_codes())

    # second pass and detector chirps side by side
    more = table_codes(points, count)
    bench.log(f"first pass: {len(points)} codes; second pass: {len(more)} codes beside the detector chirps")
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_pd = pool.submit(bench.detector, dict(points))
        f_line = pool.submit(bench.sweep, more, points)
        points, pd = f_line.result(), f_pd.result()

    for kind, (decks, seconds) in sorted(bench.seconds.items()):
        bench.log(f"{kind} decks: {decks}, ngspice {seconds:.0f} s")
    note = ("four-cell delay tap0 -> tap4 on rising edges, each code clocked at the period given beside it, "
            f"within {RATE_TOLERANCE * 100:.0f} % of its own delay unless counted as a stand-in; detector "
            "offset on the master's taps near 2.5 ns, late windows at the clock periods given with them")
    return make_table(corner, which, points, pd, generator, note, bench.periods, bench.lost)
