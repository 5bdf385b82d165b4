# ----------------------------------------------------------------------------------------------------
# loopfig.py  Figures of the loop bench's three runs
# ----------------------------------------------------------------------------------------------------
"""Line points from stepped-code runs, the fitted line, and the loop figures: right sign, right count,
settling against the model, lock, code update errors and block power. Every function raises MeasureError on an
input it cannot read or a measurement it cannot make."""

import numpy as np

from codes import split
from measure import MeasureError, mean_power


# ----------------------------------------------------------------------------------------------------
# Line points
# ----------------------------------------------------------------------------------------------------
def window_phase(t_in, t_out, t_a, t_b, period):
    """Mean phase of the output edges in [t_a, t_b], each against the last input edge before it.

    The phase lies in [0, T); a delay right at a whole number of periods pairs either side, so phases
    more than half a period below the largest are taken one period up. Fewer than two output edges, an
    input gap longer than a period or a spread over T/8 is an error.
    """
    t_in = np.asarray(t_in, float)
    out = np.asarray(t_out, float)
    out = out[(out >= t_a) & (out <= t_b)]
    if out.size < 2:
        raise MeasureError(f"window_phase: {out.size} output edges in {t_a:g}..{t_b:g} s")
    k = np.searchsorted(t_in, out, side="right") - 1
    if np.any(k < 0):
        raise MeasureError("window_phase: an output edge comes before every input edge")
    ph = out - t_in[k]
    if np.any(ph >= 1.05 * period):
        raise MeasureError("window_phase: an input edge is missing before an output edge")
    ph = np.where(ph < np.max(ph) - period / 2, ph + period, ph)
    spread = float(np.max(ph) - np.min(ph))
    if spread > period / 8:
        raise MeasureError(f"window_phase: phases spread by {spread * 1e12:.1f} ps")
    return float(np.mean(ph)), spread


def unwrap(phase, estimate, period):
    """The delay with this phase that lies nearest the estimate."""
    return phase + round((estimate - phase) / period) * period


def segment_delays(t_in, t_out, t_take, t_end, period, first_delay, settle, partial=False):
    """Delays of a line whose code changes at the times t_take (one code a segment, segment k from
    t_take[k] to t_take[k+1], the last to t_end).

    Output edges from t_take[k] + settle on are used. The first segment's delay is unwrapped near
    first_delay (an absolute measurement), each later one near the one before it, so neighbouring
    codes must differ by less than half a period. With partial, the segments up to the first one that
    cannot be measured are returned (a line too long for the clock loses its pulses).
    """
    bounds = list(t_take) + [t_end]
    delays, spreads = [], []
    estimate = first_delay
    for k in range(len(t_take)):
        try:
            ph, sp = window_phase(t_in, t_out, bounds[k] + settle, bounds[k + 1], period)
        except MeasureError:
            if partial and k > 0:
                break
            raise
        d = unwrap(ph, estimate, period)
        delays.append(d)
        spreads.append(sp)
        estimate = d
    return np.array(delays), np.array(spreads)


