# ----------------------------------------------------------------------------------------------------
# test_unit_draws.py  Current spreads of the unit draw check
# ----------------------------------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import unit_draws  # noqa: E402


def log(spread):
    """Branch currents alternating about each group's mean by spread (a fraction), as ngspice prints them."""
    lines = []
    for g, group in enumerate(unit_draws.GROUPS):
        mean = -(g + 1) * 1e-6
        for k in range(unit_draws.COPIES):
            lines.append(f"v{group}{k}#branch = {mean * (1 + spread[group] * (-1) ** k):.9e}")
    return "\n".join(["vdd#branch = -1.0e-3"] + lines[::-1]) + "\n"


class Spreads(unittest.TestCase):
    def test_known_spreads(self):
        spread = {"single": 0.04, "separate": 0.006, "kit": 0.03, "units": 0.002}
        found = unit_draws.spreads(log(spread))
        n = unit_draws.COPIES
        for g, group in enumerate(unit_draws.GROUPS):
            mean, sigma = found[group]
            self.assertAlmostEqual(mean, -(g + 1) * 1e-6, delta=1e-12)
            self.assertAlmostEqual(sigma, spread[group] * (n / (n - 1)) ** 0.5, delta=1e-6)

    def test_missing_or_garbled_fails(self):
        text = log(dict.fromkeys(unit_draws.GROUPS, 0.01))
        with self.assertRaises(SystemExit):
            unit_draws.spreads(text.replace("vunits7#branch", "vother7#branch"))
        with self.assertRaises(SystemExit):
            unit_draws.spreads(text.replace("vkit3#branch = ", "vkit3#branch = x"))
        with self.assertRaises(SystemExit):
            unit_draws.spreads("")


if __name__ == "__main__":
    unittest.main()
