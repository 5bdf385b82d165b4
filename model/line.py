# ----------------------------------------------------------------------------------------------------
# line.py  Line delay and detector model from a corner table
# ----------------------------------------------------------------------------------------------------
"""D_line(coarse, fine) follows the table's measured codes of band c: D*N linear in N between two
neighbours. Beyond a band's outer measured codes it follows a_c + b_c / N, fitted to the band by least
squares, from the outer code on. The detector reads late when (D_line - T) mod T lies in (offset,
window(T)), the window linear in T through the table's windows measured at two clock periods."""

import json
import math

import numpy as np

from model import codes


class TableError(ValueError):
    pass


# ---- table
def load_table(path):
    try:
        with open(path) as f:
            table = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise TableError(f"{path}: {e}") from e
    return check_table(table, str(path))


def check_table(table, where="table"):
    if not isinstance(table, dict):
        raise TableError(f"{where}: not an object")
    for key in ("corner", "netlist", "points", "pd"):
        if key not in table:
            raise TableError(f"{where}: no '{key}'")
    points = table["points"]
    if not isinstance(points, list) or not points:
        raise TableError(f"{where}: no points")
    for p in points:
        try:
            n, d = int(p["n"]), float(p["delay_ns"])
        except (KeyError, TypeError, ValueError) as e:
            raise TableError(f"{where}: bad point {p!r}") from e
        if not 48 <= n <= 399 or not (math.isfinite(d) and d > 0):
            raise TableError(f"{where}: point out of range {p!r}")
        if "coarse" in p and not 1 <= int(p["coarse"]) <= 7:
            raise TableError(f"{where}: bad coarse {p!r}")
    pd = table["pd"]
    try:
        offset = float(pd["offset_ps"])
        windows = [(float(w["period_ps"]), float(w["late_window_ps"])) for w in pd["windows"]]
    except (KeyError, TypeError, ValueError) as e:
        raise TableError(f"{where}: bad pd {pd!r}") from e
    if not math.isfinite(offset):
        raise TableError(f"{where}: pd offset {offset} ps")
    for period, window in windows:
        if not (math.isfinite(period) and math.isfinite(window)) or not max(offset, 0.0) < window < period:
            raise TableError(f"{where}: pd window {window} ps not between the offset {offset} ps and the "
                             f"period {period} ps")
    if len({round(period) for period, _ in windows}) < 2:
        raise TableError(f"{where}: pd windows at {len(windows)} clock period(s), two needed")
    return table


# ---- line
def band_delay(n, d, a, b, code):
    """Delay at code from one band's measured codes n (ascending) and delays d: D*N linear in N between
    the two that bracket it, else the band fit a + b/N moved onto the nearer outer code."""
    if n[0] <= code <= n[-1]:
        return float(np.interp(code, n, d * n)) / code
    end = 0 if code < n[0] else -1
    return float(d[end] + b / code - b / n[end])


def held_out(n, d):
    """Each inner measured code of a band against the table made without it: [(code, miss ps, miss in
    fine steps)], the step being the measured mean step between its two neighbours."""
    if len(n) < 3:
        raise TableError(f"{len(n)} measured codes in a band, a held-out miss needs three")
    out = []
    for k in range(1, len(n) - 1):
        left, right = n[k - 1], n[k + 1]
        share = (n[k] - left) / (right - left)
        guess = (d[k - 1] * left + (d[k + 1] * right - d[k - 1] * left) * share) / n[k]
        step = abs(d[k + 1] - d[k - 1]) / (right - left)
        if not step > 0:
            raise TableError(f"N = {int(left)} and {int(right)}: equal delays, no step to judge a miss by")
        miss = abs(guess - d[k])
        out.append((int(n[k]), miss * 1e3, miss / step))
    return out


def table_residual(line):
    """The worst held-out miss of every band: (ps, fine steps, code of each)."""
    misses = [m for c in sorted(line.measured) for m in held_out(*line.measured[c])]
    by_ps = max(misses, key=lambda m: (m[1], -m[0]))
    by_steps = max(misses, key=lambda m: (m[2], -m[0]))
    return {"ps": by_ps[1], "ps_code": by_ps[0], "steps": by_steps[2], "steps_code": by_steps[0]}