# ----------------------------------------------------------------------------------------------------
# Fitted line
# ----------------------------------------------------------------------------------------------------
class LineFit:
    """D(N) = a_c + b_c / N for each coarse band c with two measured codes or more; other bands take
    the fit of every point."""

    def __init__(self, points):
        pts = {int(n): float(d) for n, d in points.items()}
        if len(pts) < 2:
            raise MeasureError("LineFit: two codes or more are needed")
        for n, d in pts.items():
            if not 48 <= n <= 399 or not np.isfinite(d) or d <= 0:
                raise MeasureError(f"LineFit: bad point N={n}, D={d}")
        self.points = pts
        self.all = self._fit(list(pts.items()))
        self.bands = {}
        by_band = {}
        for n, d in pts.items():
            by_band.setdefault(split(n)[0], []).append((n, d))
        for c, group in by_band.items():
            if len(group) >= 2:
                self.bands[c] = self._fit(group)

    @staticmethod
    def _fit(group):
        n = np.array([g[0] for g in group], float)
        d = np.array([g[1] for g in group], float)
        x = np.column_stack([np.ones_like(n), 1.0 / n])
        (a, b), *_ = np.linalg.lstsq(x, d, rcond=None)
        if not b > 0:
            raise MeasureError(f"LineFit: the delay does not fall as N rises (b = {b:g} s)")
        return float(a), float(b)

    def coefficients(self, coarse):
        return self.bands.get(coarse, self.all)

    def delay(self, coarse, fine):
        a, b = self.coefficients(coarse)
        return a + b / (48 * coarse + fine)

    def delay_of_n(self, n):
        return self.delay(*split(n))

    def residual(self):
        """Largest |fit - point| over the measured points."""
        return max(abs(self.delay_of_n(n) - d) for n, d in self.points.items())

    def lock_code(self, period):
        """The code within the measured span whose fitted delay lies nearest one period; the span must
        hold a delay on each side of it."""
        ns = sorted(self.points)
        ds = [self.points[n] for n in ns]
        if not (min(ds) < period < max(ds)):
            raise MeasureError(f"LineFit: the measured delays {min(ds) * 1e9:.3f}..{max(ds) * 1e9:.3f} ns "
                               f"do not bracket {period * 1e9:.3f} ns")
        return min(range(ns[0], ns[-1] + 1), key=lambda n: abs(self.delay_of_n(n) - period))


def lock_estimate(points, period):
    """The code where a + b/N through the two points that bracket one period reaches it, taking the
    first bracket from the fast end; the delays must rise as N falls."""
    ns = sorted(points)
    ds = np.array([points[n] for n in ns])
    if np.any(np.diff(ds) >= 0):
        raise MeasureError("lock_estimate: the delays do not rise as N falls")
    for lo, hi in reversed(list(zip(ns[:-1], ns[1:]))):
        d_lo, d_hi = points[lo], points[hi]
        if (d_lo - period) * (d_hi - period) <= 0 and d_lo != d_hi:
            b = (d_lo - d_hi) / (1 / lo - 1 / hi)
            a = d_lo - b / lo
            if b <= 0 or period <= a:
                raise MeasureError("lock_estimate: the delay does not fall as N rises")
            return int(round(min(max(b / (period - a), 48), 399)))
    raise MeasureError("lock_estimate: no two neighbouring codes bracket one period")


# ----------------------------------------------------------------------------------------------------
# Codes per logic cycle
# ----------------------------------------------------------------------------------------------------
def preset_index(codes, times, preset, t_write):
    """Index of the first logic cycle after the preset's write whose code is the preset."""
    codes = np.asarray(codes)
    k = np.nonzero((np.asarray(times) > t_write) & (codes == preset))[0]
    if k.size == 0:
        raise MeasureError(f"the preset code {preset} never reached the line after {t_write:g} s")
    return int(k[0])


def right_sign(codes, start, lock, cycles=10, latency=3):
    """Every code step of the first `cycles` logic cycles from codes[start] moves toward lock, and at
    least one does.

    A step is judged against the codes under which its detector words can have been taken, the present
    code and the `latency` before it, because the logic acts on a word three ck4 edges after the code
    left it: the step is right when it points from one of those codes toward the lock code, or when that
    code is the lock code itself (either sign). Returns (flag, judged steps as (cycle, from, to, right)).
    """
    c = np.asarray(codes, int)
    if start < 0 or start + cycles >= c.size:
        raise MeasureError(f"right_sign: need {cycles + 1} codes from index {start}, have {c.size - start}")
    judged = []
    toward = 0
    for k in range(start, start + cycles):
        step = int(np.sign(c[k + 1] - c[k]))
        if step == 0:
            continue
        seen = c[max(k - latency, 0):k + 1]
        ok = any(s == lock or step == np.sign(lock - s) for s in seen)
        judged.append((k - start, int(c[k]), int(c[k + 1]), ok))
        if abs(c[k + 1] - lock) < abs(c[k] - lock):
            toward += 1
    flag = bool(judged) and all(j[3] for j in judged) and toward > 0
    return int(flag), judged


