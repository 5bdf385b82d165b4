# ----------------------------------------------------------------------------------------------------
# test_pd_bench.py  Detector bench against an ideal detector of known offset
# ----------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "pd_check.sp")
IDEAL = os.path.join(ROOT, "tests", "cases", "pd_ideal.sp")
RX = os.path.join(ROOT, "build", "netlist", "rx.sp")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")


def run_bench(ideal_text):
    """Figures of benches/pd_check.sp at tt with ideal_text standing in for pd."""
    if not os.path.isfile(RX):
        raise RuntimeError("build/netlist/rx.sp is missing: run make netlists")
    with open(BENCH) as f:
        body = f.read().split("\n", 1)[1]
    work = tempfile.mkdtemp(prefix="pd_bench_")
    try:
        shutil.copy(os.path.join(KIT, ".spiceinit"), work)
        deck = "\n".join([
            "pd_check with an ideal detector",
            ".lib cornerMOSlv.lib mos_tt",
            ".temp 25",
            ".param vdd=1.2",
            f".include {RX}",
            ideal_text,
            body,
        ])
        with open(os.path.join(work, "run.sp"), "w") as f:
            f.write(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True,
                             text=True, timeout=900).stdout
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
