# ----------------------------------------------------------------------------------------------------
# measure.py  Edge and figure extraction for the benches
# ----------------------------------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    """A measurement that could not be made: a missing or garbled input, or too few edges."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with vectors NAMES, in that order.

    wrdata writes, per row, a (time, value) pair for each vector. Returns {'time': t, name: v, ...}.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data for {names}, found {raw.shape}")
    t = raw[:, 0]
    if not np.all(np.isfinite(raw)) or np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    for k in range(1, len(names)):
        if not np.array_equal(raw[:, 2 * k], t):
            raise MeasureError(f"{path}: the time columns disagree")
    out = {"time": t}
    for k, n in enumerate(names):
        out[n] = raw[:, 2 * k + 1]
    return out


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling edges only."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: time and value arrays differ in length or are too short")
    a = v[:-1] - level
    b = v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def paired_delays(t_in, t_out, max_delay):
    """For each input edge, the delay to the first output edge after it (within max_delay).

    Input edges with no output edge in (0, max_delay] are an error: a swapped or missing edge must not
    pass as a small or negative delay.
    """
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    if t_in.size == 0 or t_out.size == 0:
        raise MeasureError("paired_delays: no edges")
    j = np.searchsorted(t_out, t_in, side="right")
    if np.any(j >= t_out.size):
        raise MeasureError("paired_delays: an input edge has no output edge after it")
    d = t_out[j] - t_in
    if np.any(d <= 0) or np.any(d > max_delay):
        raise MeasureError(f"paired_delays: a delay lies outside (0, {max_delay:g}] s")
    return d


def line_delay(t_ref, t_out, period, quiet_delay):
    """A line's delay from the phase of its output edges against its input edges in steady state (t_ref:
    the input edges to use, each paired with the next output edge) and, for the whole number of periods,
    its delay measured once on a quiet line (within half a period of the steady state's)."""
    ph = paired_delays(t_ref, t_out, max_delay=1.5 * period)
    ph = np.where(ph < np.max(ph) - period / 2, ph + period, ph)  # a delay right at one period pairs either side
    if np.max(ph) - np.min(ph) > period / 4:
        raise MeasureError("line_delay: the output's phase wanders by more than a quarter period")
    phase = float(np.mean(ph))
    return phase + round((quiet_delay - phase) / period) * period, phase


def last_window(edges, t_end, period, cycles):
    """The edges that lie in the last `cycles` periods before t_end; exactly `cycles` of them expected."""
    edges = np.asarray(edges, float)
    sel = edges[(edges > t_end - cycles * period) & (edges <= t_end)]
    if sel.size != cycles:
        raise MeasureError(f"last_window: {sel.size} edges in the last {cycles} cycles, expected {cycles}")
    return sel


def quarter_error(t_in, t_out, period, t_end, cycles=16):
    """Mean delay from slave input to slave output edges over the last `cycles` input edges, less T/4.

    Returns (error_s, delays_s). Input edges are taken in the last `cycles` periods before
    t_end - period/2, so that each has its output edge inside the record.
    """
    ins = last_window(t_in, t_end - period / 2, period, cycles)
    # A quarter-period cell's output edge follows its input within half a period; a pairing beyond that is
    # a swapped or missing edge, not a delay.
    d = paired_delays(ins, t_out, max_delay=period / 2)
    return float(np.mean(d) - period / 4), d


