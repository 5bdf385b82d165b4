"""Tests of model/measure.py on signals with known answers, swapped edges and garbled input."""
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure as m  # noqa: E402
import codes  # noqa: E402

T = 2.5e-9


def ramp_clock(edges_up, edges_dn, t_end, tr=100e-12, dt=2e-12, vdd=1.2):
    """A clock with linear ramps of duration tr starting at the given times."""
    t = np.arange(0, t_end, dt)
    v = np.zeros_like(t)
    ev = sorted([(x, 1) for x in edges_up] + [(x, 0) for x in edges_dn])
    level = 0.0
    for k, (x, up) in enumerate(ev):
        seg = (t >= x)
        ramp = np.clip((t - x) / tr, 0, 1)
        v = np.where(seg, (ramp if up else 1 - ramp) * vdd, v)
    return t, v


class Crossings(unittest.TestCase):
    def test_ramp_midpoint(self):
        t, v = ramp_clock([1e-9], [3e-9], 5e-9)
        up = m.crossings(t, v, 0.6, rising=True)
        dn = m.crossings(t, v, 0.6, rising=False)
        self.assertEqual(len(up), 1)
        self.assertEqual(len(dn), 1)
        self.assertAlmostEqual(up[0], 1.05e-9, delta=0.5e-12)
        self.assertAlmostEqual(dn[0], 3.05e-9, delta=0.5e-12)


class Quarter(unittest.TestCase):
    def edges(self, err):
        t_in = np.arange(40) * T + 1e-9
        t_out = t_in + T / 4 + err
        return t_in, t_out

    def test_known_error_both_signs(self):
        for err in (+7e-12, -4e-12):
            t_in, t_out = self.edges(err)
            q, d = m.quarter_error(t_in, t_out, T, t_end=t_in[-1] + T)
            self.assertAlmostEqual(q, err, delta=0.05e-12)
            self.assertEqual(len(d), 16)

    def test_factor_two_is_caught(self):
        t_in, t_out = self.edges(0)
        t_out2 = t_in + T / 2 * 0.9  # a half-period cell: must read as a large error, not a quarter
        q, _ = m.quarter_error(t_in, t_out2, T, t_end=t_in[-1] + T)
        self.assertGreater(q, 300e-12)

    def test_swapped_edges_fail(self):
        t_in, t_out = self.edges(5e-12)
        with self.assertRaises(m.MeasureError):
            m.quarter_error(t_out, t_in, T, t_end=t_in[-1] + T)

    def test_missing_edges_fail(self):
        t_in, t_out = self.edges(0)
        with self.assertRaises(m.MeasureError):
            m.quarter_error(t_in, t_out[:5], T, t_end=t_in[-1] + T)
        with self.assertRaises(m.MeasureError):
            m.quarter_error(t_in[:10], t_out, T, t_end=t_in[-1] + T)


class LineDelay(unittest.TestCase):
    def check(self, d, jitter):
        t0 = np.arange(12) * T + 1e-9 + jitter
        t4 = t0 + d - jitter + np.array([0, 1e-12, -1e-12] * 4)
        got, _ = m.line_delay(t0[6:10], t4, T, quiet_delay=d * 1.1)
        self.assertAlmostEqual(got, d, delta=2e-12)

    def test_known_delays(self):
        jitter = np.array([0, 2e-12, -2e-12] * 4)
        for d in (2.0e-9, 2.5e-9 - 1e-12, 2.5e-9 + 1e-12, 3.3e-9, 5.1e-9):
            self.check(d, jitter)

    def test_quiet_delay_sets_the_count(self):
        t0 = np.arange(12) * T + 1e-9
        got, phase = m.line_delay(t0[6:10], t0 + 3.0e-9, T, quiet_delay=2.9e-9)
        self.assertAlmostEqual(got, 3.0e-9, delta=1e-15)
        self.assertAlmostEqual(phase, 0.5e-9, delta=1e-15)

    def test_missing_output_fails(self):
        t0 = np.arange(12) * T + 1e-9
        with self.assertRaises(m.MeasureError):
            m.line_delay(t0[6:10], (t0 + 1e-9)[:7], T, quiet_delay=1e-9)


class Dither(unittest.TestCase):
    def test_pp_both_orders(self):
        t_ref = np.arange(40) * T
        wobble = np.array([0, 3e-12, -2e-12, 9e-12] * 10)
        self.assertAlmostEqual(m.dither_pp(t_ref, t_ref + 1e-9 + wobble, T, t_ref[-1] + T), 11e-12, delta=1e-15)
        self.assertAlmostEqual(m.dither_pp(t_ref, t_ref + 1e-9 + wobble[::-1], T, t_ref[-1] + T), 11e-12,
                               delta=1e-15)


class Power(unittest.TestCase):
    def test_constant_current(self):
        t = np.linspace(0, 10e-9, 1001)
        i = -np.full_like(t, 1e-3)  # the source delivers 1 mA
        self.assertAlmostEqual(m.mean_power(t, i, 1.2, 2e-9, 8e-9), 1.2e-3, delta=1e-9)

    def test_window_outside_fails(self):
        t = np.linspace(0, 10e-9, 11)
        with self.assertRaises(m.MeasureError):
            m.mean_power(t, -np.ones_like(t), 1.2, 2e-9, 12e-9)


class Codes(unittest.TestCase):
    def test_code_weights(self):
        t = np.array([0.0, 1.0])
        bits = [(w, np.array([1.2, 1.2]) if w in (8, 192) else np.zeros(2)) for w in m.WEIGHTS]
        self.assertEqual(list(m.code_at(t, bits, [0.5], 0.6)), [200])

    def test_settle(self):
        codes = [188, 190, 192, 194, 196, 198, 200, 201, 200, 201] + [200, 201] * 10
        self.assertEqual(m.settle_cycles(codes), 6)
        self.assertEqual(m.settle_cycles([200, 201] * 10), 0)
        # a late excursion counts: the code must stay in the band for good
        self.assertEqual(m.settle_cycles([200] * 5 + [190] + [200] * 20), 6)
        with self.assertRaises(m.MeasureError):
            m.settle_cycles([200] * 10)


class CodeSplit(unittest.TestCase):
    def test_every_code(self):
        for n in range(48, 400):
            c, f = codes.split(n)
            self.assertEqual(48 * c + f, n)
            self.assertTrue(1 <= c <= 7 and 0 <= f <= 63)
            self.assertEqual(sum(w * b for w, b in zip(codes.WEIGHTS, codes.bits(n))), n)
        self.assertEqual(codes.split(64), (1, 16))
        self.assertEqual(codes.split(399), (7, 63))

    def test_outside_fails(self):
        for n in (47, 400):
            with self.assertRaises(ValueError):
                codes.split(n)


class Files(unittest.TestCase):
    def test_garbled_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(os.path.join(HERE, "cases", "garbled.wrdata"), ["a"])

    def test_missing_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_wrdata(os.path.join(HERE, "cases", "no_such_file.wrdata"), ["a"])

    def test_good_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".wrdata", delete=False) as f:
            for k in range(5):
                f.write(f"{k*1e-9} {k*0.1} {k*1e-9} {1.2-k*0.1}\n")
        d = m.read_wrdata(f.name, ["a", "b"])
        os.unlink(f.name)
        self.assertAlmostEqual(d["b"][2], 1.0)
        self.assertEqual(len(d["time"]), 5)


if __name__ == "__main__":
    unittest.main()
