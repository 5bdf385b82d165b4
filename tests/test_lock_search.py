# ----------------------------------------------------------------------------------------------------
# test_lock_search.py  Lock code bracketed from the table's start code
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import line as L  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = L.T400


class Bench:
    name = "test"

    def __init__(self):
        self.lines = []

    def log(self, msg):
        self.lines.append(msg)


def line(b):
    return lambda n: 4 * (30e-12 + b / n)


class LockSearch(unittest.TestCase):
    def setUp(self):
        self.saved = L.TABLES, os.environ.get("SIGNOFF_CORNER")
        L.TABLES = os.path.join(CASES, "lock_tables")
        os.environ["SIGNOFF_CORNER"] = "slow"

    def tearDown(self):
        L.TABLES = self.saved[0]
        if self.saved[1] is None:
            os.environ.pop("SIGNOFF_CORNER", None)
        else:
            os.environ["SIGNOFF_CORNER"] = self.saved[1]

    def search(self, delay, decks=L.LOCK_DECKS):
        runs = []

        def run(n):
            runs.append(n)
            return delay(n), ("run", n)
        lock, result = L.bracket_lock(Bench(), run, decks)
        return lock, result, runs

    def test_start_code_from_the_typical_table(self):
        bench = Bench()
        self.assertEqual(L.start_code(bench), 126)
        self.assertIn("lock_tables/tt.json", bench.lines[0])

    def test_table_on_the_line_takes_two_decks(self):
        lock, result, runs = self.search(line(75e-9))
        self.assertEqual(lock, 126)
        self.assertEqual(result, ("run", 126))
        self.assertEqual(runs, [126, 127])

    def test_stale_table_still_finds_the_lock(self):
        delay = line(90e-9)
        want = min(range(48, 400), key=lambda n: abs(delay(n) - T))
        self.assertEqual(want, 151)
        lock, result, runs = self.search(delay)
        self.assertEqual(lock, want)
        self.assertEqual(result, ("run", want))
        self.assertLessEqual(len(runs), L.LOCK_DECKS)

    def test_too_few_decks_fail(self):
        with self.assertRaises(L.m.MeasureError):
            self.search(line(90e-9), decks=1)

    def test_flat_line_fails(self):
        with self.assertRaises(L.m.MeasureError):
            self.search(lambda n: T + 50e-12 + n * 1e-15)

    def test_missing_or_garbled_table_fails(self):
        L.TABLES = os.path.join(CASES, "no_such_tables")
        with self.assertRaises(SystemExit):
            L.start_code(Bench())
        L.TABLES = os.path.join(CASES, "lock_tables")
        os.environ["SIGNOFF_CORNER"] = "garbled"
        with self.assertRaises(SystemExit):
            L.start_code(Bench())


class FindLock(unittest.TestCase):
    """find_lock from a guess far from the lock code, on a stub of the clocked master."""

    def setUp(self):
        self.saved = L.clocked
        self.rounds = []

    def tearDown(self):
        L.clocked = self.saved

    def stub(self, delay):
        def clocked(bench, tag, period, codes, *args):
            self.rounds.append(sorted(codes))
            return {n: {"rise": [[delay(n) / 4]] * 4, "fall": [[delay(n) / 4]] * 4} for n in codes}
        L.clocked = clocked

    def test_far_guess_reaches_the_lock(self):
        # 4 (30 ps + 150 ns / N): one period at N = 252; the guess 290 lies 38 codes fast
        self.stub(line(150e-9))
        runs, lock, near = L.find_lock(Bench(), "lock400", T, 290, (399, 368))
        self.assertEqual(lock, 252)
        self.assertEqual(sorted(near), [250, 251, 252, 253, 254])
        self.assertLessEqual(len(self.rounds), 3)

    def test_far_guess_from_the_slow_side(self):
        # the same line, the guess 215 lying 37 codes slow
        self.stub(line(150e-9))
        _, lock, _ = L.find_lock(Bench(), "lock400", T, 215, (399, 368))
        self.assertEqual(lock, 252)

    def test_bent_line_far_guess(self):
        # a curve that a + b/N fits only near its lock code
        def bent(n):
            return 4 * (30e-12 + 150e-9 / n + 40e-12 * (n / 250) ** 2)
        self.stub(bent)
        _, lock, _ = L.find_lock(Bench(), "lock400", T, 300, (399, 368))
        self.assertEqual(lock, min(range(48, 400), key=lambda n: abs(bent(n) - T)))

    def test_near_guess_unchanged(self):
        self.stub(line(150e-9))
        _, lock, _ = L.find_lock(Bench(), "lock400", T, 253, (399, 368))
        self.assertEqual(lock, 252)
        self.assertEqual(len(self.rounds), 1)


class FirstGuess(unittest.TestCase):
    """The lock search's first guess: the corner's own table, else the clocked fixture."""

    def setUp(self):
        self.saved = L.TABLES, os.environ.get("SIGNOFF_CORNER"), L.lock_guess
        L.TABLES = os.path.join(CASES, "lock_tables")
        L.lock_guess = lambda bench, tag, period, est: 999

    def tearDown(self):
        L.TABLES, corner, L.lock_guess = self.saved
        if corner is None:
            os.environ.pop("SIGNOFF_CORNER", None)
        else:
            os.environ["SIGNOFF_CORNER"] = corner

    def test_corner_table(self):
        os.environ["SIGNOFF_CORNER"] = "tt"
        bench = Bench()
        self.assertEqual(L.first_guess(bench, "guess400", T, None), 126)
        self.assertIn("lock_tables/tt.json", bench.lines[0])

    def test_no_table_takes_the_fixture(self):
        os.environ["SIGNOFF_CORNER"] = "nocorner"
        self.assertEqual(L.first_guess(Bench(), "guess400", T, None), 999)

    def test_garbled_table_takes_the_fixture(self):
        os.environ["SIGNOFF_CORNER"] = "garbled"
        bench = Bench()
        self.assertEqual(L.first_guess(bench, "guess400", T, None), 999)
        self.assertIn("no guess", bench.lines[0])


if __name__ == "__main__":
    unittest.main()
