#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# match.py  Quarter shift of slave against master, one mismatch sample
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import line as L  # noqa: E402
from line import m  # noqa: E402
from duty import T, strobe_run, path_delays  # noqa: E402

# Samples run at the typical corner only, from the typical table's 400 MHz lock code; a sample whose line
# lies more than half a unit from one period moves by its offset over the table's step there, and the
# nearer code is taken.
TABLE = os.path.join(os.getcwd(), "model", "tables", "tt.json")


def table_step(n):
    """Four-cell delay lost per unit at n: the typical table's two points nearest n either side."""
    with open(TABLE) as f:
        points = {p["n"]: p["delay_ns"] * 1e-9 for p in json.load(f)["points"]}
    lo = max((k for k in points if k <= n), default=None)
    hi = min((k for k in points if k > n), default=None)
    if lo is None or hi is None:
        raise m.MeasureError(f"match: the typical table holds no points about N={n}")
    step = (points[lo] - points[hi]) / (hi - lo)
    if not step > 0:
        raise m.MeasureError(f"match: the typical table does not fall with N about N={n}")
    return step


def sample(bench, n):
    edges, t_end = strobe_run(bench, f"match_{n}", n, dq=False)
    cells = [path_delays(edges, f"n{k - 1}", f"n{k}", t_end, True) for k in range(1, 5)]
    slave = path_delays(edges, "sin", "sout", t_end, True)
    four = float(sum(np.mean(c) for c in cells))
    bench.log(f"N={n}: cells " + " ".join(f"{np.mean(c) * 1e12:.2f}" for c in cells) +
              f" ps, slave {np.mean(slave) * 1e12:.2f} ps, four-cell {four * 1e12:.1f} ps")
    return four, cells, slave


def main():
    bench = L.Bench("match")
    bench.log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '')}")
    start = L.start_code(bench)
    runs = {start: sample(bench, start)}
    moved = min(max(start + round((runs[start][0] - T) / table_step(start)), 48), 399)
    if moved != start:
        runs[moved] = sample(bench, moved)
    n = m.nearest_code({k: r[0] for k, r in runs.items()}, T)
    four, cells, slave = runs[n]
    bench.log(f"code nearest one period: {n}")

    fig = {"quarter_shift_ps": m.quarter_shift(slave, cells) * 1e12}
    for k, c in enumerate(cells, 1):
        fig[f"cell{k}_ps"] = float(np.mean(c)) * 1e12
    fig["slave_ps"] = float(np.mean(slave)) * 1e12
    fig["four_cell_ns"] = four * 1e9
    fig["code"] = n
    bench.finish(fig)
    return 0


if __name__ == "__main__":
    L.run(main, "match")
