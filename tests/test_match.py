# ----------------------------------------------------------------------------------------------------
# test_match.py  Match bench's code move
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import match  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "match_table.json")


class TableStep(unittest.TestCase):
    def setUp(self):
        self.saved = match.TABLE
        match.TABLE = CASE

    def tearDown(self):
        match.TABLE = self.saved

    def test_step_either_side(self):
        self.assertAlmostEqual(match.table_step(102) * 1e12, 20.0, 6)
        self.assertAlmostEqual(match.table_step(103) * 1e12, 10.0, 6)
        self.assertAlmostEqual(match.table_step(104) * 1e12, 10.0, 6)

    def test_rising_table_fails(self):
        with self.assertRaises(match.m.MeasureError):
            match.table_step(106)

    def test_outside_the_table_fails(self):
        for n in (100, 110, 200):
            with self.assertRaises(match.m.MeasureError):
                match.table_step(n)

    def test_missing_table_fails(self):
        match.TABLE = os.path.join(ROOT, "tests", "cases", "no_such_table.json")
        with self.assertRaises(OSError):
            match.table_step(103)


if __name__ == "__main__":
    unittest.main()