class Line:
    def __init__(self, table, scale=1.0):
        check_table(table)
        self.corner = table["corner"]
        self.netlist = table["netlist"]
        self.offset_ps = float(table["pd"]["offset_ps"])
        self.windows = sorted((float(w["period_ps"]) * 1e-3, float(w["late_window_ps"]))
                              for w in table["pd"]["windows"])
        self.scale = scale  # supply or temperature drift of the whole line
        self.bands = {}
        self.measured = {}
        self.curves = {}
        by_band = {}
        for p in table["points"]:
            n = int(p["n"])
            c = int(p["coarse"]) if "coarse" in p else codes.split(n)[0]
            by_band.setdefault(c, []).append((n, float(p["delay_ns"])))
        for c in range(1, 8):
            pts = sorted(set(by_band.get(c, [])))
            ns = [q[0] for q in pts]
            if len(set(ns)) != len(ns):
                raise TableError(f"band {c}: a code given twice with different delays")
            if len(ns) < 2:
                raise TableError(f"band {c}: {len(pts)} point(s), a fit needs two codes")
            n = np.array(ns, dtype=float)
            d = np.array([q[1] for q in pts])
            x = np.column_stack([np.ones_like(n), 1.0 / n])
            (a, b), *_ = np.linalg.lstsq(x, d, rcond=None)
            if not b > 0:
                raise TableError(f"band {c}: delay does not fall with N (b = {b:.4g} ns)")
            self.bands[c] = (float(a), float(b))
            self.measured[c] = (n, d)
            self.curves[c] = [band_delay(n, d, a, b, 48 * c + f) for f in range(64)]

    def delay_ns(self, coarse, fine):
        if not 0 <= fine <= 63:
            raise ValueError(f"fine code {fine} outside 0..63")
        return self.scale * self.curves[coarse][fine]

    def delay_of_n(self, n):
        return self.delay_ns(*codes.split(n))

    def window_ps(self, period_ns):
        """Late window at period_ns, linear in the period between the two measured windows nearest it and
        beyond the outer ones."""
        (p0, w0), (p1, w1) = self.windows[:2] if period_ns <= self.windows[0][0] else (
            self.windows[-2:] if period_ns >= self.windows[-1][0] else
            next((a, b) for a, b in zip(self.windows, self.windows[1:]) if a[0] <= period_ns <= b[0]))
        window = w0 + (w1 - w0) * (period_ns - p0) / (p1 - p0)
        if not max(self.offset_ps, 0.0) < window < period_ns * 1e3:
            raise ValueError(f"late window {window:.0f} ps at period {period_ns:.3f} ns lies outside the offset "
                             "and the period")
        return window

    def late(self, delay_ns, period_ns, window_ps=None):
        """(D - T) mod T in (offset, window), the modulus taken from the offset up."""
        offset = self.offset_ps * 1e-3
        window = (self.window_ps(period_ns) if window_ps is None else window_ps) * 1e-3
        x = math.fmod(delay_ns - period_ns - offset, period_ns)
        if x < 0:
            x += period_ns
        return 0.0 < x < window - offset

    def lock_code(self, period_ns):
        """The code whose delay lies nearest one period plus the offset."""
        target = period_ns + self.offset_ps * 1e-3
        return min(range(48, 400), key=lambda n: abs(self.delay_of_n(n) - target))

    def step_ns(self, n):
        """One unit at code n, in the band that split gives."""
        c, f = codes.split(n)
        return abs(self.delay_ns(c, f) - self.delay_ns(c, f + 1 if f < 63 else f - 1))

    def one_period(self, coarse, fine, period_ns, units=3):
        """Code within a few units of one period."""
        d = self.delay_ns(coarse, fine)
        n = 48 * coarse + fine
        step = abs(self.delay_ns(coarse, fine) - self.delay_ns(coarse, fine + 1)) if fine < 63 \
            else self.step_ns(n)
        return abs(d - period_ns - self.offset_ps * 1e-3) <= units * step