def dither_pp(t_ref, t_out, period, t_end, cycles=16):
    """Peak-to-peak of the output edge's delay from its reference edge over the last `cycles` cycles."""
    ins = last_window(t_ref, t_end - period, period, cycles)
    d = paired_delays(ins, t_out, max_delay=2 * period)
    return float(np.max(d) - np.min(d))


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply of vdd volts between t0 and t1.

    i_supply is the current through the supply source as ngspice reports it (negative when the source
    delivers power); the power returned is positive when the circuit draws it.
    """
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"mean_power: window {t0:g}..{t1:g} s outside the record {t[0]:g}..{t[-1]:g} s")
    grid = np.linspace(t0, t1, 4001)
    ig = np.interp(grid, t, i)
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    p = -vdd * trapezoid(ig, grid) / (t1 - t0)
    if not math.isfinite(p):
        raise MeasureError("mean_power: not finite")
    return float(p)


def code_at(t, bits, times, vth):
    """The code N = sum of weights of the bits high at each of `times` (bits: list of (weight, waveform))."""
    t = np.asarray(t, float)
    n = np.zeros(len(times), dtype=int)
    for w, v in bits:
        n += w * (np.interp(times, t, v) > vth).astype(int)
    return n


from codes import WEIGHTS  # noqa: E402,F401  (the code's unit weights, c0..c8)


def settle_cycles(codes, band=1):
    """Cycles from the first sample until the code stays within `band` of its final mean for good.

    codes: one code per logic cycle, from the cycle the preset took effect. The final mean is that of the
    last 16 samples; more than 16 samples are needed.
    """
    c = np.asarray(codes, float)
    if c.size <= 16:
        raise MeasureError("settle_cycles: need more than 16 code samples")
    final = np.mean(c[-16:])
    outside = np.nonzero(np.abs(c - final) > band + 1e-9)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


# ----------------------------------------------------------------------------------------------------
# Line, match and duty benches
# ----------------------------------------------------------------------------------------------------

def window_delays(t_in, t_out, bounds):
    """Stepped sweep: window k (bounds[k] to bounds[k+1]) holds one input edge and one output edge after it;
    returns the K delays."""
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    bounds = np.asarray(bounds, float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("window_delays: the window bounds must rise")
    d = np.empty(bounds.size - 1)
    for k in range(bounds.size - 1):
        lo, hi = bounds[k], bounds[k + 1]
        ins = t_in[(t_in >= lo) & (t_in < hi)]
        outs = t_out[(t_out >= lo) & (t_out < hi)]
        if ins.size != 1 or outs.size != 1:
            raise MeasureError(f"window_delays: window {k} ({lo:.4g} s) holds {ins.size} input and "
                               f"{outs.size} output edges, expected one of each")
        if outs[0] <= ins[0]:
            raise MeasureError(f"window_delays: window {k} ({lo:.4g} s): the output edge comes first")
        d[k] = outs[0] - ins[0]
    return d


def reversals(delays):
    """Indices k of a delay list, ordered by rising code, where delays[k+1] does not fall below delays[k]."""
    d = np.asarray(delays, float)
    if d.size < 2 or not np.all(np.isfinite(d)):
        raise MeasureError("reversals: need two or more finite delays")
    return [int(k) for k in np.nonzero(d[1:] >= d[:-1])[0]]


def band_overlap(slower, faster):
    """Overlap of two adjacent coarse bands (64 fine delays each, fine 0 first), in one-unit steps of the
    slower band's top codes: (faster[0] - slower[63]) over the mean step of slower[48..63]. Ideal: 15."""
    s = np.asarray(slower, float)
    f = np.asarray(faster, float)
    if s.size != 64 or f.size != 64 or not (np.all(np.isfinite(s)) and np.all(np.isfinite(f))):
        raise MeasureError("band_overlap: need 64 finite delays a band")
    step = (s[48] - s[63]) / 15
    if step <= 0:
        raise MeasureError("band_overlap: the slower band's top codes do not get faster")
    return float((f[0] - s[63]) / step)


def least_overlap(bands):
    """The least overlap over adjacent bands (slowest band first) and the index of its slower band."""
    if len(bands) < 2:
        raise MeasureError("least_overlap: need two or more bands")
    ov = [band_overlap(bands[k], bands[k + 1]) for k in range(len(bands) - 1)]
    k = int(np.argmin(ov))
    return ov[k], k


def cell_delays(t_in, t_out, t0, t1, max_delay):
    """Clocked line: each input edge in [t0, t1) paired with the next output edge (within max_delay), no
    output edge taken twice, so a lost pulse cannot pass as a delay."""
    t_in = np.asarray(t_in, float)
    t_out = np.asarray(t_out, float)
    ins = t_in[(t_in >= t0) & (t_in < t1)]
    if ins.size == 0:
        raise MeasureError(f"cell_delays: no input edge in {t0:.4g}..{t1:.4g} s")
    d = paired_delays(ins, t_out, max_delay)
    j = np.searchsorted(t_out, ins, side="right")
    if np.unique(j).size != j.size:
        raise MeasureError("cell_delays: two input edges pair with one output edge (a lost pulse)")
    return d


