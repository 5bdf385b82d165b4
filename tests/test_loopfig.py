# ----------------------------------------------------------------------------------------------------
# test_loopfig.py  Known answers for the loop bench's figures
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import loopfig as lf  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

T = 2.5e-9


def clock(n, t0=1e-9, period=T):
    return t0 + period * np.arange(n)


# ----------------------------------------------------------------------------------------------------
# Line points
# ----------------------------------------------------------------------------------------------------
class Phase(unittest.TestCase):
    def test_known_phase(self):
        t_in = clock(20)
        ph, spread = lf.window_phase(t_in, t_in + 0.7e-9, 5e-9, 40e-9, T)
        self.assertAlmostEqual(ph, 0.7e-9, delta=1e-15)
        self.assertLess(spread, 1e-15)

    def test_delay_beyond_a_period(self):
        t_in = clock(20)
        ph, _ = lf.window_phase(t_in, t_in + 3.1e-9, 10e-9, 45e-9, T)
        self.assertAlmostEqual(ph, 0.6e-9, delta=1e-15)
        self.assertAlmostEqual(lf.unwrap(ph, 2.9e-9, T), 3.1e-9, delta=1e-15)
        self.assertAlmostEqual(lf.unwrap(ph, 0.9e-9, T), 0.6e-9, delta=1e-15)

    def test_right_at_one_period(self):
        t_in = clock(20)
        out = t_in + T + np.array([1e-12, -1e-12] * 10)
        ph, _ = lf.window_phase(t_in, out, 10e-9, 45e-9, T)
        self.assertAlmostEqual(lf.unwrap(ph, T, T), T, delta=1e-15)

    def test_missing_input_edge_fails(self):
        t_in = np.delete(clock(20), 8)
        with self.assertRaises(MeasureError):
            lf.window_phase(t_in, clock(20) + 0.7e-9, 5e-9, 40e-9, T)

    def test_wandering_phase_fails(self):
        t_in = clock(20)
        with self.assertRaises(MeasureError):
            lf.window_phase(t_in, t_in + np.linspace(0.2e-9, 1.2e-9, 20), 5e-9, 45e-9, T)

    def test_too_few_edges_fails(self):
        t_in = clock(20)
        with self.assertRaises(MeasureError):
            lf.window_phase(t_in, t_in + 0.7e-9, 5e-9, 6e-9, T)


class Segments(unittest.TestCase):
    def test_stepped_line(self):
        # four codes, 20 ns each, delays rising through one period and beyond
        delays = [1.3e-9, 2.2e-9, 2.9e-9, 3.6e-9]
        t_in = clock(40, t0=0.25e-9)
        takes = np.array([0.0, 20e-9, 40e-9, 60e-9]) + 0.4e-9
        out = []
        for ti in t_in:
            k = np.searchsorted(takes, ti, side="right") - 1
            out.append(ti + delays[max(k, 0)])
        got, spread = lf.segment_delays(t_in, np.sort(out), takes, 80e-9, T, first_delay=1.25e-9,
                                        settle=6e-9)
        np.testing.assert_allclose(got, delays, atol=1e-15)

    def test_lost_pulses_end_a_partial_run(self):
        t_in = clock(40, t0=0.25e-9)
        takes = np.array([0.4e-9, 20.4e-9, 40.4e-9])
        out = np.concatenate([t_in[t_in < 20.4e-9] + 1.3e-9, t_in[(t_in > 20.4e-9) & (t_in < 40e-9)] + 1.5e-9])
        got, _ = lf.segment_delays(t_in, out, takes, 60e-9, T, 1.25e-9, settle=6e-9, partial=True)
        np.testing.assert_allclose(got, [1.3e-9, 1.5e-9], atol=1e-15)
        with self.assertRaises(MeasureError):
            lf.segment_delays(t_in, out, takes, 60e-9, T, 1.25e-9, settle=6e-9)

    def test_wrong_first_delay_shifts_all(self):
        t_in = clock(40, t0=0.25e-9)
        takes = np.array([0.4e-9, 20.4e-9])
        out = t_in + 1.3e-9
        got, _ = lf.segment_delays(t_in, out, takes, 40e-9, T, first_delay=3.6e-9, settle=6e-9)
        self.assertAlmostEqual(got[0], 3.8e-9, delta=1e-15)


