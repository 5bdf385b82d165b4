"""Edge and figure extraction for Ennea-Strobe's transistor benches.

Product code: every figure of the loop run that the project computes itself comes from here, and
tests/test_measure.py holds it to signals with known answers. Every function raises MeasureError on an input
it cannot read or a measurement it cannot make; none returns a silent zero.
"""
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
