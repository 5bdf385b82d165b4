# ----------------------------------------------------------------------------------------------------
# test_wirecap.py  Wire capacitance of named nets
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wirecap  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "wire_flat.sp")


class WireCaps(unittest.TestCase):
    def setUp(self):
        with open(CASE) as f:
            self.text = f.read()

    def test_known_sums(self):
        caps = wirecap.wire_caps(self.text, "blk", ["out", "tap4", "a"])
        self.assertAlmostEqual(caps["out"] * 1e15, 12.75, 6)
        self.assertAlmostEqual(caps["tap4"] * 1e15, 3.5, 6)
        self.assertAlmostEqual(caps["a"] * 1e15, 2.25, 6)

    def test_spread_either_order(self):
        for nets in (["out", "tap4", "a"], ["a", "tap4", "out"]):
            width, high, low = wirecap.spread(wirecap.wire_caps(self.text, "blk", nets))
            self.assertAlmostEqual(width * 1e15, 10.5, 6)
            self.assertEqual((high, low), ("out", "a"))

    def test_net_without_wire_fails(self):
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text, "blk", ["out", "n9"])

    def test_zero_wire_counts_as_none(self):
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text, "blk", ["in"])

    def test_garbled_value_fails(self):
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text.replace("8f", "8x"), "blk", ["out"])

    def test_short_line_fails(self):
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text.replace("C0 out vss 8f", "C0 out 8f"), "blk", ["out"])

    def test_missing_block_fails(self):
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text, "master", ["out"])
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(self.text.replace(".ends", ""), "blk", ["out"])

    def test_no_capacitors_fails(self):
        bare = "\n".join(ln for ln in self.text.splitlines() if not ln.startswith(("C", "+")))
        with self.assertRaises(wirecap.WireError):
            wirecap.wire_caps(bare, "blk", ["out"])


if __name__ == "__main__":
    unittest.main()
