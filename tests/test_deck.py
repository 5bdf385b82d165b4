# ----------------------------------------------------------------------------------------------------
# test_deck.py  Fixture cuts and top wires of the bench decks
# ----------------------------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deck  # noqa: E402
import line as L  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "master_cut.sp")


def names(text):
    return {ln.split()[0] for ln in text.splitlines()[1:-1] if ln.strip()}


class Cuts(unittest.TestCase):
    def setUp(self):
        with open(CASE) as f:
            self.text = f.read()

    def test_tap_fixture(self):
        text = deck.tap_fixture(self.text)
        self.assertTrue(text.startswith(".subckt tap_fixture " + " ".join(deck.TAP_PORTS) + "\n"))
        self.assertEqual(names(text), {"xe", "xc1", "xl", "vt0", "vt4", "xdn1", "cw_n0", "cw_n4", "xbias",
                                       "xpad0"})
        self.assertIn("xl n4 n5 vdd vss obuf_in", text)

    def test_line_fixture_moves_the_load(self):
        ports, gates, text = L.fixture(self.text)
        self.assertEqual(names(text), {"xe", "xc1", "xl", "vt0", "xdn1", "cw_n0", "xbias", "xpad0"})
        self.assertIn("xl n1 n5 vdd vss obuf_in", text)
        self.assertEqual(gates, [f"g{b}" for b in range(9)])
        self.assertNotIn("tap4", ports)

    def test_missing_cell_fails(self):
        with self.assertRaises(SystemExit):
            deck.tap_fixture(self.text.replace("xc3 n2 n3", "xc3 n2 nx"))
        with self.assertRaises(SystemExit):
            deck.tap_fixture(self.text.replace(".subckt master", ".subckt other"))


class FlatCuts(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "master_flat.sp")) as f:
            self.text = f.read()

    def test_line_fixture(self):
        ports, gates, text = L.fixture(self.text)
        lines = text.splitlines()[1:-1]
        self.assertEqual(sorted(ln.split()[0] for ln in lines if ln[0] == "X"),
                         sorted(["X0", "X1", "X2", "X3", "X4", "X5", "X12", "X13", "X15", "X16", "X28"] +
                                [f"X{19 + b}" for b in range(1, 9)]))
        self.assertIn("X12 n5 n1 vss vss", text)
        self.assertIn("vt0 n0 tap0 0", text)
        self.assertIn("C0 n1 vss 2f", text)
        self.assertIn("C1 vss xc1_xa_y 0.5f", text)
        self.assertNotIn("C3 ", text)
        self.assertNotIn("C4 ", text)
        self.assertNotIn("Rfloat0", text)
        self.assertEqual(gates, [f"g{b}" for b in range(9)])
        self.assertNotIn("tap4", ports)

    def test_tap_fixture(self):
        text = deck.tap_fixture(self.text)
        self.assertTrue(text.startswith(".subckt tap_fixture " + " ".join(deck.TAP_PORTS) + "\n"))
        self.assertIn("X12 n5 n4 vss vss", text)
        self.assertIn("vt4 n4 tap4 0", text)
        self.assertIn("C4 n4 vss 4f", text)

    def test_missing_cell_fails(self):
        with self.assertRaises(SystemExit):
            L.fixture(self.text.replace("xc3_", "xq3_"))
        with self.assertRaises(SystemExit):
            L.fixture(self.text.replace(" g5 ", " g9 "))


class Wires(unittest.TestCase):
    def test_top_wires_on_named_nets(self):
        wires = deck.top_wires({"tap0", "clk_r", "nothing"}).splitlines()
        self.assertEqual(sorted(w.split()[0] for w in wires), ["cw_clk_r", "cw_tap0"])
        self.assertTrue(all(w.split()[2] == "0" for w in wires))

    def test_element_nets(self):
        lines = ["* c\n", ".subckt s a b\n", "x1 inner b s\n", ".ends\n", "xd tap0 clk_r pd\n",
                 "+ vbp\n", ".control\n", "let tap4 = 1\n"]
        self.assertEqual(deck.element_nets(lines), {"tap0", "clk_r", "vbp", "pd"})

    def test_top_part_carries_its_wires(self):
        body, nets = L.top_part(("xrxc", "xm", "xpd"))
        wires = {ln.split()[0] for ln in body.splitlines() if ln.startswith("cw_")}
        self.assertEqual(wires, {"cw_clk_r", "cw_tap0", "cw_tap4", "cw_ck4", "cw_ibias"})
        self.assertNotIn("vmaster", body)
        with self.assertRaises(SystemExit):
            L.top_part(("xrxc", "xnone"))

    def test_top_part_lane_supply(self):
        body, nets = L.top_part(("xm", "xs"), supplies={"vslave": "vlane"})
        lines = {ln.split()[0]: ln.split() for ln in body.splitlines()}
        self.assertEqual(lines["xm"][-3:], ["vdd", "0", "master"])
        self.assertEqual(lines["xs"][-3:], ["vlane", "0", "slave"])
        self.assertIn("ibias", lines["xm"])
        self.assertIn("ibias", lines["xs"])
        self.assertIn("cw_ibias", lines)


class Merged(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "mismatch_card.lib")) as f:
            self.cards = f.read()
        self.run_dir = tempfile.mkdtemp()

    def test_flat_block_merged_beside_the_run(self):
        flat = os.path.join(ROOT, "tests", "cases", "units_flat.sp")
        path = deck.merged(flat, "blk", self.run_dir, self.cards)
        self.assertEqual(os.path.dirname(path), self.run_dir)
        with open(path) as f:
            text = f.read()
        with open(flat) as f:
            before = f.read()
        body = L.subckt(text, "blk")[1]
        self.assertLess(len([ln for ln in body if ln.startswith("X")]),
                        len([ln for ln in L.subckt(before, "blk")[1] if ln.startswith("X")]))
        self.assertEqual(L.subckt(text, "blk")[0], L.subckt(before, "blk")[0])

    def test_missing_block_fails(self):
        flat = os.path.join(ROOT, "tests", "cases", "master_flat.sp")
        with self.assertRaises(SystemExit):
            deck.merged(flat, "slave", self.run_dir, self.cards)


class Output(unittest.TestCase):
    SPICE3 = "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\n"

    def test_settled_stepping_passes(self):
        out = self.SPICE3 + "Note: Starting source stepping\nNote: Source stepping completed\nsearch_start_ns = 1.61091\n"
        self.assertEqual(deck.figures_of("mline", 0, out), ["search_start_ns = 1.61091"])

    def test_unsettled_stepping_fails(self):
        out = self.SPICE3 + "Warning: source stepping failed\nsearch_start_ns = 0\n"
        with self.assertRaises(SystemExit):
            deck.figures_of("mline", 0, out)

    def test_failed_measure_fails(self):
        out = "Note: Source stepping completed\n meas tran a0 when v(tap0)=0.6 rise=4 failed!\nx_ns = 1\n"
        with self.assertRaises(SystemExit):
            deck.figures_of("mline", 0, out)

    def test_no_figure_fails(self):
        with self.assertRaises(SystemExit):
            deck.figures_of("mline", 0, "Note: Source stepping completed\n")

    def test_exit_code_fails(self):
        with self.assertRaises(SystemExit):
            deck.figures_of("mline", 1, "x_ns = 1\n")


if __name__ == "__main__":
    unittest.main()
