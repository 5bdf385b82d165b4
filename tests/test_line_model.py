# ----------------------------------------------------------------------------------------------------
# test_line_model.py  Known answers for the line and detector model
# ----------------------------------------------------------------------------------------------------
import copy
import json
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from model import codes  # noqa: E402
from model.line import Line, TableError, check_table, held_out, load_table, table_residual  # noqa: E402

# per band (a ns, b ns), unequal so a swapped band shows
KNOWN = {c: (0.20 + 0.01 * c, 400.0 + 7.0 * c) for c in range(1, 8)}


def known_table(offset=0.8, window=1150.0, window_200=2600.0):
    points = []
    for n in range(48, 400, 5):
        c, _ = codes.split(n)
        a, b = KNOWN[c]
        points.append({"n": n, "delay_ns": a + b / n})
    return {"corner": "tt", "netlist": "schematic", "freq_note": "known a + b/N",
            "points": points, "pd": {"offset_ps": offset,
                                     "windows": [{"period_ps": 2500.0, "late_window_ps": window},
                                                 {"period_ps": 5000.0, "late_window_ps": window_200}]}}


class Fit(unittest.TestCase):
    def test_known_a_b(self):
        line = Line(known_table())
        for c, (a, b) in KNOWN.items():
            fa, fb = line.bands[c]
            self.assertAlmostEqual(fa, a, places=6)
            self.assertAlmostEqual(fb, b, places=4)
        residual = table_residual(line)
        self.assertLess(residual["ps"], 1e-6)
        self.assertLess(residual["steps"], 1e-6)

    def test_delay_by_band(self):
        line = Line(known_table())
        # N = 130 in band 2 and in band 1 is the same N with different band fits
        self.assertAlmostEqual(line.delay_ns(2, 34), KNOWN[2][0] + KNOWN[2][1] / 130, places=6)
        self.assertAlmostEqual(line.delay_ns(1, 63), KNOWN[1][0] + KNOWN[1][1] / 111, places=6)
        self.assertGreater(line.delay_ns(1, 0), 4 * line.delay_ns(7, 63))

    def test_explicit_coarse(self):
        t = known_table()
        t["points"] = [p for p in t["points"] if codes.split(p["n"])[0] != 3]
        t["points"] += [{"n": 150, "coarse": 3, "delay_ns": 3.2}, {"n": 170, "coarse": 3, "delay_ns": 3.0}]
        line = Line(t)
        self.assertAlmostEqual(line.delay_ns(3, 6), 3.2, places=6)


def bent_table(bumps=()):
    """Every band a + b/N with a share-like bend c/N^2 in band 1, measured every 4 codes from the band's
    lowest code; bumps: {code: ps} added to measured codes."""
    points = []
    for c in range(1, 8):
        lo, hi = (48, 111) if c == 1 else (48 * c + 16, min(48 * c + 63, 399))
        a, b = KNOWN[c]
        for n in list(range(lo, hi, 4)) + [hi]:
            d = a + b / n - (1200.0 / n ** 2 if c == 1 else 0.0) + dict(bumps).get(n, 0.0) * 1e-3
            points.append({"n": n, "delay_ns": d})
    t = known_table()
    t["points"] = points
    return t


