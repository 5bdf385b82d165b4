#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# duty.py  Strobe path bench: duty cycle and strobe against data
# ----------------------------------------------------------------------------------------------------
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
LANE_OFFSET = 0.010     # the slave's supply against the master's, either way


def top_body(dq, lane):
    """The analog top flattened into the deck: supplies joined (the slave's on vlane where lane is set),
    the divider out (ck4 comes from the bench), and of the data paths only dq_out0 with its capture-flop
    load (none where dq is False)."""
    keep = ["xrxc", "xm", "xpd", "xrxs", "xs", "xob"] + (["xq0", "xfn0", "xfp0"] if dq else [])
    body, _ = L.top_part(keep, supplies={"vslave": "vlane"} if lane else None)
    if lane:
        body += f"vlane vlane 0 {lane:.4f}\n"
    return body, {"master": "xm"}


def strobe_run(bench, tag, n, dq=True, lane=None):
    """Clock, strobe and data at 400 MHz through the top at code n, the slave on a supply of lane volts
    where it is given. Returns the edges of the nets named below, rising and falling, over the record, and
    the end of the record."""
    vdd = bench.vdd
    body, names = top_body(dq, lane)
    master = names["master"]
    t0 = 1.0e-9
    clock = []
    for j in range(CYCLES):
        clock += [(t0 + j * T, 1), (t0 + j * T + T / 2, 0)]
    strobe = [(t + DQS_OFFSET, v) for t, v in clock]
    t_end = t0 + CYCLES * T + DQS_OFFSET
    # n0 and n4 are probed at the taps, because the extracted master carries the port names there.
    probes = {f"n{k}": f"{master}.n{k}" for k in range(1, 4)}
    probes.update(n0="tap0", n4="tap4")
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


def quarter_shifts(edges, t_end):
    """Slave less a quarter of the master's four cells, rising and falling edges."""
    out = []
    for rising in (True, False):
        cells = [path_delays(edges, f"n{k - 1}", f"n{k}", t_end, rising) for k in range(1, 5)]
        out.append(m.quarter_shift(path_delays(edges, "sin", "sout", t_end, rising), cells))
    return out


def lane_shift(bench, n, edges, t_end):
    """The quarter shifts with the slave's supply LANE_OFFSET below and above the master's, less those
    with both joined, at code n."""
    joined = quarter_shifts(edges, t_end)
    runs = bench.all([(strobe_run, bench, f"lane_{name}_{n}", n, True, bench.vdd + sign * LANE_OFFSET)
                      for name, sign in (("low", -1), ("high", 1))])
    fig = {}
    for (name, sign), (e, t) in zip((("low", -1), ("high", 1)), runs):
        moved = [a - b for a, b in zip(quarter_shifts(e, t), joined)]
        bench.log(f"slave supply {sign * LANE_OFFSET * 1e3:+.0f} mV: quarter shift moved {moved[0] * 1e12:+.2f} ps "
                  f"rising, {moved[1] * 1e12:+.2f} ps falling")
        fig[f"lane_{name}_shift_ps"] = m.worst(moved) * 1e12
    fig["lane_supply_shift_ps"] = max(abs(fig["lane_low_shift_ps"]), abs(fig["lane_high_shift_ps"]))
    return fig


def lock_code(bench):
    """The 400 MHz lock code from the master inside the strobe decks. Returns the code and its deck's edges
    and end."""
    def run(n):
        edges, t_end = strobe_run(bench, f"duty_{n}", n)
        return master_four_cell(edges, t_end), (edges, t_end)
    return L.bracket_lock(bench, run)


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
    rise, fall = quarter_shifts(edges, t_end)
    fig["quarter_shift_ps"] = rise * 1e12
    fig["quarter_shift_fall_ps"] = fall * 1e12
    fig.update(lane_shift(bench, n, edges, t_end))
    fig["lock_code_400"] = n
    bench.log(f"N={n}: master four-cell {master_four_cell(edges, t_end) * 1e12:.1f} ps, "
              f"S rise {fig['s_rise_ps']:.1f} fall {fig['s_fall_ps']:.1f} ps, "
              f"duty sin {fig['duty_sin_pct']:.2f} % dqs_out {fig['duty_pct']:.2f} %")
    bench.finish(fig)
    return 0


if __name__ == "__main__":
    L.run(main, "duty")
