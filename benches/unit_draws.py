#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# unit_draws.py  Current spread of merged against separate units
# ----------------------------------------------------------------------------------------------------
"""usage: unit_draws.py [FOLDER]

Copies of the master's current unit, alone, 48 on one drain, one kit instance of m = 48 and one units
subcircuit of merge.py, at one operating point with the kit's mismatch cards (tt, fixed seed).
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402

SEED = 11
COPIES = 200
UNITS = 48
VDD, GATE, DRAIN = 1.2, 0.6, 0.6
UNIT = "w=0.15u l=1.5u"
GROUPS = ("single", "separate", "kit", "units")


def deck():
    name, cell = merge.units_cell("draws", "sg13_lv_pmos", merge.read_cards())
    lines = [f"* {UNITS} units merged against separate, {COPIES} copies",
             f".lib {merge.KIT}/cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={SEED}", ".temp 25", cell,
             f"vdd vdd 0 {VDD}", f"vg g 0 {GATE}", f"vd d 0 {DRAIN}"]
    for k in range(COPIES):
        for group in GROUPS:
            lines.append(f"v{group}{k} d {group}{k} 0")
        lines.append(f"xs{k} single{k} g vdd vdd sg13_lv_pmos {UNIT}")
        lines += [f"xp{k}_{j} separate{k} g vdd vdd sg13_lv_pmos {UNIT}" for j in range(UNITS)]
        lines.append(f"xk{k} kit{k} g vdd vdd sg13_lv_pmos {UNIT} m={UNITS}")
        lines.append(f"xu{k} units{k} g vdd vdd {name} {UNIT} units={UNITS}")
    lines += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spreads(log):
    """{group: (mean current, sigma over mean)} from the printed branch currents."""
    found = {g: {} for g in GROUPS}
    for group, k, amps in re.findall(r"^v(" + "|".join(GROUPS) + r")(\d+)#branch\s*=\s*(\S+)", log, re.M):
        try:
            found[group][int(k)] = float(amps)
        except ValueError:
            raise SystemExit(f"unit_draws: unreadable current {amps} of {group}{k}")
    out = {}
    for group, values in found.items():
        if sorted(values) != list(range(COPIES)):
            raise SystemExit(f"unit_draws: {len(values)} of {COPIES} currents of {group} in the log")
        amps = np.array(list(values.values()))
        out[group] = (float(np.mean(amps)), float(np.std(amps, ddof=1) / abs(np.mean(amps))))
    return out


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "unit_draws")
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(kit) as f, open(os.path.join(folder, ".spiceinit"), "w") as g:
        g.write(f.read())
    with open(os.path.join(folder, "unit_draws.sp"), "w") as f:
        f.write(deck())
    run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "slots.py"), "--", "ngspice", "-b",
                          "unit_draws.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                         capture_output=True, text=True)
    with open(os.path.join(folder, "unit_draws.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(error|undefined parameter)", run.stdout, re.M | re.I):
        raise SystemExit(f"unit_draws: ngspice failed (exit {run.returncode}), see {folder}/unit_draws.log")
    found = spreads(run.stdout)
    single = found["single"][1]
    print(f"seed {SEED}, {COPIES} copies, {UNITS} units, gate {GATE} V, drain {DRAIN} V, tt")
    for group, (mean, spread) in found.items():
        print(f"{group:9s} {abs(mean) * 1e6:9.4f} uA  sigma {spread * 100:6.3f} %  single/sigma "
              f"{single / spread:5.2f}")
    print(f"sqrt({UNITS}) = {UNITS ** 0.5:.2f}")


if __name__ == "__main__":
    main()