class Table(unittest.TestCase):
    def test_measured_codes_exact(self):
        # the bend is far from one a + b/N, and the table still holds every measured code
        t = bent_table()
        line = Line(t)
        for p in t["points"]:
            self.assertAlmostEqual(line.delay_of_n(p["n"]), p["delay_ns"], places=9)

    def test_between_codes_dn_linear(self):
        # N = 100 and 104 measured: D*N is linear between them, not D
        line = Line(bent_table())
        d100, d104 = line.delay_of_n(100), line.delay_of_n(104)
        for n in (101, 102, 103):
            want = (d100 * 100 + (d104 * 104 - d100 * 100) * (n - 100) / 4) / n
            self.assertAlmostEqual(line.delay_of_n(n), want, places=9)
        self.assertGreater(abs(line.delay_of_n(102) - (d100 + d104) / 2), 1e-5)

    def test_below_measured_codes_follows_fit(self):
        # band 2 measured from N = 112: fine 0..15 follow its fit a + b/N from there
        t = bent_table({112: 5.0})
        line = Line(t)
        a, b = line.bands[2]
        d112 = [p["delay_ns"] for p in t["points"] if p["n"] == 112][0]
        for f in (0, 7, 15):
            self.assertAlmostEqual(line.delay_ns(2, f), d112 + b / (96 + f) - b / 112, places=9)
        self.assertAlmostEqual(line.delay_ns(2, 16), d112, places=9)
        with self.assertRaises(ValueError):
            line.delay_ns(2, 64)

    def test_scale(self):
        line = Line(bent_table(), scale=1.1)
        self.assertAlmostEqual(line.delay_ns(3, 30), 1.1 * Line(bent_table()).delay_ns(3, 30), places=9)

    def test_held_out_known(self):
        # D*N 300 and 270 either side: 285 at N = 110 against 286 measured
        n = [100.0, 110.0, 120.0]
        d = [3.0, 2.6, 2.25]
        (code, ps, steps), = held_out(n, d)
        self.assertEqual(code, 110)
        self.assertAlmostEqual(ps, (2.6 - 285 / 110) * 1e3, places=6)
        self.assertAlmostEqual(steps, (2.6 - 285 / 110) / (0.75 / 20), places=6)
        self.assertAlmostEqual(held_out(n, [3.0, 2.58, 2.25])[0][1], abs(2.58 - 285 / 110) * 1e3, places=6)

    def test_bend_held_out(self):
        # the bend in band 1 is far above one step for a fit, and far under it for the table
        line = Line(bent_table())
        fit_miss = max(abs(line.bands[1][0] + line.bands[1][1] / n - d) for n, d in zip(*line.measured[1]))
        residual = table_residual(line)
        self.assertGreater(fit_miss * 1e3, 20.0)
        self.assertLess(residual["steps"], 0.2)

    def test_worst_both_orders(self):
        for big, small in ((128, 136), (136, 128)):
            line = Line(bent_table({big: 5.0, small: 2.0}))
            residual = table_residual(line)
            self.assertEqual(residual["ps_code"], big)
            self.assertEqual(residual["steps_code"], big)
            self.assertAlmostEqual(residual["ps"], 5.0, delta=0.1)
        # a smaller miss where the line is flatter is the larger in steps
        line = Line(bent_table({128: 3.0, 300: 2.0}))
        residual = table_residual(line)
        self.assertEqual(residual["ps_code"], 128)
        self.assertEqual(residual["steps_code"], 300)

    def test_held_out_needs_three_codes(self):
        t = known_table()
        t["points"] = [p for p in t["points"] if codes.split(p["n"])[0] != 6] + \
            [{"n": 320, "delay_ns": 1.6}, {"n": 340, "delay_ns": 1.5}]
        line = Line(t)
        with self.assertRaises(TableError):
            table_residual(line)
        with self.assertRaises(TableError):
            held_out([100.0, 110.0, 120.0], [3.0, 2.6, 3.0])

    def test_code_twice_fails(self):
        t = known_table()
        t["points"].append({"n": 103, "delay_ns": t["points"][11]["delay_ns"] + 0.01})
        with self.assertRaises(TableError):
            Line(t)


