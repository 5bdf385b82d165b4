#!/usr/bin/env python3
"""The closed-loop bench `loop`: every analog block as transistors, the logic in d_cosim (Verilator).

At the corner that signoff gives it ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, in $SIGNOFF_DIR):
 1. finds the 400 MHz lock code on the transistor master line by a short search of its own (a single clock
    edge through the receiver and the master, four-cell delay tap0 -> tap4 against one period);
 2. writes a preset 12 units off that code through the logic's register block and runs the whole transistor
    deck with the logic co-simulated, 0.45 us at most, 400 MHz clock and strobe with 150 ps edges through
    200 ohm, the output buffer into 0.5 pF;
 3. prints the figures: locked, quarter_error_ps, quarter_error_fall_ps, dither_pp_ps, power_mw,
    settle_cycles, rise_fall_ps, and lock_code_found (the code of step 1).
It exits non-zero when a simulation fails or a measurement finds nothing. Progress and the wall time go to
loop.log in the run folder, never to standard output, where every `name = value` line is a figure.
"""
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure as m  # noqa: E402
from codes import bits as bits_of, split as split_code  # noqa: E402

FREQ = 400e6
T = 1 / FREQ
EDGE = 150e-12          # source edges, 10-90 % is about 0.8 of this linear ramp
RSRC = 200              # source impedance, ohm
PRESET_OFFSET = -12     # units off the found lock code: a longer line, so the loop must walk up
T_STOP = 650e-9         # simulated time of the loop run: preset writes ~0.12 us, approach and lock rule ~0.45 us, 16 cycles in lock
TSTEP = T / 200         # at least 200 steps a cycle where edges are measured
CODE_BITS = ["c%d" % k for k in range(9)]


def log(msg):
    with open(os.path.join(RUN, "loop.log"), "a") as f:
        f.write(time.strftime("%H:%M:%S ") + msg + "\n")


def run_ngspice(deck_path, tag):
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", deck_path], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, tag + ".ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    log(f"{tag}: ngspice exit {r.returncode} in {time.time() - t0:.1f} s")
    bad = [l for l in (r.stdout + r.stderr).splitlines()
           if l.lower().startswith("error") or "simulation interrupted" in l.lower()
           or "timestep too small" in l.lower()]
    if r.returncode != 0 or bad:
        raise SystemExit(f"loop: ngspice failed in {tag} (exit {r.returncode}): {bad[:3]}")


def common_head(title):
    return f"""* {title}
.include "{HEADER}"
.include "{NETLIST}"
.include "{os.path.join(ROOT, 'netlist', 'top.sp')}"
.option method=trap
vdd vdd 0 {VDD}
"""


def clock_pwl(name, node, edges, start_high=False):
    """A clock source through RSRC ohm: linear ramps of EDGE at the given (time, level) list."""
    pts = [(0.0, VDD if start_high else 0.0)]
    for t, level in edges:
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, level))
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    return f"v{name} {node}_src 0 PWL({body})\nr{name} {node}_src {node} {RSRC}\n"


