# ----------------------------------------------------------------------------------------------------
# test_behav_check.py  Behavioural loop verdict
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "behav"))
import check  # noqa: E402


class Verdict(unittest.TestCase):
    def test_pass(self):
        fig = check.figures("locked = 1\nsettled_code = 201\nlock_code_found = 199\npower_mw = 0.5\n")
        self.assertEqual(check.verdict(fig), [])

    def test_not_locked(self):
        self.assertEqual(len(check.verdict({"locked": 0, "settled_code": 199, "lock_code_found": 199})), 1)

    def test_far_code_both_sides(self):
        for code, found in ((202, 199), (199, 202)):
            self.assertEqual(check.verdict({"locked": 1, "settled_code": code, "lock_code_found": found}), [])
        for code, found in ((203, 199), (199, 203), (398, 199)):
            self.assertEqual(len(check.verdict({"locked": 1, "settled_code": code,
                                                "lock_code_found": found})), 1)

    def test_missing_figure(self):
        self.assertTrue(check.verdict(check.figures("locked = 1\nlock_code_found = 199\n")))
        self.assertTrue(check.verdict(check.figures("")))

    def test_garbled(self):
        with self.assertRaises(SystemExit):
            check.figures("locked = yes\n")


if __name__ == "__main__":
    unittest.main()