class Fit(unittest.TestCase):
    def points(self, a=0.2e-9, b=480e-9, codes=(190, 200, 207, 214, 221)):
        return {n: a + b / n for n in codes}

    def test_known_coefficients(self):
        fit = lf.LineFit(self.points())
        a, b = fit.coefficients(4)
        self.assertAlmostEqual(a, 0.2e-9, delta=1e-15)
        self.assertAlmostEqual(b, 480e-9, delta=1e-13)
        self.assertLess(fit.residual(), 1e-15)

    def test_bands_fitted_apart(self):
        pts = {n: 0.2e-9 + 480e-9 / n for n in (196, 200, 204)}          # band 3
        pts.update({n: 0.25e-9 + 480e-9 / n for n in (208, 214, 220)})   # band 4, 50 ps slower
        fit = lf.LineFit(pts)
        self.assertAlmostEqual(fit.delay_of_n(200), 0.2e-9 + 480e-9 / 200, delta=1e-15)
        self.assertAlmostEqual(fit.delay_of_n(214), 0.25e-9 + 480e-9 / 214, delta=1e-15)
        self.assertAlmostEqual(fit.delay(4, 0), 0.25e-9 + 480e-9 / 192, delta=1e-15)

    def test_lock_code(self):
        fit = lf.LineFit(self.points())
        # 0.2 + 480/N = 2.5 ns at N = 208.7
        self.assertEqual(fit.lock_code(T), 209)
        self.assertEqual(lf.lock_estimate(self.points(), T), 209)

    def test_not_bracketed_fails(self):
        fit = lf.LineFit(self.points(codes=(150, 160, 170)))
        with self.assertRaises(MeasureError):
            fit.lock_code(T)
        with self.assertRaises(MeasureError):
            lf.lock_estimate(self.points(codes=(150, 160, 170)), T)

    def test_rising_delay_fails(self):
        with self.assertRaises(MeasureError):
            lf.LineFit({200: 2.0e-9, 210: 2.4e-9})
        with self.assertRaises(MeasureError):
            lf.lock_estimate({150: 3.0e-9, 200: 2.0e-9, 250: 2.6e-9}, T)

    def test_garbled_points_fail(self):
        with self.assertRaises(MeasureError):
            lf.LineFit({200: float("nan"), 210: 2.4e-9})
        with self.assertRaises(MeasureError):
            lf.LineFit({20: 2.0e-9, 210: 2.4e-9})
        with self.assertRaises(MeasureError):
            lf.LineFit({210: 2.4e-9})


# ----------------------------------------------------------------------------------------------------
# Codes per logic cycle
# ----------------------------------------------------------------------------------------------------
class Sign(unittest.TestCase):
    # preset 3 above lock 207: held while the first clean word comes, down with a latency overshoot,
    # then back up one step a fresh word
    settle = [368] * 3 + [210, 210, 210, 210, 209, 208, 207, 206, 205, 204, 205, 205, 205]

    def test_settling_is_right(self):
        flag, judged = lf.right_sign(self.settle, 3, 207)
        self.assertEqual(flag, 1)
        self.assertEqual([j[1] for j in judged], [210, 209, 208, 207, 206, 205, 204])

    def test_inverted_detector_is_wrong(self):
        up = [368] * 3 + [210, 210, 210, 210, 211, 212, 213, 214, 215, 216, 217]
        flag, judged = lf.right_sign(up, 3, 207)
        self.assertEqual(flag, 0)
        self.assertFalse(judged[0][3])

    def test_step_away_after_settling_is_wrong(self):
        codes = [207] * 4 + [207, 207, 206, 205, 204, 203, 202, 201, 200, 199]
        flag, _ = lf.right_sign(codes, 3, 207)
        self.assertEqual(flag, 0)

    def test_no_step_is_not_right(self):
        self.assertEqual(lf.right_sign([210] * 14, 0, 207)[0], 0)

    def test_from_below(self):
        codes = [204, 204, 204, 204, 205, 206, 207, 208, 209, 210, 209, 209]
        self.assertEqual(lf.right_sign(codes, 0, 207)[0], 1)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            lf.right_sign([210] * 8, 0, 207)

    def test_preset_index(self):
        times = np.arange(10) * 10e-9
        codes = [368, 210, 368, 320, 320, 210, 210, 209, 208, 207]
        self.assertEqual(lf.preset_index(codes, times, 210, 25e-9), 5)
        with self.assertRaises(MeasureError):
            lf.preset_index(codes, times, 211, 25e-9)


class Settle(unittest.TestCase):
    def test_known_cycles(self):
        codes = [210, 210, 210, 210, 209, 208, 207, 206, 205, 204] + [205] * 4 + [206] * 4 + \
                [207] * 4 + [208] * 4 + [207] * 4
        # final 207.5 from the last eight; 206 is last outside 206.5..208.5 at cycle 17
        self.assertEqual(lf.settle_cycles(codes), 18)

    def test_settled_from_start(self):
        self.assertEqual(lf.settle_cycles([207, 208] * 10), 0)

    def test_unsettled_end_fails(self):
        with self.assertRaises(MeasureError):
            lf.settle_cycles([210] * 12 + [200, 210, 210, 210])
        with self.assertRaises(MeasureError):
            lf.settle_cycles([207] * 10)

    def test_error_both_orders(self):
        self.assertAlmostEqual(lf.settle_error_pct(24, 20), 20.0)
        self.assertAlmostEqual(lf.settle_error_pct(20, 24), 100.0 * 4 / 24)
        self.assertEqual(lf.settle_error_pct(20, 20), 0.0)
        with self.assertRaises(MeasureError):
            lf.settle_error_pct(3, 0)


