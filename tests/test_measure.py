# ----------------------------------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ----------------------------------------------------------------------------------------------------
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


# ----------------------------------------------------------------------------------------------------
# Line, match and duty benches
# ----------------------------------------------------------------------------------------------------

class Windows(unittest.TestCase):
    bounds = np.array([0.0, 4e-9, 9e-9, 15e-9])

    def test_known_delays(self):
        t_in = np.array([0.5e-9, 4.5e-9, 9.5e-9])
        t_out = t_in + np.array([1.1e-9, 0.7e-9, 2.3e-9])
        d = m.window_delays(t_in, t_out, self.bounds)
        np.testing.assert_allclose(d, [1.1e-9, 0.7e-9, 2.3e-9], atol=1e-15)

    def test_swapped_edges_fail(self):
        t_in = np.array([0.5e-9, 4.5e-9, 9.5e-9])
        with self.assertRaises(m.MeasureError):
            m.window_delays(t_in + 1e-9, t_in, self.bounds)

    def test_late_or_extra_edge_fails(self):
        t_in = np.array([0.5e-9, 4.5e-9, 9.5e-9])
        late = t_in + np.array([1e-9, 5e-9, 1e-9])        # second output spills into the third window
        with self.assertRaises(m.MeasureError):
            m.window_delays(t_in, late, self.bounds)
        glitch = np.sort(np.append(t_in + 1e-9, 12e-9))   # a spurious output edge
        with self.assertRaises(m.MeasureError):
            m.window_delays(t_in, glitch, self.bounds)


class Bands(unittest.TestCase):
    @staticmethod
    def band(c, scale=1.0):
        return np.array([scale * 100e-9 / (48 * c + f) + 50e-12 for f in range(64)])

    def test_ideal_overlap_is_fifteen(self):
        self.assertAlmostEqual(m.band_overlap(self.band(2), self.band(3)), 15.0, delta=0.3)

    def test_short_band_overlap(self):
        # the faster band 8 % fast: its slowest code lands near the slower band's top
        ov = m.band_overlap(self.band(1), self.band(2, scale=0.92))
        self.assertLess(ov, 8)
        self.assertGreater(ov, 0)

    def test_least_both_orders(self):
        bands = [self.band(c) for c in range(1, 8)]
        bands[4] = self.band(5, scale=0.95)
        ov, k = m.least_overlap(bands)
        self.assertEqual(k, 3)
        rev = [self.band(c) for c in range(1, 8)]
        rev[2] = self.band(3, scale=0.95)
        ov2, k2 = m.least_overlap(rev)
        self.assertEqual(k2, 1)
        self.assertLess(ov, 12)
        self.assertLess(ov2, 12)

    def test_reversals(self):
        d = list(self.band(1))
        self.assertEqual(m.reversals(d), [])
        d[20] = d[19]               # a flat step counts
        d[40] = d[39] + 1e-12       # and a rising one
        self.assertEqual(m.reversals(d), [19, 39])

    def test_garbled_band_fails(self):
        with self.assertRaises(m.MeasureError):
            m.band_overlap(self.band(1)[:60], self.band(2))
        with self.assertRaises(m.MeasureError):
            m.reversals([1e-9, float("nan"), 0.5e-9])


