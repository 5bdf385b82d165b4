#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# sduty.py  Drawn slave: strobe duty at the master's lock code
# ----------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import deck as D  # noqa: E402
import line as L  # noqa: E402
from line import m, slots  # noqa: E402

DECK = os.path.join(L.ROOT, "benches", "sduty.sp")
CK4_EDGE = 0.3e-9


def master_run(bench, n):
    """The drawn master (merged extraction, rx in front, pd on the taps) clocked at 400 MHz at code n."""
    r = L.clocked_code(bench, f"lock_{n}", L.T400, n, None, False, L.FIRST)
    return L.four_cell(r), r


def main():
    bench = L.Bench("sduty")
    bench.machine_priority = slots.LINE
    bench.log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {bench.vdd}, temp {bench.temp}")
    n, r = L.bracket_lock(bench, lambda n: master_run(bench, n))

    code = f"* code {n} on one ck4 edge\n" + L.code_stimulus([(CK4_EDGE, n)], bench.vdd)
    figures = {}
    for line in D.run(DECK, slots.LINE, code, tag="slave"):
        name, value = line.split(" = ")
        figures[name] = float(value)
    if "duty_pct" not in figures:
        raise m.MeasureError("sduty: the slave deck printed no duty_pct")
    figures["lock_code_400"] = n
    figures["master_four_cell_ps"] = L.four_cell(r) * 1e12
    bench.log(f"N={n}: master four-cell {figures['master_four_cell_ps']:.1f} ps, duty {figures['duty_pct']:.3f} %")
    bench.finish(figures)
    return 0


if __name__ == "__main__":
    L.run(main, "sduty")
