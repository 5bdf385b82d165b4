# ----------------------------------------------------------------------------------------------------
# test_drawn.py  Netlist a drawn block is matched against
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
import drawn  # noqa: E402

BLOCK = """* top
.subckt leaf a b
r1 a b 1k
cw_leaf a 0 1f
.ends leaf
.subckt blk in tap vdd vss
x1 in n0 leaf
vt0 n0 tap 0
x2 n0 out leaf
cw_n0 n0 vss 5f
.ends blk
"""


class Drawn(unittest.TestCase):
    def test_link_joined_and_wires_dropped(self):
        out = drawn.drawn(BLOCK, "blk")
        self.assertNotIn("cw_", out)
        self.assertNotIn("vt0", out)
        self.assertIn("x1 in tap leaf", out)
        self.assertIn("x2 tap out leaf", out)
        self.assertIn("r1 a b 1k", out)

    def test_link_either_way_round(self):
        out = drawn.drawn(BLOCK.replace("vt0 n0 tap 0", "vt0 tap n0 0"), "blk")
        self.assertIn("x1 in tap leaf", out)
        self.assertNotIn("n0", out)

    def test_link_between_ports_fails(self):
        with self.assertRaises(SystemExit):
            drawn.drawn(BLOCK.replace("vt0 n0 tap 0", "vt0 in tap 0"), "blk")

    def test_garbled_fails(self):
        with self.assertRaises(SystemExit):
            drawn.drawn(BLOCK.replace(".ends blk", ""), "blk")
        with self.assertRaises(SystemExit):
            drawn.drawn(BLOCK, "other")


if __name__ == "__main__":
    unittest.main()