class Clocked(unittest.TestCase):
    def test_cell_delays_known(self):
        t_in = np.arange(10) * T
        d = m.cell_delays(t_in, t_in + 610e-12, 2 * T, 8 * T, T)
        self.assertEqual(d.size, 6)
        self.assertAlmostEqual(float(np.mean(d)), 610e-12, delta=1e-15)

    def test_lost_pulse_fails(self):
        t_in = np.arange(10) * T
        t_out = np.delete(t_in + 610e-12, 5)
        with self.assertRaises(m.MeasureError):
            m.cell_delays(t_in, t_out, 2 * T, 8 * T, 2 * T)

    def test_swapped_fails(self):
        t_in = np.arange(10) * T
        with self.assertRaises(m.MeasureError):
            m.cell_delays(t_in + 610e-12, t_in, 2 * T, 8 * T, T / 2)

    def test_largest_step_both_orders(self):
        table = {150: [640e-12, 650e-12], 151: [636e-12, 646e-12], 152: [628e-12, 643e-12]}
        step, n, col = m.largest_step(table)
        self.assertAlmostEqual(step, 8e-12, delta=1e-16)
        self.assertEqual((n, col), (151, 0))
        table = {150: [650e-12, 640e-12], 151: [646e-12, 636e-12], 152: [643e-12, 628e-12]}
        step, n, col = m.largest_step(table)
        self.assertAlmostEqual(step, 8e-12, delta=1e-16)
        self.assertEqual((n, col), (151, 1))
        # a reversal is a step too
        self.assertAlmostEqual(m.largest_step({60: [1e-9], 61: [1.02e-9]})[0], 20e-12, delta=1e-16)

    def test_largest_step_gaps_fail(self):
        with self.assertRaises(m.MeasureError):
            m.largest_step({150: [1e-9], 152: [0.99e-9]})

    def test_worst_both_orders(self):
        self.assertEqual(m.worst([3.0, -7.0, 5.0]), -7.0)
        self.assertEqual(m.worst([5.0, -7.0, 3.0][::-1]), -7.0)
        self.assertEqual(m.worst([-2.0, 9.0]), 9.0)
        with self.assertRaises(m.MeasureError):
            m.worst([])

    def test_nearest_and_guess(self):
        table = {n: 4 * (30e-12 + 75e-9 / n) for n in (100, 150, 200)}
        self.assertEqual(m.nearest_code(table, 2.5e-9), 150)
        guess = m.lock_guess(table, 2.5e-9)
        self.assertEqual(guess, round(75e-9 / (2.5e-9 / 4 - 30e-12)))
        with self.assertRaises(m.MeasureError):
            m.lock_guess({100: 1e-9, 200: 2e-9}, 2.5e-9)

    def test_quarter_shift(self):
        cells = [[600e-12] * 3, [610e-12] * 3, [620e-12] * 3, [630e-12] * 3]
        self.assertAlmostEqual(m.quarter_shift([620e-12] * 3, cells), 620e-12 - 615e-12, delta=1e-16)
        self.assertAlmostEqual(m.quarter_shift([600e-12], cells), -15e-12, delta=1e-16)
        with self.assertRaises(m.MeasureError):
            m.quarter_shift([600e-12], cells[:3])


class LockSearch(unittest.TestCase):
    def line(self, n):
        return 4 * (30e-12 + 75e-9 / n)

    def search(self, start, line=None):
        line = line or self.line
        delays, n = {}, start
        for _ in range(8):
            delays[n] = line(n)
            lock, n = m.next_code(delays, T)
            if lock is not None:
                return lock, sorted(delays)
        self.fail("no lock code in 8 runs")

    def test_known_lock_from_either_side(self):
        exact = {n: self.line(n) for n in range(48, 400)}
        want = m.nearest_code(exact, T)
        for start in (80, want - 1, want, want + 1, 390):
            lock, runs = self.search(start)
            self.assertEqual(lock, want)
            self.assertLessEqual(len(runs), 4)
        self.assertEqual(len(self.search(want)[1]), 2)

    def test_bracket_picks_the_nearer(self):
        self.assertEqual(m.next_code({150: T + 1e-12, 151: T - 3e-12}, T), (150, None))
        self.assertEqual(m.next_code({151: T - 3e-12, 150: T + 4e-12}, T), (151, None))

    def test_next_code_lies_inside_the_bracket(self):
        lock, n = m.next_code({150: T + 20e-12, 160: T - 20e-12}, T)
        self.assertIsNone(lock)
        self.assertTrue(150 < n < 160)
        lock, n = m.next_code({150: T + 20e-12}, T)
        self.assertIsNone(lock)
        self.assertEqual(n, round(150 * (T + 20e-12) / T))

    def test_clamps(self):
        self.assertEqual(m.next_code({399: T + 1e-12}, T), (399, None))
        self.assertEqual(m.next_code({48: T - 1e-12}, T), (48, None))

    def test_rising_delay_fails(self):
        with self.assertRaises(m.MeasureError):
            m.next_code({150: T - 10e-12, 160: T + 10e-12}, T)
        with self.assertRaises(m.MeasureError):
            m.next_code({}, T)
        with self.assertRaises(m.MeasureError):
            m.next_code({150: float("nan")}, T)


class Duty(unittest.TestCase):
    def test_known_duty_and_swap(self):
        t, v = ramp_clock([1e-9 + k * T for k in range(8)], [1e-9 + k * T + 0.46 * T for k in range(8)], 22e-9)
        r = m.crossings(t, v, 0.6, True)
        f = m.crossings(t, v, 0.6, False)
        self.assertAlmostEqual(m.duty_pct(r, f, 0, 22e-9), 46.0, delta=0.1)
        self.assertAlmostEqual(m.duty_pct(f, r, 0, 22e-9), 54.0, delta=0.1)

    def test_missing_edge_fails(self):
        r = np.arange(6) * T
        f = np.delete(r + T / 2, 2)
        with self.assertRaises(m.MeasureError):
            m.duty_pct(r, f, 0, 6 * T)
        with self.assertRaises(m.MeasureError):
            m.duty_pct(r[:1], f, 0, 6 * T)


if __name__ == "__main__":
    unittest.main()