def largest_step(delays_by_code):
    """Largest one-unit step magnitude |d(n) - d(n+1)|, over consecutive codes and every column (cells,
    edges). delays_by_code: {n: [delay, ...]}. Returns (step, n, column)."""
    ns = sorted(delays_by_code)
    if len(ns) < 2 or any(b - a != 1 for a, b in zip(ns, ns[1:])):
        raise MeasureError(f"largest_step: need two or more consecutive codes, got {ns}")
    d = np.array([np.atleast_1d(np.asarray(delays_by_code[n], float)) for n in ns])
    if d.ndim != 2 or not np.all(np.isfinite(d)):
        raise MeasureError("largest_step: every code needs the same number of finite delays")
    steps = np.abs(d[:-1] - d[1:])
    k, c = np.unravel_index(int(np.argmax(steps)), steps.shape)
    return float(steps[k, c]), ns[k], int(c)


def worst(values):
    """The value of largest magnitude (the first of equal ones), sign kept."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise MeasureError("worst: need one or more finite values")
    return max(v, key=abs)


def duty_pct(t_rise, t_fall, t0, t1):
    """Mean high share, in percent, of the whole periods between rising edges inside [t0, t1]."""
    r = np.asarray(t_rise, float)
    f = np.asarray(t_fall, float)
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 2:
        raise MeasureError("duty_pct: no whole period in the window")
    share = []
    for a, b in zip(r[:-1], r[1:]):
        fk = f[(f > a) & (f < b)]
        if fk.size != 1:
            raise MeasureError(f"duty_pct: {fk.size} falling edges in the period from {a:.4g} s")
        share.append((fk[0] - a) / (b - a))
    return 100.0 * float(np.mean(share))


def nearest_code(delays, target):
    """The code whose delay lies nearest target ({n: delay}); of two equally near, the lower code."""
    if not delays:
        raise MeasureError("nearest_code: no codes")
    for n, d in delays.items():
        if not math.isfinite(d):
            raise MeasureError(f"nearest_code: delay at {n} is not finite")
    return min(delays, key=lambda n: (abs(delays[n] - target), n))


def lock_guess(delays, target, low=48, high=399):
    """The code where D = a + b/N, through the two measured codes nearest target in delay, reaches target."""
    if len(delays) < 2:
        raise MeasureError("lock_guess: need two or more codes")
    (n1, d1), (n2, d2) = sorted(delays.items(), key=lambda kv: (abs(kv[1] - target), kv[0]))[:2]
    b = (d1 - d2) / (1 / n1 - 1 / n2)
    a = d1 - b / n1
    if not (b > 0 and a < target):
        raise MeasureError(f"lock_guess: the delay does not fall as the code rises (a={a:.4g}, b={b:.4g})")
    return int(min(max(round(b / (target - a)), low), high))


def quarter_shift(slave, cells):
    """Slave cell delay less a quarter of the master's four cells (means over the cycles given)."""
    if len(cells) != 4:
        raise MeasureError("quarter_shift: need the master's four cells")
    s = np.asarray(slave, float)
    c = [np.asarray(x, float) for x in cells]
    if s.size == 0 or any(x.size == 0 for x in c):
        raise MeasureError("quarter_shift: a cell has no delays")
    return float(np.mean(s) - sum(float(np.mean(x)) for x in c) / 4)


def next_code(delays, target, low=48, high=399):
    """Search for the code nearest target on a delay that falls as the code rises ({n: delay} so far).

    Returns (lock, None) once two adjacent codes bracket target (or a clamp code lies on the far side),
    else (None, next code to run), a code strictly between the nearest slow and fast codes measured."""
    if not delays:
        raise MeasureError("next_code: no codes")
    for n, d in delays.items():
        if not math.isfinite(d) or d <= 0:
            raise MeasureError(f"next_code: delay at {n} is not a finite positive time")
    slow = [n for n, d in delays.items() if d > target]
    fast = [n for n, d in delays.items() if d <= target]
    a = max(slow) if slow else None
    b = min(fast) if fast else None
    if a is not None and b is not None and a > b:
        raise MeasureError(f"next_code: the delay does not fall as the code rises (N={b} fast, N={a} slow)")
    if a == high:
        return high, None
    if b == low:
        return low, None
    if a is not None and b is not None and b == a + 1:
        return nearest_code({a: delays[a], b: delays[b]}, target), None
    if len(delays) >= 2:
        g = lock_guess(delays, target, low, high)
    else:
        (n, d), = delays.items()
        g = round(n * d / target)
    lo = low if a is None else a + 1
    hi = high if b is None else b - 1
    return None, int(min(max(g, lo), hi))
