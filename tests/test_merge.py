# ----------------------------------------------------------------------------------------------------
# test_merge.py  Parallel devices of an extraction merged
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402


class Merge(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "units_flat.sp")) as f:
            self.text = f.read()

    def devices(self, text):
        return {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("X")}

    def test_units_become_one_device(self):
        text, count, merged = merge.merge("blk", self.text)
        self.assertEqual((count, merged), (4, 2))
        units = self.devices(text)["X0"].split()
        self.assertEqual(units[1:6], ["s", "vbp", "vdd", "vdd", "sg13_lv_pmos"])
        params = dict(w.split("=") for w in units[6:])
        self.assertEqual(params["m"], "3")
        self.assertAlmostEqual(float(params["ad"]), 50e-15 / 1, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), 40e-15, delta=1e-18)
        self.assertAlmostEqual(float(params["pd"]), 1e-6, delta=1e-12)

    def test_other_elements_kept(self):
        text, _, _ = merge.merge("blk", self.text)
        for line in ("X4 b vbp vss rppd l=39.5u w=0.5u", "C0 a b 2f", "C1 s vss 1f"):
            self.assertIn(line, text)
        self.assertIn("m=1", self.devices(text)["X1"])

    def test_bad_input_fails(self):
        with self.assertRaises(SystemExit):
            merge.merge("other", self.text)
        with self.assertRaises(SystemExit):
            merge.merge("blk", self.text.replace(".ends blk", ""))
        with self.assertRaises(SystemExit):
            merge.merge("blk", self.text.replace("w=0.4u", "w=0.4u m=2"))


if __name__ == "__main__":
    unittest.main()
