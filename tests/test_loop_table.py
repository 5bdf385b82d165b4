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


FLAT = os.path.join(ROOT, "tests", "cases", "master_flat.sp")


def table(measured, search):
    """The loop bench's table points, and (n, delay) of each band."""
    with tempfile.TemporaryDirectory() as run:
        loop.RUN, loop.CORNER, loop.OFFSET[0], loop.NETLIST = run, "test", -4.5e-12, FLAT
        with open(loop.model_table(measured, search)) as f:
            data = json.load(f)
    assert data["netlist"] == "extracted", data["netlist"]
    pts = data["points"]
    by_band = {}
    for p in pts:
        by_band.setdefault(loop.split_code(p["n"])[0], []).append((p["n"], p["delay_ns"]))
    return pts, by_band


class Table(unittest.TestCase):
    def test_fitted_points_fall_in_each_band(self):
        # slow-corner shape: a large fixed part, so D * N held from a code 15 units off rose within band 5
        measured = line(1.14e-9, 298e-9, [213, 220, 227, 234])
        search = line(1.14e-9, 298e-9, [368, 320, 280, 245, 215, 190, 168, 150])
        pts, by_band = table(measured, search)
        for c, rows in by_band.items():
            rows.sort()
            for (n0, d0), (n1, d1) in zip(rows, rows[1:]):
                self.assertLess(d1, d0, f"band {c}: {n0} {d0} -> {n1} {d1}")
        fitted = [p for p in pts if p.get("fitted")]
        self.assertTrue(fitted)
        for p in fitted:
            self.assertAlmostEqual(p["delay_ns"], 1.14 + 298 / p["n"], 6)


    def test_flat_top_keeps_bands_falling(self):
        # fast-corner shape on the drawn line (loop bench, fast, extracted): flatter at high N than one
        # fit of every code, so a stand-in moved along that fit's slope rose within band 5
        search = {368: 1.1808e-9, 320: 1.2093e-9, 280: 1.2368e-9, 245: 1.2729e-9, 215: 1.3135e-9,
                  190: 1.3574e-9, 168: 1.4245e-9, 150: 1.4910e-9, 132: 1.5909e-9, 117: 1.7051e-9,
                  104: 1.8768e-9, 93: 2.0598e-9, 83: 2.3140e-9, 74: 2.6562e-9, 66: 3.0836e-9, 59: 3.6841e-9}
        measured = {70: 2.8560e-9, 77: 2.5252e-9, 84: 2.2838e-9, 91: 2.1028e-9}
        pts, by_band = table(measured, search)
        for c in range(1, 8):
            rows = sorted(by_band[c])
            self.assertGreaterEqual(len(rows), 2, f"band {c}")
            for (n0, d0), (n1, d1) in zip(rows, rows[1:]):
                self.assertLess(d1, d0, f"band {c}: {n0} {d0} -> {n1} {d1}")
        # band 5 (256..303) holds 280 and stand-ins between 245 and 280, or past 280 toward 320
        for p in pts:
            if p.get("fitted") and 256 <= p["n"] <= 303:
                self.assertTrue(1.2093 < p["delay_ns"] < 1.2729, p)

    def test_local_slope(self):
        meas = line(1.0e-9, 200e-9, [100, 200, 300])
        self.assertAlmostEqual(loop.local_slope(meas, 150) * 1e9, 200, 6)
        self.assertAlmostEqual(loop.local_slope(meas, 350) * 1e9, 200, 6)
        self.assertAlmostEqual(loop.local_slope(meas, 60) * 1e9, 200, 6)
        # unequal slopes either side: the pair about n is taken, not the ends
        meas = {100: 3.0e-9, 200: 2.0e-9, 300: 1.9e-9}
        self.assertAlmostEqual(loop.local_slope(meas, 250), 0.1e-9 / (1 / 200 - 1 / 300), 15)
        self.assertAlmostEqual(loop.local_slope(meas, 150), 1.0e-9 / (1 / 100 - 1 / 200), 15)
        self.assertEqual(loop.local_slope({100: 1e-9}, 150), 0.0)

    def test_rising_line_fails(self):
        with tempfile.TemporaryDirectory() as run:
            loop.RUN, loop.CORNER, loop.NETLIST = run, "test", FLAT
            with self.assertRaises(loop.m.MeasureError):
                loop.model_table(line(3e-9, -100e-9, [213, 220]), line(3e-9, -100e-9, [368, 150]))


if __name__ == "__main__":
    unittest.main()