class Detector(unittest.TestCase):
    def setUp(self):
        self.line = Line(known_table(offset=0.8, window=1150.0))

    def test_window(self):
        late = self.line.late
        self.assertTrue(late(2.5 + 0.1, 2.5))       # just long: late
        self.assertFalse(late(2.5 - 0.1, 2.5))      # just short: early
        self.assertFalse(late(2.5 + 0.0005, 2.5))   # inside the offset: early
        self.assertTrue(late(2.5 + 0.0010, 2.5))
        self.assertFalse(late(2.5 + 1.2, 2.5))      # past the window: early
        self.assertTrue(late(5.0 + 0.1, 2.5))       # two periods read late too
        self.assertTrue(late(0.5, 5.0))             # under the window from zero
        self.assertFalse(late(3.0, 5.0))

    def test_window_by_period(self):
        w = self.line.window_ps
        self.assertAlmostEqual(w(2.5), 1150.0, places=6)
        self.assertAlmostEqual(w(5.0), 2600.0, places=6)
        self.assertAlmostEqual(w(3.75), 1875.0, places=6)
        self.assertAlmostEqual(w(10.0), 5500.0, places=6)    # beyond the slow window, on the same line
        self.assertAlmostEqual(w(2.0), 860.0, places=6)

    def test_half_period_at_200(self):
        # a line of 2.5 ns at 200 MHz: inside the 200 MHz window (late), past a window held at 400 MHz's
        late = self.line.late
        self.assertTrue(late(2.5, 5.0))
        self.assertFalse(late(2.5, 5.0, window_ps=1150.0))
        self.assertFalse(late(2.7, 5.0))
        self.assertTrue(late(2.5 + 1.1, 2.5))
        self.assertFalse(late(2.5 + 1.2, 2.5))

    def test_windows_either_order(self):
        t = known_table()
        t["pd"]["windows"].reverse()
        line = Line(t)
        for period in (2.0, 2.5, 3.75, 5.0, 10.0):
            self.assertAlmostEqual(line.window_ps(period), self.line.window_ps(period), places=9)

    def test_window_outside_period_fails(self):
        # a window that the two measured ones carry past the period itself
        line = Line(known_table(window=1150.0, window_200=4900.0))
        with self.assertRaises(ValueError):
            line.window_ps(10.0)

    def test_negative_offset(self):
        line = Line(known_table(offset=-0.4))
        self.assertTrue(line.late(2.5 - 0.0002, 2.5))
        self.assertFalse(line.late(2.5 - 0.0006, 2.5))

    def test_lock_code(self):
        n = self.line.lock_code(2.5)
        self.assertLessEqual(abs(self.line.delay_of_n(n) - 2.5008), self.line.step_ns(n))
        self.assertTrue(self.line.one_period(*codes.split(n), 2.5))
        self.assertFalse(self.line.one_period(*codes.split(n // 2 + 24), 2.5))
        self.assertLess(self.line.lock_code(5.0), n)


class Garbled(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(TableError):
            load_table(os.path.join(HERE, "cases", "no_such_table.json"))

    def test_garbled_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as f:
            f.write('{"corner": "tt", "points": [{"n": 100, "delay_ns": ')
        try:
            with self.assertRaises(TableError):
                load_table(f.name)
        finally:
            os.unlink(f.name)

    def test_bad_contents(self):
        base = known_table()
        for mutate in (lambda t: t.pop("pd"),
                       lambda t: t.pop("points"),
                       lambda t: t["points"].append({"n": 30, "delay_ns": 9.0}),
                       lambda t: t["points"].append({"n": 100, "delay_ns": "x"}),
                       lambda t: t["points"].append({"n": 100, "delay_ns": float("nan")}),
                       lambda t: t["pd"]["windows"][0].update(late_window_ps=0.5),
                       lambda t: t["pd"]["windows"][1].update(late_window_ps=5200.0),
                       lambda t: t["pd"]["windows"][1].update(late_window_ps=float("nan")),
                       lambda t: t["pd"]["windows"][1].pop("period_ps"),
                       lambda t: t["pd"]["windows"].pop(),
                       lambda t: t["pd"]["windows"][1].update(period_ps=2500.0),
                       lambda t: t["pd"].update(late_window_ps=1150.0, windows=None),
                       lambda t: t["pd"].pop("offset_ps")):
            t = copy.deepcopy(base)
            mutate(t)
            with self.assertRaises(TableError):
                Line(t)

    def test_empty_band(self):
        t = known_table()
        t["points"] = [p for p in t["points"] if codes.split(p["n"])[0] != 5]
        with self.assertRaises(TableError):
            Line(t)

    def test_rising_band(self):
        t = known_table()
        for p in t["points"]:
            if codes.split(p["n"])[0] == 4:
                p["delay_ns"] = 0.01 * p["n"]
        with self.assertRaises(TableError):
            Line(t)

    def test_standin_tables_read(self):
        for corner in ("tt", "slow", "fast"):
            t = load_table(os.path.join(HERE, "cases", f"standin_{corner}.json"))
            check_table(json.loads(json.dumps(t)))
            Line(t)


if __name__ == "__main__":
    unittest.main()
