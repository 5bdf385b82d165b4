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


class Ladder(unittest.TestCase):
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

    def tearDown(self):
        loop.line_points = self.saved
        self.run_dir.cleanup()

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


if __name__ == "__main__":
    unittest.main()