def settle_cycles(codes, band=1, tail=8):
    """Cycles from codes[0] until the code enters and stays within `band` units of its final value,
    the mean of the last `tail` cycles."""
    c = np.asarray(codes, float)
    if c.size < 2 * tail:
        raise MeasureError(f"settle_cycles: {c.size} codes, need {2 * tail} or more")
    final = np.mean(c[-tail:])
    outside = np.nonzero(np.abs(c - final) > band + 1e-9)[0]
    if outside.size and outside[-1] >= c.size - tail:
        raise MeasureError("settle_cycles: the code leaves the band within the final cycles")
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def final_code(codes, tail=8):
    """Mean code of the last `tail` cycles."""
    c = np.asarray(codes, float)
    if c.size < tail or not np.all(np.isfinite(c)):
        raise MeasureError(f"final_code: {c.size} codes, need {tail} finite ones or more")
    return float(np.mean(c[-tail:]))


def settle_error_pct(cycles_transistor, cycles_model):
    """|cycles on transistors - cycles of the model| / cycles of the model, in percent."""
    if cycles_model <= 0:
        raise MeasureError("settle_error_pct: the model settles in no cycles, so no ratio can be formed")
    return abs(cycles_transistor - cycles_model) / cycles_model * 100.0


# ----------------------------------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------------------------------
def first_locked_cycle(lock_levels, start, vth):
    """Cycles from index start to the first cycle whose lock level lies above vth."""
    v = np.asarray(lock_levels, float)
    if not 0 <= start < v.size or not np.all(np.isfinite(v)):
        raise MeasureError(f"first_locked_cycle: start {start} in {v.size} cycles, or levels not finite")
    k = np.nonzero(v[start:] > vth)[0]
    if k.size == 0:
        raise MeasureError(f"lock never rose in the {v.size - start} cycles after the preset")
    return int(k[0])


def in_lock(t, lock, fail, t_a, t_b, vth):
    """Raises unless lock lies above vth and fail below it at every point of [t_a, t_b]."""
    t = np.asarray(t, float)
    if not (t.size >= 2 and t[0] <= t_a < t_b <= t[-1]):
        raise MeasureError(f"in_lock: window {t_a:g}..{t_b:g} s outside the record")
    # the window's ends as interpolated points, then every sample between them
    grid = np.concatenate([[t_a], t[(t > t_a) & (t < t_b)], [t_b]])
    low = np.nonzero(np.interp(grid, t, np.asarray(lock, float)) <= vth)[0]
    if low.size:
        raise MeasureError(f"lock is low at {grid[low[0]]:g} s, within the window {t_a:g}..{t_b:g} s")
    high = np.nonzero(np.interp(grid, t, np.asarray(fail, float)) > vth)[0]
    if high.size:
        raise MeasureError(f"fail is high at {grid[high[0]]:g} s, within the window {t_a:g}..{t_b:g} s")


def window_mean(t, v, t_a, t_b):
    """Time average of v over [t_a, t_b]."""
    t = np.asarray(t, float)
    if not (t.size >= 2 and t[0] <= t_a < t_b <= t[-1]):
        raise MeasureError(f"window_mean: window {t_a:g}..{t_b:g} s outside the record")
    grid = np.linspace(t_a, t_b, 4001)
    y = np.interp(grid, t, np.asarray(v, float))
    if not np.all(np.isfinite(y)):
        raise MeasureError("window_mean: not finite")
    return float(np.mean(0.5 * (y[1:] + y[:-1])))