class Final(unittest.TestCase):
    def test_offset_both_orders(self):
        transistor = [194] * 10 + [184, 185] * 4
        model = [194] * 10 + [182] * 8
        self.assertAlmostEqual(lf.final_code(transistor) - lf.final_code(model), 2.5)
        self.assertAlmostEqual(lf.final_code(model) - lf.final_code(transistor), -2.5)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            lf.final_code([182] * 7)
        with self.assertRaises(MeasureError):
            lf.final_code([182] * 7 + [float("nan")])


# ----------------------------------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------------------------------
class Lock(unittest.TestCase):
    t = np.linspace(0, 100e-9, 1001)

    def level(self, t_rise, t_fall=None):
        high = self.t >= t_rise
        if t_fall is not None:
            high &= self.t < t_fall
        return np.where(high, 1.2, 0.0)

    def test_first_locked_cycle(self):
        lock = [0, 0, 0, 0, 0, 0, 0, 1.2, 1.2]
        self.assertEqual(lf.first_locked_cycle(lock, 2, 0.6), 5)
        self.assertEqual(lf.first_locked_cycle(lock, 7, 0.6), 0)

    def test_never_locked_fails(self):
        with self.assertRaises(MeasureError):
            lf.first_locked_cycle([0.0] * 12, 3, 0.6)
        with self.assertRaises(MeasureError):
            lf.first_locked_cycle([0.0] * 4, 4, 0.6)

    def test_window_in_lock(self):
        lf.in_lock(self.t, self.level(40e-9), self.level(200e-9), 50e-9, 100e-9, 0.6)

    def test_lock_rising_late_fails(self):
        with self.assertRaises(MeasureError):
            lf.in_lock(self.t, self.level(60e-9), self.level(200e-9), 50e-9, 100e-9, 0.6)

    def test_lock_dropping_in_window_fails(self):
        with self.assertRaises(MeasureError):
            lf.in_lock(self.t, self.level(40e-9, 80e-9), self.level(200e-9), 50e-9, 100e-9, 0.6)

    def test_fail_in_window_fails(self):
        with self.assertRaises(MeasureError):
            lf.in_lock(self.t, self.level(40e-9), self.level(99e-9), 50e-9, 100e-9, 0.6)

    def test_window_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            lf.in_lock(self.t, self.level(0), self.level(200e-9), 50e-9, 110e-9, 0.6)

    def test_window_mean(self):
        v = 0.5 + 0.001 * self.t / 1e-9
        self.assertAlmostEqual(lf.window_mean(self.t, v, 20e-9, 60e-9), 0.54, delta=1e-9)
        self.assertAlmostEqual(lf.window_mean(self.t, v, 60e-9, 100e-9) - lf.window_mean(self.t, v, 20e-9, 60e-9),
                               0.04, delta=1e-9)
        with self.assertRaises(MeasureError):
            lf.window_mean(self.t, v, 60e-9, 120e-9)


# ----------------------------------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------------------------------
class Count(unittest.TestCase):
    def test_divider(self):
        clk = clock(41)
        ck4 = clk[2::4] + 0.4e-9
        self.assertEqual(lf.divider_count(clk, ck4)[0], 1)

    def test_divider_extra_edge(self):
        clk = clock(41)
        ck4 = np.sort(np.append(clk[2::4] + 0.4e-9, clk[13] + 0.4e-9))
        flag, counts = lf.divider_count(clk, ck4)
        self.assertEqual(flag, 0)
        self.assertIn(1, list(counts))

    def words(self, r, offset, cycles=8):
        last = np.arange(cycles) * 4 + 7
        return np.array([r[j - offset - 3:j - offset + 1] for j in last]), last

    def test_words_aligned(self):
        rng = np.random.default_rng(5)
        r = rng.integers(0, 2, 60)
        w, last = self.words(r, 2)
        flag, fits, informative = lf.word_count(w, r, last)
        self.assertEqual(flag, 1)
        self.assertEqual(fits, [2])
        self.assertTrue(informative)

    def test_dropped_decision(self):
        rng = np.random.default_rng(6)
        r = rng.integers(0, 2, 60)
        w, last = self.words(r, 1)
        w[5] = np.roll(w[5], 1)      # one word shifted by a decision: one dropped, one taken twice
        w[5][0] = 1 - w[5][1]
        self.assertEqual(lf.word_count(w, r, last)[0], 0)

    def test_garbled_words_fail(self):
        r = np.zeros(60, int)
        w, last = self.words(r, 0)
        w[2][1] = 2
        with self.assertRaises(MeasureError):
            lf.word_count(w, r, last)
        with self.assertRaises(MeasureError):
            lf.word_count(w[:, :3], r, last)


