# ----------------------------------------------------------------------------------------------------
# test_loop_table.py  Loop bench's table: fitted points
# ----------------------------------------------------------------------------------------------------
import importlib.util
import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def line(a, b, codes):
    return {n: a + b / n for n in codes}


class Table(unittest.TestCase):
    def test_fitted_points_fall_in_each_band(self):
        # slow-corner shape: a large fixed part, so D * N held from a code 15 units off rose within band 5
        measured = line(1.14e-9, 298e-9, [213, 220, 227, 234])
        search = line(1.14e-9, 298e-9, [368, 320, 280, 245, 215, 190, 168, 150])
        with tempfile.TemporaryDirectory() as run:
            loop.RUN, loop.CORNER, loop.OFFSET[0] = run, "test", -4.5e-12
            with open(loop.model_table(measured, search)) as f:
                pts = json.load(f)["points"]
        by_band = {}
        for p in pts:
            by_band.setdefault(loop.split_code(p["n"])[0], []).append((p["n"], p["delay_ns"]))
        for c, rows in by_band.items():
            rows.sort()
            for (n0, d0), (n1, d1) in zip(rows, rows[1:]):
                self.assertLess(d1, d0, f"band {c}: {n0} {d0} -> {n1} {d1}")
        fitted = [p for p in pts if p.get("fitted")]
        self.assertTrue(fitted)
        for p in fitted:
            self.assertAlmostEqual(p["delay_ns"], 1.14 + 298 / p["n"], 6)


    def test_rising_line_fails(self):
        with tempfile.TemporaryDirectory() as run:
            loop.RUN, loop.CORNER = run, "test"
            with self.assertRaises(loop.m.MeasureError):
                loop.model_table(line(3e-9, -100e-9, [213, 220]), line(3e-9, -100e-9, [368, 150]))


if __name__ == "__main__":
    unittest.main()
