# ----------------------------------------------------------------------------------------------------
# line.py  Line delay and detector model from a corner table
# ----------------------------------------------------------------------------------------------------
"""D_line(coarse, fine) = a_c + b_c / N, fitted per coarse band c by least squares on the table's
points; the detector reads late when (D_line - T) mod T lies in (offset, window)."""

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
        offset, window = float(pd["offset_ps"]), float(pd["late_window_ps"])
    except (KeyError, TypeError, ValueError) as e:
        raise TableError(f"{where}: bad pd {pd!r}") from e
    if not (math.isfinite(offset) and math.isfinite(window)) or window <= max(offset, 0.0):
        raise TableError(f"{where}: pd window {window} ps not above offset {offset} ps")
    return table


# ---- line
class Line:
    def __init__(self, table, scale=1.0):
        check_table(table)
        self.corner = table["corner"]
        self.netlist = table["netlist"]
        self.offset_ps = float(table["pd"]["offset_ps"])
        self.window_ps = float(table["pd"]["late_window_ps"])
        self.scale = scale  # supply or temperature drift of the whole line
        self.bands = {}
        self.residual_ps = {}
        by_band = {}
        for p in table["points"]:
            n = int(p["n"])
            c = int(p["coarse"]) if "coarse" in p else codes.split(n)[0]
            by_band.setdefault(c, []).append((n, float(p["delay_ns"])))
        for c in range(1, 8):
            pts = sorted(set(by_band.get(c, [])))
            if len({n for n, _ in pts}) < 2:
                raise TableError(f"band {c}: {len(pts)} point(s), a fit needs two codes")
            n = np.array([q[0] for q in pts], dtype=float)
            d = np.array([q[1] for q in pts])
            x = np.column_stack([np.ones_like(n), 1.0 / n])
            (a, b), *_ = np.linalg.lstsq(x, d, rcond=None)
            if not b > 0:
                raise TableError(f"band {c}: delay does not fall with N (b = {b:.4g} ns)")
            self.bands[c] = (float(a), float(b))
            self.residual_ps[c] = float(np.max(np.abs(x @ (a, b) - d))) * 1e3

    def delay_ns(self, coarse, fine):
        a, b = self.bands[coarse]
        return self.scale * (a + b / (48 * coarse + fine))

    def delay_of_n(self, n):
        return self.delay_ns(*codes.split(n))

    def late(self, delay_ns, period_ns, window_ps=None):
        """(D - T) mod T in (offset, window), the modulus taken from the offset up."""
        offset = self.offset_ps * 1e-3
        window = (self.window_ps if window_ps is None else window_ps) * 1e-3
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