# ----------------------------------------------------------------------------------------------------
# Code update
# ----------------------------------------------------------------------------------------------------
class Update(unittest.TestCase):
    keys = ("t_in", "t_out", "takes", "codes", "free", "steady", "max_delay", "cycle")

    def setUp(self):
        with open(os.path.join(HERE, "cases", "carry_update.json")) as f:
            self.case = json.load(f)

    def run_case(self, **change):
        args = [np.array(self.case[k]) if isinstance(self.case[k], list) else self.case[k] for k in self.keys]
        for k, v in change.items():
            args[self.keys.index(k)] = v
        return lf.update_errors(*args)

    def test_known_answer(self):
        r = self.run_case()
        want = self.case["expect"]
        self.assertAlmostEqual(r["after_guard"], want["after_guard"], delta=1e-15)
        self.assertAlmostEqual(r["in_flight"], want["in_flight"], delta=1e-15)
        for c, e in want["by_cycle"].items():
            self.assertAlmostEqual(r["by_cycle"][int(c)], e, delta=1e-15)
        self.assertAlmostEqual(r["mean"][207], 620e-12, delta=1e-15)
        self.assertAlmostEqual(r["mean"][208], 608e-12, delta=1e-15)

    def test_later_guard_leaves_the_late_edge_out(self):
        cycle = self.case["cycle"]
        r = self.run_case(free=np.array(self.case["free"]) + 0.9 * cycle)
        self.assertLess(r["after_guard"], 1e-15)
        # 630 ps against the span 608..620 ps, now a window edge
        self.assertAlmostEqual(r["by_cycle"][1], 10e-12, delta=1e-15)

    def test_swapped_edges_fail(self):
        with self.assertRaises(MeasureError):
            self.run_case(t_in=np.array(self.case["t_out"]), t_out=np.array(self.case["t_in"]))

    def test_missing_output_edges_fail(self):
        with self.assertRaises(MeasureError):
            self.run_case(t_out=np.array([]))

    def test_one_code_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case(codes=np.full(len(self.case["codes"]), 207))

    def test_missing_take_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case(takes=np.array(self.case["takes"][:-1]))

    def test_steady_before_guard_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case(steady=np.array(self.case["free"]) - 1e-9)


class Kick(unittest.TestCase):
    steps = 10e-9 + 40e-9 * np.arange(4)

    def edges(self, kick):
        t_in = clock(64, t0=1.3e-9, period=T * (1 + 1 / 64))
        d = np.full(t_in.size, 600e-12)
        k = int(np.searchsorted(t_in, self.steps[2]))
        d[k] += kick
        return t_in, t_in + d

    def test_known_answer(self):
        t_in, t_out = self.edges(-18e-12)
        err, mean, spread = lf.kick_error(t_in, t_out, self.steps, 20e-9, T / 2)
        self.assertAlmostEqual(err, 18e-12, delta=1e-15)
        self.assertAlmostEqual(mean, 600e-12, delta=1e-15)
        self.assertLess(spread, 1e-15)

    def test_swapped_edges_fail(self):
        t_in, t_out = self.edges(0.0)
        with self.assertRaises(MeasureError):
            lf.kick_error(t_out, t_in, self.steps, 20e-9, T / 2)

    def test_missing_steps_fail(self):
        t_in, t_out = self.edges(0.0)
        with self.assertRaises(MeasureError):
            lf.kick_error(t_in, t_out, self.steps[:1], 20e-9, T / 2)
        with self.assertRaises(MeasureError):
            lf.kick_error(t_in, np.array([]), self.steps, 20e-9, T / 2)


# ----------------------------------------------------------------------------------------------------
# Power and files
# ----------------------------------------------------------------------------------------------------
class Power(unittest.TestCase):
    def test_blocks_add_up(self):
        t = np.linspace(0, 20e-9, 2001)
        each, total = lf.block_power(t, {"master": -np.full_like(t, 0.5e-3), "slave": -np.full_like(t, 0.2e-3)},
                                     1.2, 5e-9, 15e-9)
        self.assertAlmostEqual(each["master"], 0.6e-3, delta=1e-12)
        self.assertAlmostEqual(total, 0.84e-3, delta=1e-12)

    def test_no_supply_fails(self):
        with self.assertRaises(MeasureError):
            lf.block_power(np.linspace(0, 1e-9, 3), {}, 1.2, 0, 1e-9)


class Files(unittest.TestCase):
    def test_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata(os.path.join(HERE, "cases", "garbled.wrdata"), ["tap0"])


if __name__ == "__main__":
    unittest.main()
