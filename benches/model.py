#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# model.py  Model bench: transistor line table, then model figures
# ----------------------------------------------------------------------------------------------------
import os
import sys
import time

# This file's own folder would shadow the model package: the project's root takes its place.
ROOT = os.getcwd()
sys.path[0] = ROOT
from model import linefit, loopsim  # noqa: E402

JOBS = 2
PERIOD_400 = 2.5e-9


def main():
    run = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    log = os.path.join(run, "model.log")
    start = time.time()

    table = linefit.measure_table(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  float(os.environ["SIGNOFF_VDD"]), run, corner, JOBS,
                                  generator=f"benches/model.py at corner {corner}; model/tables/ "
                                            "holds the copies that `make tables` makes",
                                  log=log)
    path = os.path.join(run, "table.json")
    linefit.write_table(path, table)
    line_s = time.time() - start

    fig, misses = loopsim.model_figures(path, build_dir=os.path.join(run, "loopsim"))
    points = {p["n"]: p["delay_ns"] for p in table["points"]}

    with open(log, "a") as f:
        for m in misses:
            f.write(f"one-period miss: {m}\n")
        f.write(f"line and detector {line_s:.0f} s, model {time.time() - start - line_s:.0f} s\n")
        f.write(f"wall time {time.time() - start:.0f} s\n")

    out = {name: fig[name] for name in ("lock_time_200_us", "relock_400_200_us", "relock_200_400_us",
                                        "lol_flag_400_200", "lol_flag_200_400", "one_period_misses")}
    out["lock_code_400_line"] = min(points, key=lambda n: abs(points[n] - PERIOD_400 * 1e9))
    out["lock_code_400_table"] = fig["lock_code_400"]
    out["pd_offset_ps"] = table["pd"]["offset_ps"]
    out["pd_late_window_ps"] = table["pd"]["late_window_ps"]
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except (linefit.FitError, RuntimeError, KeyError, OSError) as e:
        sys.exit(f"model: {type(e).__name__}: {e}")
