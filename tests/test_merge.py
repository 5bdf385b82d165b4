# ----------------------------------------------------------------------------------------------------
# test_merge.py  Parallel devices of an extraction merged
# ----------------------------------------------------------------------------------------------------
import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402


def sigma(card_line, units):
    """The value of a units cell's .param sigma line at a given units."""
    expr = card_line.split("=", 1)[1].strip("'")
    return eval(expr.replace("sqrt", "math.sqrt"), {"math": math, "units": units})


class Merge(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "tests", "cases", "units_flat.sp")) as f:
            self.text = f.read()
        with open(os.path.join(ROOT, "tests", "cases", "mismatch_card.lib")) as f:
            self.cards = f.read()

    def devices(self, text):
        return {ln.split()[0]: ln for ln in text.split(".subckt blk ")[1].splitlines() if ln.startswith("X")}

    def test_units_become_one_device(self):
        text, count, merged = merge.merge("blk", self.text, self.cards)
        self.assertEqual((count, merged), (4, 2))
        units = self.devices(text)["X0"].split()
        self.assertEqual(units[1:6], ["s", "vbp", "vdd", "vdd", "blk_units_sg13_lv_pmos"])
        params = dict(w.split("=") for w in units[6:])
        self.assertEqual(params["units"], "3")
        self.assertNotIn("m", params)
        self.assertAlmostEqual(float(params["ad"]), 50e-15 / 1, delta=1e-18)
        self.assertAlmostEqual(float(params["as"]), 40e-15, delta=1e-18)
        self.assertAlmostEqual(float(params["pd"]), 1e-6, delta=1e-12)

    def test_other_elements_kept(self):
        text, _, _ = merge.merge("blk", self.text, self.cards)
        for line in ("X4 b vbp vss rppd l=39.5u w=0.5u", "C0 a b 2f", "C1 s vss 1f"):
            self.assertIn(line, text)
        single = self.devices(text)["X1"].split()
        self.assertEqual(single[5], "sg13_lv_pmos")
        self.assertIn("m=1", single)

    def test_units_cell_divides_size_sigmas(self):
        text, _, _ = merge.merge("blk", self.text, self.cards)
        cell = text.split(".subckt blk_units_sg13_lv_pmos ")[1].split(".ends blk_units_sg13_lv_pmos")[0]
        head, *body = cell.strip().splitlines()
        self.assertEqual(head.split()[:5], ["d", "g", "s", "b", "units=1"])
        self.assertNotIn("m=1", head.split())
        self.assertIn("pre_layout=1", head.split())
        sigmas = {ln.split()[1].split("=")[0]: ln.split(None, 1)[1] for ln in body if ln.startswith(".param")}
        self.assertEqual(sorted(sigmas), ["lv_pmos_dl_mm", "lv_pmos_dw_mm"])
        self.assertAlmostEqual(sigma(sigmas["lv_pmos_dw_mm"], 16), 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(sigma(sigmas["lv_pmos_dl_mm"], 9), 1e-9, delta=1e-15)
        device = [ln for ln in body if ln.startswith("X")][0].split()
        self.assertEqual(device[1:6], ["d", "g", "s", "b", "sg13_lv_pmos"])
        self.assertIn("m=units", device)
        self.assertIn("as=as", device)

    def test_kit_cards(self):
        line, sigmas = merge.kit_draws(merge.read_cards(), "sg13_lv_pmos")
        self.assertEqual(line[:4], ["d", "g", "s", "b"])
        self.assertEqual(sigmas, {"sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9})
        _, sigmas = merge.kit_draws(merge.read_cards(), "sg13_lv_nmos")
        self.assertEqual(sigmas, {"sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9})

    def test_bad_cards_fail(self):
        with self.assertRaises(SystemExit):
            merge.kit_draws(self.cards, "sg13_lv_nmos")
        with self.assertRaises(SystemExit):
            merge.kit_draws(self.cards, "sg13_hv_pmos")
        with self.assertRaises(SystemExit):
            merge.kit_draws(self.cards.replace("/sqrt(m*l*w*1e12)", "/sqrt(l*w*1e12)"), "sg13_lv_pmos")
        with self.assertRaises(SystemExit):
            merge.kit_draws(self.cards.replace("l='agauss(l, lv_pmos_dl_mm", "l='agauss(w, lv_pmos_dl_mm"),
                            "sg13_lv_pmos")
        with self.assertRaises(SystemExit):
            merge.kit_draws(self.cards.replace(".param lv_pmos_dl_mm     = 3n", ""), "sg13_lv_pmos")
        with self.assertRaises(SystemExit):
            merge.read_cards(os.path.join(ROOT, "tests", "cases"))

    def test_bad_input_fails(self):
        with self.assertRaises(SystemExit):
            merge.merge("other", self.text, self.cards)
        with self.assertRaises(SystemExit):
            merge.merge("blk", self.text.replace(".ends blk", ""), self.cards)
        with self.assertRaises(SystemExit):
            merge.merge("blk", self.text.replace("w=0.4u", "w=0.4u m=2"), self.cards)


if __name__ == "__main__":
    unittest.main()