def line_delay(n):
    """Four-cell delay tap0 -> tap4 of the transistor master at code n, at 400 MHz in steady state.

    Twelve clock cycles at 400 MHz (the first ones load the code register through div4); the phase of tap4's
    rising edges against tap0's over the last four gives the delay modulo T. The clock then rests low and one
    rising edge is timed through the quiet line, which gives the whole number of periods (the quiet line's
    delay need only lie within half a period of the steady state's; on the transistor line at tt they agreed
    within 15 ps)."""
    tag = f"line_n{n}"
    n_run = 12
    edges = []
    for k in range(n_run):
        edges += [(1e-9 + k * T, VDD), (1e-9 + k * T + T / 2, 0.0)]
    t_run_end = 1e-9 + n_run * T
    t_edge = t_run_end + 14e-9
    edges.append((t_edge, VDD))
    t_end = t_edge + 4 * T + 4e-9
    b = bits_of(n)
    codes = "".join(f"v{c} {c} 0 {VDD * b[k]}\n" for k, c in enumerate(CODE_BITS))
    deck = common_head(f"loop bench, lock-code search on the master line, N = {n}") + clock_pwl("clk", "clk_in", edges) + codes + f"""
xrx clk_in clk_r vdd 0 rx
xm clk_r tap0 tap4 ck4 {' '.join(CODE_BITS)} vdd 0 master
xpd tap0 tap4 clk_r ck4 w0 w1 w2 w3 vdd 0 pd
xdiv clk_r ck4 vdd 0 div4
.control
set num_threads=1
save v(tap0) v(tap4)
tran {TSTEP:.4e} {t_end:.4e} 0 {TSTEP:.4e}
wrdata {tag}.wrdata v(tap0) v(tap4)
.endc
.end
"""
    path = os.path.join(RUN, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    run_ngspice(path, tag)
    d = m.read_wrdata(os.path.join(RUN, tag + ".wrdata"), ["tap0", "tap4"])
    t0 = m.crossings(d["time"], d["tap0"], VDD / 2, True)
    t4 = m.crossings(d["time"], d["tap4"], VDD / 2, True)
    # steady state: the last four tap0 edges of the run, each against the next tap4 edge
    run0 = t0[(t0 > t_run_end - 4.5 * T) & (t0 < t_run_end - 0.5 * T)]
    if run0.size != 4:
        raise SystemExit(f"loop: line search at N={n}: {run0.size} tap0 edges in the last cycles of the run")
    # quiet line: one edge after the rest
    q0 = t0[t0 > t_edge]
    q4 = t4[t4 > t_edge]
    if q0.size != 1 or q4.size != 1:
        raise SystemExit(f"loop: line search at N={n}: expected one tap0 and one tap4 edge after the timed edge,"
                         f" found {q0.size} and {q4.size}")
    quiet = float(q4[0] - q0[0])
    delay, phase = m.line_delay(run0, t4, T, quiet)
    log(f"line N={n}: four-cell delay {delay * 1e12:.1f} ps at 400 MHz (phase {phase * 1e12:.1f} ps, quiet line "
        f"{quiet * 1e12:.1f} ps)")
    return delay


def find_lock_code():
    """Secant search on D = a + b/N: the code whose four-cell delay is closest to one period."""
    # the first two codes run side by side (one thread each)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        pts = dict(zip((160, 300), pool.map(line_delay, (160, 300))))
    for _ in range(4):
        (n1, d1), (n2, d2) = sorted(pts.items(), key=lambda kv: abs(kv[1] - T))[:2]
        b = (d1 - d2) / (1 / n1 - 1 / n2)
        a = d1 - b / n1
        if b <= 0 or T <= a:
            raise SystemExit(f"loop: the master line does not slow as the code falls (a={a:g}, b={b:g})")
        n = int(round(b / (T - a)))
        n = min(max(n, 48), 399)
        if n in pts:
            break
        pts[n] = line_delay(n)
    best = min(pts, key=lambda k: abs(pts[k] - T))
    log(f"lock code found: N={best}, four-cell delay {pts[best] * 1e12:.1f} ps against {T * 1e12:.0f} ps")
    return best, pts


# ---------------------------------------------------------------------------------------------------------
# The closed loop
# ---------------------------------------------------------------------------------------------------------
DIN = 18    # d_cosim input vector: ck4, rst_n, pdw[3:0], wreq, waddr[2:0], wdata[7:0]
DOUT = 16   # d_cosim output vector: code[8:0], lock, lol, fail, wack, state[2:0]
T_RESET = 8e-9         # rst_n released here (asynchronous assert, released through the logic's synchroniser)
T_WRITE0 = 30e-9       # first register write; the reset synchroniser has let go by then
T_WRITE_GAP = 42e-9    # four ck4 cycles: the request crosses two flops and is taken by the third edge at the latest
REG_CONTROL, REG_PRESET_FINE, REG_PRESET_COARSE = 0, 4, 5
CTRL_ENABLE, CTRL_PRESET_GO = 1, 4


def register_writes(preset):
    """(time, addr, data) of the controller's writes: preset fine, preset coarse, then enable + preset_go."""
    coarse, fine = split_code(preset)
    return [(T_WRITE0, REG_PRESET_FINE, fine),
            (T_WRITE0 + T_WRITE_GAP, REG_PRESET_COARSE, coarse),
            (T_WRITE0 + 2 * T_WRITE_GAP, REG_CONTROL, CTRL_ENABLE | CTRL_PRESET_GO)]


def bus_stimulus(writes):
    """A d_source file for rst_n, wreq, waddr[2:0], wdata[7:0]: address and data are set 2 ns before each
    toggle of the two-phase request and held until the next write."""
    rows = [(0.0, 0, 0, 0, 0), (T_RESET, 1, 0, 0, 0)]
    req = 0
    for t, a, d in writes:
        rows.append((t - 2e-9, 1, req, a, d))
        req ^= 1
        rows.append((t, 1, req, a, d))
    rows.sort(key=lambda r: r[0])
    out = []
    for t, rst_n, rq, a, d in rows:
        bits = [rst_n, rq] + [(a >> k) & 1 for k in range(3)] + [(d >> k) & 1 for k in range(8)]
        out.append(f"{t:.6e} " + " ".join(f"{b}s" for b in bits))
    return "\n".join(out) + "\n"


def loop_deck(preset, cosim_lib):
    writes = register_writes(preset)
    with open(os.path.join(RUN, "bus.dsrc"), "w") as f:
        f.write(bus_stimulus(writes))
    clk = []
    k = 0
    while 1e-9 + k * T < T_STOP:
        clk += [(1e-9 + k * T, VDD), (1e-9 + k * T + T / 2, 0.0)]
        k += 1
    dqs = [(t + DQS_OFFSET, v) for t, v in clk]
    din = ["d_ck4", "d_rst_n", "d_w0", "d_w1", "d_w2", "d_w3", "d_wreq", "d_a0", "d_a1", "d_a2"] + \
          [f"d_d{k}" for k in range(8)]
    dout = [f"d_c{k}" for k in range(9)] + ["d_lock", "d_lol", "d_fail", "d_wack", "d_s0", "d_s1", "d_s2"]
    aout = [f"c{k}" for k in range(9)] + ["lock", "lol", "fail", "wack", "s0", "s1", "s2"]
    mid = VDD / 2
    return common_head("loop bench: the closed loop at 400 MHz, every analog block as transistors") + \
        clock_pwl("clk", "clk_in", clk) + clock_pwl("dqs", "dqs_in", dqs) + f"""
* the IP
xdut clk_in dqs_in dqs_out ck4 w0 w1 w2 w3 {' '.join(CODE_BITS)} vdd 0 strobe_analog
* one lane's capture flops: 0.5 pF, a kit MIM capacitor (about 1.5 fF/um2)
xload dqs_out 0 cap_cmim w=18.2u l=18.2u
* the logic, co-simulated: bridges with stated thresholds and delays (never the 1 ns defaults)
aadc [ck4 w0 w1 w2 w3] [d_ck4 d_w0 d_w1 d_w2 d_w3] adc_mid
.model adc_mid adc_bridge(in_low={mid - 0.01:.4f} in_high={mid + 0.01:.4f} rise_delay=1p fall_delay=1p)
abus [d_rst_n d_wreq d_a0 d_a1 d_a2 {' '.join(f'd_d{k}' for k in range(8))}] bus_src
.model bus_src d_source(input_file="bus.dsrc")
{COSIM_INSTANCE(din, dout, cosim_lib)}
adac [{' '.join(dout)}] [{' '.join(aout)}] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={VDD} out_undef={mid} input_load=1f t_rise=40p t_fall=40p)
.control
set num_threads=1
save v(xdut.sin) v(xdut.sout) i(vdd) v(ck4) {' '.join('v(%s)' % a for a in aout)} {RISE_FALL_SAVE}
tran {TSTEP:.4e} {T_STOP:.4e} 0 {TSTEP:.4e}
wrdata loop.wrdata v(xdut.sin) v(xdut.sout) i(vdd) v(ck4) {' '.join('v(%s)' % a for a in aout)} {RISE_FALL_SAVE}
.endc
.end
"""


# The strobe arrives a quarter period after the clock: any fixed phase serves, the slave does not use it.
DQS_OFFSET = T / 4
# One master cell's input and output (C2: driven by C1, loading C3), for its rise and fall delays (R2).
RISE_FALL_NODES = ["xdut.xm.n1", "xdut.xm.n2"]
RISE_FALL_NAMES = ["c2in", "c2out"]
RISE_FALL_SAVE = " ".join(f"v({n})" for n in RISE_FALL_NODES)


def COSIM_INSTANCE(din, dout, lib):
    """din, dout: bit 0 first. d_cosim takes each vector most significant bit first."""
    return (f"alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] logic_cosim\n"
            f".model logic_cosim d_cosim(simulation=\"{lib}\" delay=20p)")


def measure_loop(d, preset):
    t = d["time"]
    mid = VDD / 2
    fig = {}
    # the code once a logic cycle, read from the bridged outputs in the middle of each ck4 cycle
    ck4_fall = m.crossings(t, d["ck4"], mid, rising=False)
    bits = [(w, d[f"c{k}"]) for k, w in enumerate(m.WEIGHTS)]
    codes = m.code_at(t, bits, ck4_fall, mid)
    start = np.nonzero(codes == preset)[0]
    if start.size == 0:
        raise m.MeasureError(f"the preset code {preset} never reached the line")
    track = codes[start[0]:]
    log("codes from the preset on: " + " ".join(str(c) for c in track))
    fig["settle_cycles"] = m.settle_cycles(track)
    span = int(np.max(codes[-16:]) - np.min(codes[-16:]))
    # lock: rose, and held to the end, with the code's span over the last 16 logic cycles within 2 units
    lock_up = m.crossings(t, d["lock"], mid, rising=True)
    lock_dn = m.crossings(t, d["lock"], mid, rising=False)
    held = lock_up.size > 0 and d["lock"][-1] > mid and not np.any(lock_dn > lock_up[-1])
    # ... and lock held through the whole window the quarter error is measured on
    in_window = lock_up.size > 0 and lock_up[-1] < T_STOP - 16.5 * T
    fig["locked"] = int(bool(held) and in_window and span <= 2 and d["fail"][-1] < mid)
    log(f"lock rose at {lock_up[-1] * 1e9:.1f} ns" if lock_up.size else "lock never rose")
    log(f"code span over the last 16 logic cycles: {span}; final code {codes[-1]}")
    # quarter error: slave input to slave cell output, mean over the last 16 strobe cycles, less T/4
    for edge, name in ((True, "quarter_error_ps"), (False, "quarter_error_fall_ps")):
        tin = m.crossings(t, d["sin"], mid, edge)
        tout = m.crossings(t, d["sout"], mid, edge)
        q, dl = m.quarter_error(tin, tout, T, T_STOP)
        fig[name] = q * 1e12
        log(f"{name}: delays (ps) " + " ".join(f"{x * 1e12:.1f}" for x in dl))
    # dither: the slave output edge against the strobe source's own edges, peak to peak, last 16 cycles
    ref = np.array([1e-9 + k * T + DQS_OFFSET for k in range(int(T_STOP / T) + 1)])
    fig["dither_pp_ps"] = m.dither_pp(ref, m.crossings(t, d["sout"], mid, True), T, T_STOP) * 1e12
    # power from the IP's one supply, over the last 16 cycles
    fig["power_mw"] = m.mean_power(t, d["ivdd"], VDD, T_STOP - 16 * T, T_STOP) * 1e3
    # one master cell's rise and fall delays (R2), mean over the last 16 cycles
    rd = m.paired_delays(m.last_window(m.crossings(t, d["c2in"], mid, True), T_STOP - T, T, 16),
                         m.crossings(t, d["c2out"], mid, True), T / 2)
    fd = m.paired_delays(m.last_window(m.crossings(t, d["c2in"], mid, False), T_STOP - T, T, 16),
                         m.crossings(t, d["c2out"], mid, False), T / 2)
    fig["rise_fall_ps"] = float(np.mean(rd) - np.mean(fd)) * 1e12
    return fig


def main():
    t_wall = time.time()
    lib = os.path.join(ROOT, "build", "logic", "strobe_cosim.so")
    if not os.path.isfile(lib):
        raise SystemExit("loop: build/logic/strobe_cosim.so is missing (make logic)")
    n_lock, pts = find_lock_code()
    preset = n_lock + PRESET_OFFSET
    deck = loop_deck(preset, lib)
    path = os.path.join(RUN, "loop.sp")
    with open(path, "w") as f:
        f.write(deck)
    run_ngspice(path, "loop")
    names = ["sin", "sout", "ivdd", "ck4"] + [f"c{k}" for k in range(9)] + \
        ["lock", "lol", "fail", "wack", "s0", "s1", "s2"] + RISE_FALL_NAMES
    d = m.read_wrdata(os.path.join(RUN, "loop.wrdata"), names)
    figures = measure_loop(d, preset)
    figures["lock_code_found"] = n_lock
    log(f"wall time {time.time() - t_wall:.0f} s")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    HEADER = os.environ["SIGNOFF_HEADER"]
    NETLIST = os.environ["SIGNOFF_NETLIST"]
    VDD = float(os.environ["SIGNOFF_VDD"])
    RUN = os.environ["SIGNOFF_DIR"]
    try:
        main()
    except m.MeasureError as e:
        raise SystemExit(f"loop: a measurement found nothing: {e}")
