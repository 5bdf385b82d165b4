# ----------------------------------------------------------------------------------------------------
# test_loopsim.py  Model loop figures with known answers
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from model import loopsim  # noqa: E402
from model.line import Line, TableError, load_table  # noqa: E402

TT = os.path.join(HERE, "cases", "standin_tt.json")


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.fig, cls.misses = loopsim.model_figures(TT)

    def test_lock_codes(self):
        line = Line(load_table(TT))
        self.assertLessEqual(abs(self.fig["lock_code_400"] - line.lock_code(2.5)), 2)
        self.assertLessEqual(abs(self.fig["lock_code_200"] - line.lock_code(5.0)), 2)
        self.assertEqual(self.fig["table_lock_code_400"], line.lock_code(2.5))

    def test_times_and_flags(self):
        # 15 ladder codes of 4 cycles at 20 ns is 1.2 us before any tracking
        self.assertGreater(self.fig["lock_time_200_us"], 1.2)
        self.assertLess(self.fig["lock_time_200_us"], 3.2)
        for k in ("relock_400_200_us", "relock_200_400_us"):
            self.assertGreater(self.fig[k], 0.3)
            self.assertLess(self.fig[k], 3.2)
        self.assertEqual(self.fig["lol_flag_400_200"], 1)
        self.assertEqual(self.fig["lol_flag_200_400"], 1)
        self.assertEqual(self.fig["one_period_misses"], 0)
        self.assertEqual(self.misses, [])


class Misses(unittest.TestCase):
    def test_narrow_window_misses(self):
        table = load_table(TT)
        for w in table["pd"]["windows"]:
            w["late_window_ps"] = 30.0
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as f:
            json.dump(table, f)
        try:
            fig, misses = loopsim.model_figures(f.name)
        finally:
            os.unlink(f.name)
        self.assertGreater(fig["one_period_misses"], 0)
        self.assertEqual(fig["one_period_misses"], len(misses))


class Settle(unittest.TestCase):
    def test_walks_to_lock_from_both_sides(self):
        line = Line(load_table(TT))
        target = line.lock_code(2.5)
        for offset in (-12, 12):
            codes = loopsim.settle_codes(TT, target + offset, 48)
            self.assertEqual(codes[0], target + offset)
            self.assertLessEqual(abs(codes[-1] - target), 2)
            # the first move is toward lock
            first = next(c for c in codes if c != codes[0])
            self.assertEqual(first - codes[0], 1 if offset < 0 else -1)


class Latency(unittest.TestCase):
    def test_turn_after_first_late_code(self):
        # The transistor loop (tt, whole top) holds on the third ck4 edge after the logic puts out
        # the first code that reads late, with two late decisions in the word, and steps up on the
        # fourth. One input cycle more of latency steps down once more instead.
        line = Line(load_table(TT))
        target = line.lock_code(2.5)
        first_late = max(n for n in range(target - 4, target + 4)
                         if line.late(line.delay_of_n(n), 2.5))
        codes = loopsim.settle_codes(TT, first_late + 4, 24)
        k = codes.index(first_late)
        self.assertEqual(codes[k:k + 5], [first_late, first_late - 1, first_late - 2, first_late - 2,
                                          first_late - 1])


class Garbled(unittest.TestCase):
    def test_missing_table(self):
        with self.assertRaises(TableError):
            loopsim.model_figures(os.path.join(HERE, "cases", "no_such_table.json"))


if __name__ == "__main__":
    unittest.main()
