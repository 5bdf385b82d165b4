# ----------------------------------------------------------------------------------------------------
# test_linefit.py  Line table writer and chain delay extraction
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import linefit as lf  # noqa: E402
import measure  # noqa: E402

T = 2.5e-9


def chain_edges(delay, period=T, cycles=12, cells=(0.26, 0.25, 0.24, 0.25), start=1e-9):
    """Rising edges at tap0, n1, n2, n3, tap4 of a line of four cells of the given delay shares."""
    t0 = start + period * np.arange(cycles)
    edges = [t0]
    t = t0
    for share in cells:
        t = t + share * delay
        edges.append(t)
    return edges


def synthetic_points():
    return {n: 600e-9 / n + 0.2e-9 for n in (48, 60, 70, 100, 110, 130, 150, 170, 200, 210, 250, 260,
                                             300, 320, 350, 399)}


# ---- chain delays ----------------------------------------------------------------------------------

class Chain(unittest.TestCase):
    def test_known_delays(self):
        for d in (0.6 * T, 0.98 * T, T, 1.03 * T, 1.45 * T):
            edges = chain_edges(d)
            got = lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
            self.assertAlmostEqual(got, d, delta=0.01e-12)

    def test_near_one_period_not_wrapped(self):
        # a line just over and just under one period must not read as a small delay or two periods
        for d in (T - 1e-12, T + 1e-12):
            got = lf.steady_delay(chain_edges(d), T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
            self.assertAlmostEqual(got, d, delta=0.01e-12)

    def test_factor_two(self):
        got = lf.steady_delay(chain_edges(2 * 0.7 * T), T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
        self.assertAlmostEqual(got, 1.4 * T, delta=0.01e-12)
        self.assertGreater(abs(got - 0.7 * T), 0.5 * T)

    def test_swapped_taps_fail(self):
        edges = chain_edges(0.8 * T)
        edges[0], edges[4] = edges[4], edges[0]
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_missing_edge_fails(self):
        edges = chain_edges(T)
        edges[2] = np.delete(edges[2], 5)
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_drift_fails(self):
        edges = chain_edges(T)
        edges[4] = edges[4] + np.arange(edges[4].size) * 0.03 * T
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_empty_window_fails(self):
        with self.assertRaises(lf.FitError):
            lf.steady_delay(chain_edges(T), T, 1.0, 2.0)

    def test_garbled_wrdata_fails(self):
        path = os.path.join(HERE, "cases", "garbled.wrdata")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(path, lf.CHAIN)


# ---- detector flip -----------------------------------------------------------------------------------

class Flip(unittest.TestCase):
    def test_offset_both_orders(self):
        skews = np.linspace(25e-12, -25e-12, 41)
        runs = [(s, int(s > 3e-12)) for s in skews]
        for r in (runs, runs[::-1]):
            flip, half = lf.bracket_flip(r)
            self.assertAlmostEqual(flip, 3e-12, delta=0.7e-12)
            self.assertLess(half, 1e-12)

    def test_window_sign(self):
        # late below the window edge, early above it: the flip is found either way round
        skews = np.linspace(0.9e-9, 1.4e-9, 41)
        flip, _ = lf.bracket_flip([(s, int(s < 1.15e-9)) for s in skews])
        self.assertAlmostEqual(flip, 1.15e-9, delta=7e-12)

    def test_one_reading_fails(self):
        with self.assertRaises(lf.FitError):
            lf.bracket_flip([(s, 1) for s in np.linspace(-1e-11, 1e-11, 9)])


# ---- table -------------------------------------------------------------------------------------------

class Table(unittest.TestCase):
    def table(self, points=None, pd=None):
        return lf.make_table("tt", "schematic", points or synthetic_points(),
                             pd or {"offset_ps": 0.8, "late_window_ps": 1150.0}, "test", "synthetic")

    def test_round_trip(self):
        t = self.table()
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tt.json")
            lf.write_table(path, t)
            back = lf.read_table(path)
        self.assertEqual(back["corner"], "tt")
        self.assertEqual([p["n"] for p in back["points"]], sorted(synthetic_points()))
        p100 = [p for p in back["points"] if p["n"] == 100][0]
        self.assertAlmostEqual(p100["delay_ns"], 6.2, places=4)
        self.assertEqual(back["pd"]["late_window_ps"], 1150.0)

    def test_units_are_ns(self):
        # delays given in seconds and written as ns; a table in ps or s must not pass
        t = self.table()
        self.assertTrue(all(0.1 < p["delay_ns"] < 100 for p in t["points"]))
        with self.assertRaises(lf.FitError):
            self.table(points={n: d * 1e3 for n, d in synthetic_points().items()})

    def test_missing_band_fails(self):
        pts = {n: d for n, d in synthetic_points().items() if not 304 <= n <= 399}
        with self.assertRaises(lf.FitError):
            self.table(points=pts)

    def test_window_below_offset_fails(self):
        with self.assertRaises(lf.FitError):
            self.table(pd={"offset_ps": 5.0, "late_window_ps": -3.0})

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "bad.json")
            with open(path, "w") as f:
                f.write('{"corner": "tt", "points": [{"n": 48, "delay_ns": ')
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
            good = self.table()
            del good["pd"]
            with open(path, "w") as f:
                json.dump(good, f)
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
            good = self.table()
            del good["points"][3]["delay_ns"]
            with open(path, "w") as f:
                json.dump(good, f)
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
        with self.assertRaises(lf.FitError):
            lf.read_table(os.path.join(HERE, "cases", "no-such-table.json"))


# ---- codes -------------------------------------------------------------------------------------------

class Codes(unittest.TestCase):
    def test_first_pass_covers_bands(self):
        codes = lf.coarse_codes()
        bands = {lf.code_split(n)[0] for n in codes}
        self.assertEqual(bands, set(range(1, 8)))
        self.assertIn(48, codes)
        self.assertIn(399, codes)

    def test_second_pass_in_lock_range(self):
        pts = synthetic_points()
        more = lf.table_codes(pts, 60)
        self.assertTrue(more)
        self.assertFalse(set(more) & set(pts))
        for n in more:
            self.assertTrue(2.0e-9 < lf.predict(pts, n) < 6.0e-9, n)

    def test_predict_between_points(self):
        pts = synthetic_points()
        for n in (55, 120, 280):
            self.assertAlmostEqual(lf.predict(pts, n), 600e-9 / n + 0.2e-9, delta=0.02 * 600e-9 / n)


if __name__ == "__main__":
    unittest.main()
