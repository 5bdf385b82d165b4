#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# duty.py  Strobe path bench: duty cycle and strobe against data
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import line as L  # noqa: E402
from line import m  # noqa: E402

T = L.T400
DQS_OFFSET = T / 4      # the strobe source's phase against the clock; the slave does not use it
CYCLES = 6              # after the code is loaded
WINDOW = 3              # last cycles measured
DECKS = 4               # strobe decks for the lock code at most


def top_body(dq):
    """The analog top flattened into the deck: supplies joined, the divider out (ck4 comes from the
    bench), and of the data paths only dq_out0 with its capture-flop load (none where dq is False)."""
    keep = ["xrxc", "xm", "xpd", "xrxs", "xs", "xob"] + (["xq0", "xfn0", "xfp0"] if dq else [])
    body, _ = L.top_part(keep)
    return body, {"master": "xm"}


def strobe_run(bench, tag, n, dq=True):
    """Clock, strobe and data at 400 MHz through the top at code n. Returns the edges of the nets named
    below, rising and falling, over the record, and the end of the record."""
    vdd = bench.vdd
    body, names = top_body(dq)
    master = names["master"]
    t0 = 1.0e-9
    clock = []
    for j in range(CYCLES):
        clock += [(t0 + j * T, 1), (t0 + j * T + T / 2, 0)]
    strobe = [(t + DQS_OFFSET, v) for t, v in clock]
    t_end = t0 + CYCLES * T + DQS_OFFSET
    probes = {f"n{k}": f"{master}.n{k}" for k in range(5)}
    probes.update(sin="sin", sout="sout", dqs_out="dqs_out")
    if dq:
        probes["dq_out0"] = "dq_out0"
    vec = " ".join(f"v({p})" for p in probes.values())
    deck = bench.head(f"{bench.name} bench: strobe path at 400 MHz, {tag}", bias=("xm.vbp", "ibias")) + \
        L.ramp_source("clk", "clk_in", clock, vdd) + L.ramp_source("dqs", "dqs_in", strobe, vdd) + \
        (L.ramp_source("dq", "dq_in", strobe, vdd) if dq else "") + \
        L.code_stimulus([(0.5e-9, n)], vdd) + body + f"""
* one lane's capture flops on the strobe: 0.5 pF, kit MIM
xload dqs_out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
save {vec}
tran {L.TSTEP_MAX:.3e} {t_end:.6e} 0 {L.TSTEP_MAX:.3e}
wrdata {tag}.wrdata {vec}
.endc
.end
"""
    d = bench.ngspice(tag, deck, list(probes))
    edges = {(k, e): m.crossings(d["time"], d[k], vdd / 2, e) for k in probes for e in (True, False)}
    return edges, t_end


def window(t_end):
    return t_end - (WINDOW + 1) * T, t_end - T


def path_delays(edges, src, dst, t_end, rising):
    """Delays from src's edges in the window to the next dst edge, each pulse passed."""
    t0, t1 = window(t_end)
    return m.cell_delays(edges[(src, rising)], edges[(dst, rising)], t0, t1, max_delay=T)


def master_four_cell(edges, t_end):
    return float(sum(np.mean(path_delays(edges, f"n{k - 1}", f"n{k}", t_end, True)) for k in range(1, 5)))


def start_code(bench):
    """A first code from the corner's model table (the typical one where the corner has none)."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    path = os.path.join(L.ROOT, "model", "tables", f"{corner}.json")
    if not os.path.isfile(path):
        path = os.path.join(L.ROOT, "model", "tables", "tt.json")
    try:
        with open(path) as f:
            points = {p["n"]: p["delay_ns"] * 1e-9 for p in json.load(f)["points"]}
        n = m.lock_guess(points, T)
    except (OSError, ValueError, KeyError, TypeError, m.MeasureError) as e:
        raise SystemExit(f"duty: no start code from {path} ({e})")
    bench.log(f"start code {n} from {os.path.relpath(path, L.ROOT)}")
    return n


def lock_code(bench):
    """The 400 MHz lock code from the master inside the strobe decks: codes are run until two adjacent
    ones bracket one period. Returns the code and its deck's edges and end."""
    runs, delays = {}, {}
    n = start_code(bench)
    for _ in range(DECKS):
        runs[n] = strobe_run(bench, f"duty_{n}", n)
        delays[n] = master_four_cell(*runs[n])
        bench.log(f"N={n}: master four-cell {delays[n] * 1e12:.1f} ps")
        lock, n = m.next_code(delays, T)
        if lock is not None:
            return lock, runs[lock]
    raise m.MeasureError(f"duty: no lock code bracketed in {DECKS} strobe decks ({sorted(delays)})")


def main():
    bench = L.Bench("duty")
    bench.log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {bench.vdd}, temp {bench.temp}")
    n, (edges, t_end) = lock_code(bench)
    t0, t1 = window(t_end)
    fig = {}
    fig["duty_pct"] = m.duty_pct(edges[("dqs_out", True)], edges[("dqs_out", False)], t0, t1 + T)
    fig["duty_sin_pct"] = m.duty_pct(edges[("sin", True)], edges[("sin", False)], t0, t1 + T)
    s_rise = path_delays(edges, "sin", "sout", t_end, True)
    s_fall = path_delays(edges, "sin", "sout", t_end, False)
    fig["s_rise_ps"] = float(np.mean(s_rise)) * 1e12
    fig["s_fall_ps"] = float(np.mean(s_fall)) * 1e12

    # strobe at the capture flops against data there, less the quarter period
    skew = []
    for rising in (True, False):
        d = path_delays(edges, "dq_out0", "dqs_out", t_end, rising)
        skew.append(float(np.mean(d)) - T / 4)
        bench.log(f"dqs_out after dq_out0, {'rising' if rising else 'falling'}, less T/4: "
                  f"{skew[-1] * 1e12:+.1f} ps")
    fig["dqs_dq_ps"] = abs(m.worst(skew)) * 1e12
    fig["lock_code_400"] = n
    bench.log(f"N={n}: master four-cell {master_four_cell(edges, t_end) * 1e12:.1f} ps, "
              f"S rise {fig['s_rise_ps']:.1f} fall {fig['s_fall_ps']:.1f} ps, "
              f"duty sin {fig['duty_sin_pct']:.2f} % dqs_out {fig['duty_pct']:.2f} %")
    bench.finish(fig)
    return 0


if __name__ == "__main__":
    L.run(main, "duty")
