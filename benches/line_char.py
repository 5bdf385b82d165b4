#!/usr/bin/env python3
"""line_char: sweep the master line bench (line_char.sp) over corners and codes and print the table.

Runs benches/line_char.sp once per (corner, code, period) in build/line_char/, with the deck's corner lines and
.param lines replaced, two ngspice processes at a time. Needs build/netlist/master.sp (make netlists).

usage: line_char.py [--corners tt,slow,fast] [--codes 399,368,...] [--freq-mhz 100] [--lock] [--jobs 2]
  --lock   also find the code nearest a 2.5 ns (400 MHz) and a 5 ns (200 MHz) four-cell delay at each corner,
           measured at that input frequency, and print the fine steps around it (+-3 codes)
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
from codes import bits as bits_of  # noqa: E402
CORNERS = {"tt": ("mos_tt", 25, 1.2), "slow": ("mos_ss", 125, 1.14), "fast": ("mos_ff", -40, 1.26)}
WEIGHTS = [1, 2, 4, 8, 16, 32, 48, 96, 192]


def deck(corner, bits, per_ns, ncyc):
    lib, temp, vsup = CORNERS[corner]
    with open(os.path.join(HERE, "line_char.sp")) as f:
        s = f.read()
    s = re.sub(r"^\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib {lib}", s, flags=re.M)
    s = re.sub(r"^\.temp \S+", f".temp {temp}", s, flags=re.M)
    s = re.sub(r"^\.param vsup=\S+", f".param vsup={vsup}", s, flags=re.M)
    s = re.sub(r"^\.param b0=.*$", ".param " + " ".join(f"b{i}={b}" for i, b in enumerate(bits)), s, flags=re.M)
    s = re.sub(r"^\.param per=.*$", f".param per={per_ns}n ncyc={ncyc} kk={ncyc - 2}", s, flags=re.M)
    return s.replace("../build/netlist/master.sp", os.path.join(ROOT, "build", "netlist", "master.sp"))


def run(corner, n, freq_mhz, rundir, ncyc=6):
    tag = f"{corner}_{n}_{freq_mhz:g}"
    path = os.path.join(rundir, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck(corner, bits_of(n), 1e3 / freq_mhz, ncyc))
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=rundir, env=env, capture_output=True, text=True).stdout
    m = re.search(r"^LINE (.*)$", out, re.M)
    if not m:
        raise RuntimeError(f"{tag}: no LINE figures (a failed meas?)\n{out[-1500:]}")
    fig = dict(kv.split("=", 1) for kv in m.group(1).split())
    out_fig = {}
    for k, v in fig.items():
        try:
            out_fig[k] = float(v)
        except ValueError:
            # a failed meas: the edge never came (the pulse was lost in the line) -> no figure, never a stale one
            out_fig[k] = float("nan")
    out_fig.update(corner=corner, n=n, f=freq_mhz)
    return out_fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--codes", default="399,368,248,200,150,108,63,48")
    ap.add_argument("--freq-mhz", type=float, default=100.0)
    ap.add_argument("--lock", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    rundir = os.path.join(ROOT, "build", "line_char")
    os.makedirs(rundir, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), rundir)
    corners = a.corners.split(",")
    codes = [int(c) for c in a.codes.split(",") if c]
    jobs = [(c, n, a.freq_mhz) for c in corners for n in codes]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda j: run(*j, rundir), jobs))
    print(f"corner  N    f/MHz  d4/ns   rise/ps  fall/ps  P/mW")
    for r in res:
        if r["d4_ns"] != r["d4_ns"]:
            note = "   pulse lost before tap4"
        elif not abs(r["d4_ns"] - r["d4n_ns"]) <= 0.01 * r["d4_ns"]:
            note = f"   not settled or a pulse lost (next edge: {r['d4n_ns']:.3f} ns)"
        else:
            note = ""
        print(f"{r['corner']:6s} {r['n']:4d} {r['f']:6.0f} {r['d4_ns']:7.3f} {r['rise_ps']:8.1f} {r['fall_ps']:8.1f}"
              f" {r['p_mw']:6.3f}{note}")
    if a.lock:
        for c in corners:
            for fm, target in ((400.0, 2.5), (200.0, 5.0)):
                table = {r["n"]: r["d4_ns"] for r in res if r["corner"] == c}
                # first guess from the table by D = a + b/N through the two codes around the target
                ns = sorted(table)
                guess = None
                for lo, hi in zip(ns, ns[1:]):
                    if (table[lo] - target) * (table[hi] - target) <= 0:
                        b = (table[lo] - table[hi]) / (1 / lo - 1 / hi)
                        guess = round(b / (target - (table[hi] - b / hi)))
                if guess is None:
                    print(f"{c}: no code gives {target} ns in the table")
                    continue
                near = [n for n in range(guess - 3, guess + 4) if 48 <= n <= 399]
                with ThreadPoolExecutor(a.jobs) as ex:
                    lk = list(ex.map(lambda n: run(c, n, fm, rundir), near))
                best = min(lk, key=lambda r: abs(r["d4_ns"] - target))
                print(f"{c} lock {fm:.0f} MHz: N={best['n']} d4={best['d4_ns']:.4f} ns  P={best['p_mw']:.3f} mW")
                for r0, r1 in zip(lk, lk[1:]):
                    step = (r0["d4_ns"] - r1["d4_ns"]) / 4 * 1e3
                    print(f"   N {r0['n']}->{r1['n']}: cell step {step:6.2f} ps  (cell {r0['d4_ns']/4*1e3:.1f} ps,"
                          f" rise-fall {r0['rise_ps']-r0['fall_ps']:+.1f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