# ----------------------------------------------------------------------------------------------------
# Count: divider and detector words
# ----------------------------------------------------------------------------------------------------
def divider_count(t_clk, t_ck4):
    """Input rising edges between consecutive ck4 rising edges: every interval must hold four."""
    t_clk = np.asarray(t_clk, float)
    t_ck4 = np.asarray(t_ck4, float)
    if t_ck4.size < 3:
        raise MeasureError(f"divider_count: {t_ck4.size} ck4 edges")
    counts = np.diff(np.searchsorted(t_clk, t_ck4))
    return int(np.all(counts == 4)), counts


def word_count(words, decisions, last_shift, max_offset=4):
    """The logic takes each detector decision in exactly one word.

    words: (m, 4) bits w0..w3 (w0 oldest) that the logic took, one row a ck4 cycle; decisions: the
    retimed decisions, one an input cycle; last_shift[m]: the index of the last decision shifted in
    before word m was loaded. A word must equal the four decisions ending `offset` before that, with
    one offset for the whole run. Returns (flag, offsets that fit, whether the words carry both signs).
    """
    w = np.asarray(words, int)
    r = np.asarray(decisions, int)
    j = np.asarray(last_shift, int)
    if w.ndim != 2 or w.shape[1] != 4 or w.shape[0] != j.size or w.shape[0] < 4:
        raise MeasureError(f"word_count: words {w.shape} and {j.size} shift indices")
    if np.any((w != 0) & (w != 1)) or np.any((r != 0) & (r != 1)):
        raise MeasureError("word_count: bits other than 0 and 1")
    fits = []
    for off in range(max_offset + 1):
        first = j - off - 3
        if np.any(first < 0) or np.any(j - off >= r.size):
            continue
        expect = np.array([r[f:f + 4] for f in first])
        if np.array_equal(expect, w):
            fits.append(off)
    informative = bool(np.any(w == 1) and np.any(w == 0))
    return int(len(fits) > 0), fits, informative


