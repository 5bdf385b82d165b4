# ----------------------------------------------------------------------------------------------------
# test_loop_ladder.py  Loop bench's search ladder on a stubbed line
# ----------------------------------------------------------------------------------------------------
import importlib.util
import os
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("loop_ladder", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


class Base(unittest.TestCase):
    # D = 1 ns + 280 ns / N reaches one 400 MHz period at N = 186.7
    def stub(self, lost=(), a=1e-9, b=280e-9):
        calls = []

        def line_points(tag, codes, quiet, estimate, tstep):
            calls.append(tag)
            if tag in lost:
                raise loop.m.MeasureError(f"{tag}: no tap4 edge")
            return {n: a + b / n for n in codes}, None
        loop.line_points = line_points
        return calls

    def ladder(self):
        with ThreadPoolExecutor(max_workers=2) as pool:
            return loop.search_ladder(pool)

    def setUp(self):
        self.run_dir = tempfile.TemporaryDirectory()
        loop.RUN = self.run_dir.name
        self.saved = loop.line_points
        # a corner with no table: the ladder alone
        loop.CORNER = "nocorner"

    def tearDown(self):
        loop.line_points = self.saved
        self.run_dir.cleanup()


class Ladder(Base):
    """The ladder alone."""

    def test_first_pair_brackets(self):
        calls = self.stub()
        points, n = self.ladder()
        self.assertEqual(n, 187)
        self.assertEqual(sorted(calls), ["search0", "search1"])
        self.assertEqual(len(points), 8)

    def test_rung_without_edge_adds_no_point(self):
        calls = self.stub(lost=("search1",))
        points, n = self.ladder()
        # 245 and 132 bracket one period, and the line is exactly a + b / N between them
        self.assertEqual(n, 187)
        self.assertEqual(sorted(calls), ["search0", "search1", "search2", "search3"])
        self.assertFalse(set(loop.SEARCH[1]) & set(points))
        self.assertTrue(set(loop.SEARCH[2]) <= set(points))

    def test_slow_line_brackets_in_the_first_rung(self):
        self.stub(lost=("search1",), a=1.2e-9, b=400e-9)
        # D = T at N = 307.7, between 320 and 280
        self.assertEqual(self.ladder()[1], 308)

    def test_no_rung_gives_an_edge_fails(self):
        self.stub(lost=("search0", "search1", "search2", "search3"))
        with self.assertRaises(SystemExit):
            self.ladder()

    def test_edges_that_bracket_nothing_fail(self):
        self.stub(lost=("search1", "search2", "search3"))
        with self.assertRaises(SystemExit):
            self.ladder()
        self.stub(a=0.2e-9, b=100e-9)
        with self.assertRaises(SystemExit):
            self.ladder()


class TableRung(Base):
    """The rung about the corner table's lock code, before the ladder."""

    def setUp(self):
        super().setUp()
        self.saved_table = loop.table_lock_code

    def tearDown(self):
        loop.table_lock_code = self.saved_table
        super().tearDown()

    def test_rung_codes(self):
        self.assertEqual(loop.table_rung(100), [125, 112, 96, 84])
        self.assertEqual(loop.table_rung(380)[0], 399)
        self.assertEqual(min(loop.table_rung(50)), 48)

    def test_table_rung_brackets(self):
        calls = self.stub()
        loop.table_lock_code = lambda: 190
        points, n = self.ladder()
        self.assertEqual(n, 187)
        self.assertEqual(calls, ["searcht"])
        self.assertEqual(sorted(points), sorted(loop.table_rung(190)))

    def test_table_far_off_falls_to_the_ladder(self):
        calls = self.stub()
        # the table says 360 where the line reaches one period at 186.7: its rung lies all fast
        loop.table_lock_code = lambda: 360
        points, n = self.ladder()
        self.assertEqual(n, 187)
        self.assertEqual(sorted(calls), ["search0", "search1", "searcht"])

    def test_table_rung_without_edge_falls_to_the_ladder(self):
        calls = self.stub(lost=("searcht",))
        loop.table_lock_code = lambda: 190
        self.assertEqual(self.ladder()[1], 187)
        self.assertIn("search0", calls)

    def test_typical_table_lock_code(self):
        loop.CORNER = "tt"
        self.assertTrue(95 <= loop.table_lock_code() <= 110)
        loop.CORNER = "nocorner"
        self.assertIsNone(loop.table_lock_code())


if __name__ == "__main__":
    unittest.main()
