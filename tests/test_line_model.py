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
from model.line import Line, TableError, check_table, load_table  # noqa: E402

# per band (a ns, b ns), unequal so a swapped band shows
KNOWN = {c: (0.20 + 0.01 * c, 400.0 + 7.0 * c) for c in range(1, 8)}


def known_table(offset=0.8, window=1150.0):
    points = []
    for n in range(48, 400, 5):
        c, _ = codes.split(n)
        a, b = KNOWN[c]
        points.append({"n": n, "delay_ns": a + b / n})
    return {"corner": "tt", "netlist": "schematic", "freq_note": "known a + b/N",
            "points": points, "pd": {"offset_ps": offset, "late_window_ps": window}}


class Fit(unittest.TestCase):
    def test_known_a_b(self):
        line = Line(known_table())
        for c, (a, b) in KNOWN.items():
            fa, fb = line.bands[c]
            self.assertAlmostEqual(fa, a, places=6)
            self.assertAlmostEqual(fb, b, places=4)
            self.assertLess(line.residual_ps[c], 1e-3)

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
                       lambda t: t["pd"].update(late_window_ps=0.5),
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
