# ----------------------------------------------------------------------------------------------------
# test_pd_bench.py  Detector bench against an ideal detector of known offset
# ----------------------------------------------------------------------------------------------------
import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "pd_check.sp")
IDEAL = os.path.join(ROOT, "tests", "cases", "pd_ideal.sp")
CELLS = [os.path.join(ROOT, "build", "netlist", c + ".sp") for c in ("rx", "master")]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deck  # noqa: E402
import slots  # noqa: E402


def run_bench(ideal_text):
    """Figures of benches/pd_check.sp at tt, composed as deck.py does, with ideal_text standing in for pd."""
    for path in CELLS:
        if not os.path.isfile(path):
            raise RuntimeError(f"{os.path.relpath(path, ROOT)} is missing: run make netlists")
    work = tempfile.mkdtemp(prefix="pd_bench_")
    try:
        shutil.copy(os.path.join(KIT, ".spiceinit"), work)
        with open(os.path.join(work, "header.spice"), "w") as f:
            f.write("* tt\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
                    ".temp 25\n.param vdd=1.2\n")
        with open(os.path.join(work, "cells.spice"), "w") as f:
            f.write("".join(f'.include "{path}"\n' for path in CELLS) + ideal_text)
        with open(os.path.join(work, "run.sp"), "w") as f:
            f.write(deck.compose(BENCH, os.path.join(work, "header.spice"), os.path.join(work, "cells.spice")))
        env = dict(os.environ, PDK="ihp-sg13g2")
        out = slots.run(["ngspice", "-b", "run.sp"], slots.BLOCK, cwd=work, env=env, capture_output=True,
                        text=True, timeout=1800).stdout
    finally:
        shutil.rmtree(work, ignore_errors=True)
    if re.search(r"^error|failed", out, re.I | re.M):
        raise RuntimeError("ngspice reported an error")
    figures = dict(re.findall(r"^([a-z0-9_]+) = (\S+)$", out, re.M))
    return {k: float(v) for k, v in figures.items()}


def ideal(swap=False, mute=False):
    with open(IDEAL) as f:
        text = f.read()
    if swap:
        text = text.replace("aen [refd q] end", "aen [refd qx] end").replace("aln [refd qb] lnd",
                                                                            "aln [refd q] lnd")
        text = text.replace("aen [refd qx] end", "aen [refd qb] end")
    if mute:
        text = text.replace("adac [end lnd qb rq] [en ln late r] dacb",
                            "adac [refd refd qb rq] [enx lnx late r] dacb\nren2 en vdd 1k\nrln2 ln vdd 1k")
    return text


class PdBench(unittest.TestCase):
    def test_known_offset_and_window(self):
        f = run_bench(ideal())
        self.assertAlmostEqual(f["offset_ps"], -20.0, delta=6.0)
        self.assertGreater(f["late_window_ps"], 1100.0)
        self.assertLess(f["late_window_ps"], 1350.0)
        self.assertEqual(f["search_at_bound"], 0)

    def test_swapped_sense_is_flagged(self):
        f = run_bench(ideal(swap=True))
        self.assertEqual(f["search_at_bound"], 1)

    def test_silent_detector_fails(self):
        f = run_bench(ideal(mute=True))
        self.assertEqual(f["unresolved"], 8)
        self.assertAlmostEqual(f["resolve_max_ps"], 1125.0, delta=0.5)


if __name__ == "__main__":
    unittest.main()