# ----------------------------------------------------------------------------------------------------
# Code update
# ----------------------------------------------------------------------------------------------------
def update_errors(t_in, t_out, t_take, code_of_take, t_free, t_steady, max_delay, cycle):
    """Edges of a line whose code register takes a new code at each of t_take, against its steady delays.

    Each input edge is paired with the next output edge; an edge belongs to the last take at or before its
    launch. An edge is in flight when a take lies within [launch - max_delay, arrival], and free when it is
    launched at or after its take's t_free and not in flight. The steady delay of a code is the mean of
    its edges launched at or after t_steady of their take. Returns a dict:
      after_guard  worst |delay - steady delay of its code| of the free edges
      in_flight    worst distance of an in-flight edge or one launched before t_free outside the span of
                   the two steady delays
      mean, spread steady delay and its spread by code
      by_cycle     worst error of either kind by whole cycles from the take (0 for one in flight)
    Free edges must follow takes to each of the two codes.
    """
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    t_take = np.asarray(t_take, float)
    codes = np.asarray(code_of_take, int)
    t_free = np.asarray(t_free, float)
    t_steady = np.asarray(t_steady, float)
    if t_take.size < 2 or not (codes.size == t_free.size == t_steady.size == t_take.size):
        raise MeasureError("update_errors: takes, codes, free and steady times differ in number, or fewer "
                           "than two takes")
    if np.any(np.diff(t_take) <= 0) or np.any(t_free < t_take) or np.any(t_steady < t_free):
        raise MeasureError("update_errors: takes out of order, or a free or steady time before its take")
    if t_in.size == 0 or t_out.size == 0:
        raise MeasureError("update_errors: no input or no output edges")
    j = np.searchsorted(t_out, t_in, side="right")
    ok = j < t_out.size
    t_in, d = t_in[ok], t_out[j[ok]] - t_in[ok]
    if np.any(d <= 0) or np.any(d > max_delay):
        raise MeasureError(f"update_errors: a delay lies outside (0, {max_delay:g}] s")
    steady, free, window = {}, [], []
    for ti, di in zip(t_in, d):
        if ti < t_take[0]:
            continue
        k = int(np.searchsorted(t_take, ti, side="right") - 1)
        near = np.flatnonzero((t_take >= ti - max_delay) & (t_take <= ti + di))
        if near.size:
            window.append((int(near[0]), 0, di))
        elif ti < t_free[k]:
            window.append((k, int((ti - t_take[k]) // cycle), di))
        else:
            free.append((k, int((ti - t_take[k]) // cycle), di))
            if ti >= t_steady[k]:
                steady.setdefault(int(codes[k]), []).append(di)
    if len(steady) != 2 or min(len(v) for v in steady.values()) < 2:
        raise MeasureError(f"update_errors: steady edges under {len(steady)} codes, two codes with two "
                           "edges each are needed")
    if {int(codes[k]) for k, _, _ in free} != set(steady):
        raise MeasureError("update_errors: free edges do not follow takes to both codes")
    if not window:
        raise MeasureError("update_errors: no edge passes while the code changes")
    mean = {c: float(np.mean(v)) for c, v in steady.items()}
    spread = {c: float(np.max(v) - np.min(v)) for c, v in steady.items()}
    lo, hi = min(mean.values()), max(mean.values())
    errors = [(c, abs(di - mean[int(codes[k])])) for k, c, di in free]
    after = max(e for _, e in errors)
    spans = [(c, max(lo - di, di - hi, 0.0)) for _, c, di in window]
    flight = max(e for _, e in spans)
    by_cycle = {}
    for c, e in errors + spans:
        by_cycle[c] = float(max(by_cycle.get(c, 0.0), e))
    return {"after_guard": float(after), "in_flight": float(flight), "mean": mean, "spread": spread,
            "by_cycle": dict(sorted(by_cycle.items()))}


def kick_error(t_in, t_out, t_step, quiet, max_delay):
    """Edges of a line whose own code holds while another block's code steps at t_step.

    Each input edge is paired with the next output edge. Edges launched at least quiet after the last step
    and arriving before the next are steady. Returns (worst |delay - steady mean| over all edges after the
    first step, steady mean, steady spread)."""
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    t_step = np.asarray(t_step, float)
    if t_step.size < 2 or np.any(np.diff(t_step) <= 0):
        raise MeasureError("kick_error: fewer than two steps, or steps out of order")
    if t_in.size == 0 or t_out.size == 0:
        raise MeasureError("kick_error: no input or no output edges")
    j = np.searchsorted(t_out, t_in, side="right")
    ok = j < t_out.size
    t_in, d = t_in[ok], t_out[j[ok]] - t_in[ok]
    if np.any(d <= 0) or np.any(d > max_delay):
        raise MeasureError(f"kick_error: a delay lies outside (0, {max_delay:g}] s")
    keep = t_in >= t_step[0]
    t_in, d = t_in[keep], d[keep]
    k = np.searchsorted(t_step, t_in, side="right") - 1
    nxt = np.append(t_step, np.inf)[k + 1]
    steady = d[(t_in - t_step[k] >= quiet) & (t_in + d < nxt)]
    if steady.size < 2:
        raise MeasureError(f"kick_error: {steady.size} steady edges, two are needed")
    mean = float(np.mean(steady))
    return float(np.max(np.abs(d - mean))), mean, float(np.max(steady) - np.min(steady))


# ----------------------------------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------------------------------
def block_power(t, currents, vdd, t0, t1):
    """Mean power of each supply between t0 and t1 (currents: name -> supply source current as ngspice
    reports it), and their sum."""
    if not currents:
        raise MeasureError("block_power: no supplies")
    each = {name: mean_power(t, i, vdd, t0, t1) for name, i in currents.items()}
    return each, float(sum(each.values()))
