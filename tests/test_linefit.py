# ----------------------------------------------------------------------------------------------------
# test_linefit.py  Line table writer and chain delay extraction
# ----------------------------------------------------------------------------------------------------
import json
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import linefit as lf  # noqa: E402
import measure  # noqa: E402

T = 2.5e-9
EXTRACTED = os.path.join(HERE, "cases", "master_flat.sp")
SCHEMATIC = os.path.join(HERE, "cases", "master_cut.sp")
PD = {"offset_ps": 0.8, "windows": [{"period_ps": 2575.0, "late_window_ps": 1150.0, "is": "flip"},
                                    {"period_ps": 4727.123, "late_window_ps": 2600.0, "is": "flip"}]}


def chain_edges(delay, period=T, cycles=12, cells=(0.26, 0.25, 0.24, 0.25), start=1e-9):
    """Rising edges at tap0, n1, n2, n3, tap4 of a line of four cells of the given delay shares."""
    t0 = start + period * np.arange(cycles)
    edges = [t0]
    t = t0
    for share in cells:
        t = t + share * delay
        edges.append(t)
    return edges


def synthetic_points():
    return {n: 600e-9 / n + 0.2e-9 for n in (48, 60, 70, 100, 110, 130, 150, 170, 200, 210, 250, 260,
                                             300, 320, 350, 399)}


# ---- chain delays ----------------------------------------------------------------------------------

class Chain(unittest.TestCase):
    def test_known_delays(self):
        for d in (0.6 * T, 0.98 * T, T, 1.03 * T, 1.45 * T):
            edges = chain_edges(d)
            got = lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
            self.assertAlmostEqual(got, d, delta=0.01e-12)

    def test_near_one_period_not_wrapped(self):
        # a line just over and just under one period must not read as a small delay or two periods
        for d in (T - 1e-12, T + 1e-12):
            got = lf.steady_delay(chain_edges(d), T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
            self.assertAlmostEqual(got, d, delta=0.01e-12)

    def test_factor_two(self):
        got = lf.steady_delay(chain_edges(2 * 0.7 * T), T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)
        self.assertAlmostEqual(got, 1.4 * T, delta=0.01e-12)
        self.assertGreater(abs(got - 0.7 * T), 0.5 * T)

    def test_swapped_taps_fail(self):
        edges = chain_edges(0.8 * T)
        edges[0], edges[4] = edges[4], edges[0]
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_missing_edge_fails(self):
        edges = chain_edges(T)
        edges[2] = np.delete(edges[2], 5)
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_drift_fails(self):
        edges = chain_edges(T)
        edges[4] = edges[4] + np.arange(edges[4].size) * 0.03 * T
        with self.assertRaises(lf.FitError):
            lf.steady_delay(edges, T, 1e-9 + 3.5 * T, 1e-9 + 6.5 * T)

    def test_empty_window_fails(self):
        with self.assertRaises(lf.FitError):
            lf.steady_delay(chain_edges(T), T, 1.0, 2.0)

    def test_garbled_wrdata_fails(self):
        path = os.path.join(HERE, "cases", "garbled.wrdata")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(path, lf.CHAIN)


# ---- detector flip -----------------------------------------------------------------------------------

class Flip(unittest.TestCase):
    def test_offset_both_orders(self):
        skews = np.linspace(25e-12, -25e-12, 41)
        runs = [(s, int(s > 3e-12)) for s in skews]
        for r in (runs, runs[::-1]):
            flip, half = lf.bracket_flip(r)
            self.assertAlmostEqual(flip, 3e-12, delta=0.7e-12)
            self.assertLess(half, 1e-12)

    def test_window_sign(self):
        # late below the window edge, early above it: the flip is found either way round
        skews = np.linspace(0.9e-9, 1.4e-9, 41)
        flip, _ = lf.bracket_flip([(s, int(s < 1.15e-9)) for s in skews])
        self.assertAlmostEqual(flip, 1.15e-9, delta=7e-12)

    def test_one_reading_fails(self):
        with self.assertRaises(lf.FitError):
            lf.bracket_flip([(s, 1) for s in np.linspace(-1e-11, 1e-11, 9)])


def short_runs(delay, share, count=32, spread=0.0):
    """Chirp runs (skew, late, delay, period) of a short line: late while the delay lies under share of the
    period, the clock speeding up from delay / 0.35 to delay / 0.75."""
    runs = []
    for k, p in enumerate(np.linspace(delay / 0.35, delay / 0.75, count)):
        d = delay + spread * (k - count / 2) / count
        runs.append((d - p, int(d < share * p), d, p))
    return runs


class ShortWindow(unittest.TestCase):
    def test_known_window(self):
        # 2.6 ns of line turns early where it passes 0.55 of the period: 4.727 ns
        for runs in (short_runs(2.6e-9, 0.55), short_runs(2.6e-9, 0.55)[::-1]):
            window, period, half = lf.short_line_window(runs)
            self.assertAlmostEqual(window, 2.6e-9, delta=1e-15)
            self.assertAlmostEqual(period, 2.6e-9 / 0.55, delta=half + 1e-15)
            self.assertLess(half, 0.07e-9)

    def test_share_moves_period(self):
        _, p50, _ = lf.short_line_window(short_runs(2.6e-9, 0.50))
        _, p60, _ = lf.short_line_window(short_runs(2.6e-9, 0.60))
        self.assertGreater(p50, 5.0e-9)
        self.assertLess(p60, 4.5e-9)

    def test_window_is_the_delay_at_the_turn(self):
        # the line's delay drifts 40 ps over the chirp: the window is the delay at the turn
        window, period, _ = lf.short_line_window(short_runs(2.6e-9, 0.55, spread=40e-12))
        k = int(np.argmin(abs(np.linspace(2.6e-9 / 0.35, 2.6e-9 / 0.75, 32) - period)))
        self.assertAlmostEqual(window, 2.6e-9 + 40e-12 * (k - 16) / 32, delta=2e-12)

    def test_early_at_the_longer_period_fails(self):
        runs = [(s, 1 - late, d, p) for s, late, d, p in short_runs(2.6e-9, 0.55)]
        with self.assertRaises(lf.FitError):
            lf.short_line_window(runs)

    def test_one_reading_fails(self):
        with self.assertRaises(lf.FitError):
            lf.short_line_window(short_runs(2.6e-9, 0.9))


class ChirpStub(lf.LineBench):
    """LineBench whose chirp returns the runs given."""

    def __init__(self, runs):
        super().__init__("h", "n", 1.2, tempfile.gettempdir(), log=os.devnull)
        self.runs = runs

    def chirp(self, n, p_from, p_to, cycles, name, least=None):
        return self.runs


class LongWindow(unittest.TestCase):
    def test_flip_and_its_period(self):
        # 3.875 ns of line reads late while it passes one period by less than 1.3 ns
        d = 3.875e-9
        runs = [(d - p, int(d - p < 1.3e-9), d, p) for p in np.linspace(d / 1.2, d / 1.9, 32)]
        window, half, kind, period = ChirpStub(runs).window(163, d)
        self.assertEqual(kind, "flip")
        self.assertAlmostEqual(window, 1.3e-9, delta=half + 1e-15)
        self.assertAlmostEqual(period, d - window, delta=half + 1e-15)

    def test_lower_bound_at_the_last_late_edge(self):
        d = 3.875e-9
        runs = [(d - p, 1, d, p) for p in np.linspace(d / 1.2, d / 1.6, 20)]
        window, half, kind, period = ChirpStub(runs).window(163, d)
        self.assertEqual(kind, "lower bound")
        self.assertAlmostEqual(window, d - d / 1.6, delta=1e-15)
        self.assertAlmostEqual(period, d / 1.6, delta=1e-15)


# ---- table -------------------------------------------------------------------------------------------

class Table(unittest.TestCase):
    def table(self, points=None, pd=None):
        return lf.make_table("tt", "schematic", points or synthetic_points(),
                             pd or PD, "test", "synthetic")

    def test_round_trip(self):
        t = self.table()
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tt.json")
            lf.write_table(path, t)
            back = lf.read_table(path)
        self.assertEqual(back["corner"], "tt")
        self.assertEqual([p["n"] for p in back["points"]], sorted(synthetic_points()))
        p100 = [p for p in back["points"] if p["n"] == 100][0]
        self.assertAlmostEqual(p100["delay_ns"], 6.2, places=4)
        self.assertEqual(back["pd"]["windows"][0]["late_window_ps"], 1150.0)
        self.assertEqual(back["pd"]["windows"][1]["period_ps"], 4727.123)

    def test_units_are_ns(self):
        # delays given in seconds and written as ns; a table in ps or s must not pass
        t = self.table()
        self.assertTrue(all(0.1 < p["delay_ns"] < 100 for p in t["points"]))
        with self.assertRaises(lf.FitError):
            self.table(points={n: d * 1e3 for n, d in synthetic_points().items()})

    def test_missing_band_fails(self):
        pts = {n: d for n, d in synthetic_points().items() if not 304 <= n <= 399}
        with self.assertRaises(lf.FitError):
            self.table(points=pts)

    def test_window_below_offset_fails(self):
        with self.assertRaises(lf.FitError):
            self.table(pd={"offset_ps": 5.0, "windows": [dict(PD["windows"][0], late_window_ps=-3.0),
                                                          PD["windows"][1]]})

    def test_one_window_fails(self):
        for pd in ({"offset_ps": 0.8, "late_window_ps": 1150.0},
                   {"offset_ps": 0.8, "windows": PD["windows"][:1]},
                   {"offset_ps": 0.8, "windows": [PD["windows"][0], dict(PD["windows"][0], late_window_ps=1200.0)]},
                   {"offset_ps": 0.8, "windows": [PD["windows"][0], dict(PD["windows"][1], late_window_ps=5000.0)]}):
            with self.assertRaises(lf.FitError):
                self.table(pd=pd)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "bad.json")
            with open(path, "w") as f:
                f.write('{"corner": "tt", "points": [{"n": 48, "delay_ns": ')
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
            good = self.table()
            del good["pd"]
            with open(path, "w") as f:
                json.dump(good, f)
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
            good = self.table()
            del good["points"][3]["delay_ns"]
            with open(path, "w") as f:
                json.dump(good, f)
            with self.assertRaises(lf.FitError):
                lf.read_table(path)
        with self.assertRaises(lf.FitError):
            lf.read_table(os.path.join(HERE, "cases", "no-such-table.json"))


# ---- stand-ins -------------------------------------------------------------------------------------------

def clocked_table(off=None, lost=()):
    """Synthetic table, every code clocked at its own delay, codes in off clocked at the share given."""
    pts = synthetic_points()
    periods = {n: d / (1 + (off or {}).get(n, 0.0)) for n, d in pts.items()}
    return lf.make_table("tt", "schematic", pts, PD, "test",
                         "synthetic", periods, lost)


class Standin(unittest.TestCase):
    def test_own_rate_is_none(self):
        self.assertEqual(lf.standin_points(clocked_table({100: 0.049, 200: -0.049})), 0)

    def test_off_rate_both_signs(self):
        self.assertEqual(lf.standin_points(clocked_table({100: 0.10})), 1)
        self.assertEqual(lf.standin_points(clocked_table({100: -0.10})), 1)
        self.assertEqual(lf.standin_points(clocked_table({100: 0.2, 300: -0.06})), 2)

    def test_lost_codes_count(self):
        t = clocked_table({100: 0.10}, lost=[140, 145])
        self.assertEqual(t["codes_lost"], [140, 145])
        self.assertEqual(lf.standin_points(t), 3)

    def test_round_trip_keeps_periods(self):
        t = clocked_table({100: 0.10}, lost=[140])
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "tt.json")
            lf.write_table(path, t)
            back = lf.read_table(path)
        p100 = [p for p in back["points"] if p["n"] == 100][0]
        self.assertAlmostEqual(p100["period_ns"], 6.2 / 1.1, places=4)
        self.assertEqual(lf.standin_points(back), 2)

    def test_unknown_period_fails(self):
        t = clocked_table()
        del t["points"][2]["period_ns"]
        with self.assertRaises(lf.FitError):
            lf.standin_points(t)
        with self.assertRaises(lf.FitError):
            lf.make_table("tt", "schematic", synthetic_points(), PD,
                          "test", "synthetic", {48: 10e-9})

    def test_garbled_fields_fail(self):
        for key, value in (("period_ns", "2.5"), ("period_ns", float("nan")), ("period_ns", -2.5),
                           ("period_ns", 2500.0)):
            t = clocked_table()
            t["points"][0][key] = value
            with self.assertRaises(lf.FitError):
                lf.standin_points(t)
        for lost in ("48", [47], [48.0], [100]):
            t = clocked_table()
            t["codes_lost"] = lost
            with self.assertRaises(lf.FitError):
                lf.standin_points(t)
        t = clocked_table()
        del t["codes_lost"]
        with self.assertRaises(lf.FitError):
            lf.standin_points(t)


# ---- bench flow on a stubbed line ------------------------------------------------------------------------

def line_delay(n):
    return 600e-9 / n + 0.2e-9


class StubBench(lf.LineBench):
    """LineBench with the decks replaced: a code loses its edges at clock periods below its own delay
    times the share in `needs`; the detector chirps record their codes and the table pass they saw."""

    def __init__(self, needs=None, stop_second=None):
        with tempfile.NamedTemporaryFile(delete=False) as f:
            self.log_file = f.name
        super().__init__("h", "n", 1.2, tempfile.gettempdir(), jobs=2, log=self.log_file)
        self.needs = needs or {}
        self.calls = []
        self.stop_second = stop_second
        self.seen_by_detector = None

    def segments(self, segments):
        self.calls.append(list(segments))
        out = []
        for n, period in segments:
            d = line_delay(n)
            out.append((n, period, None if period < self.needs.get(n, 0) * d else d))
        return out

    def offset(self, n, delay):
        self.off_args = (n, delay)
        return -9e-12, 1e-12

    def window(self, n, delay):
        self.win_args = (n, delay)
        return 1.3e-9, 10e-12, "flip", 2.6e-9

    def short_window(self, n, delay):
        self.short_args = (n, delay)
        return 2.7e-9, 5.1e-9, 50e-12

    def detector(self, points, period=2.5e-9, slow_period=5e-9):
        self.seen_by_detector = sorted(points)
        return super().detector(points, period, slow_period)


class Flow(unittest.TestCase):
    def tearDown(self):
        os.unlink(self.bench.log_file)

    def table(self, netlist=EXTRACTED, **kw):
        self.bench = StubBench(**kw)
        return lf.measure_table("h", netlist, 1.2, tempfile.gettempdir(), "tt", bench=self.bench, count=60)

    def test_extracted_master_says_so(self):
        self.assertEqual(self.table()["netlist"], "extracted")

    def test_schematic_master_says_so(self):
        self.assertEqual(self.table(SCHEMATIC)["netlist"], "schematic")

    def test_unknown_netlist_fails_before_any_deck(self):
        self.bench = StubBench()
        with self.assertRaises(lf.FitError):
            lf.measure_table("h", os.path.join(HERE, "cases", "no-such.sp"), 1.2, tempfile.gettempdir(), "tt",
                             bench=self.bench)
        self.assertEqual(self.bench.calls, [])

    def test_own_rate_table_has_no_standins(self):
        t = self.table()
        self.assertEqual(lf.standin_points(t), 0)
        self.assertEqual(t["codes_lost"], [])
        for p in t["points"]:
            self.assertAlmostEqual(p["delay_ns"], line_delay(p["n"]) * 1e9, places=4)
            self.assertLess(abs(p["delay_ns"] / p["period_ns"] - 1), lf.RATE_TOLERANCE)

    def test_slower_clock_is_a_standin(self):
        # N = 200 runs only 10 % slower than its own rate: taken, and counted
        t = self.table(needs={200: 1.1})
        p200 = [p for p in t["points"] if p["n"] == 200][0]
        self.assertAlmostEqual(p200["period_ns"], 1.25 * line_delay(200) * 1e9, delta=0.05)
        self.assertEqual(lf.standin_points(t), 1)

    def test_lost_code_is_a_standin(self):
        t = self.table(needs={231: 10.0})
        self.assertEqual(t["codes_lost"], [231])
        self.assertNotIn(231, [p["n"] for p in t["points"]])
        self.assertEqual(lf.standin_points(t), 1)

    def test_anchor_lost_at_guessed_rate_is_not_a_standin(self):
        # N = 100's guessed rate (6 ns) is 3 % fast: the rough pass loses it, its own rate does not
        t = self.table(needs={100: 0.99})
        self.assertNotIn(100, self.bench.fallback)
        self.assertEqual(lf.standin_points(t), 0)
        p100 = [p for p in t["points"] if p["n"] == 100][0]
        self.assertLess(abs(p100["delay_ns"] / p100["period_ns"] - 1), lf.RATE_TOLERANCE)

    def test_detector_beside_second_pass(self):
        t = self.table()
        first = set(lf.coarse_codes()) | set(lf.ANCHORS)
        self.assertEqual(set(self.bench.seen_by_detector), first)
        self.assertGreater(len(t["points"]), len(first))
        # codes predicted nearest 2.5 ns and 3.875 ns on D = 600 ns / N + 0.2 ns
        self.assertEqual(self.bench.off_args[0], 261)
        self.assertEqual(self.bench.win_args[0], 163)
        self.assertAlmostEqual(self.bench.off_args[1], line_delay(261), delta=5e-12)
        self.assertEqual(t["pd"]["offset_code"], 261)
        self.assertAlmostEqual(t["pd"]["offset_ps"], -9.0, places=3)
        # the short line nearest 0.48 of 5 ns: N = 273
        self.assertEqual(self.bench.short_args[0], 273)
        self.assertEqual([(w["period_ps"], w["late_window_ps"], w["code"]) for w in t["pd"]["windows"]],
                         [(2600.0, 1300.0, 163), (5100.0, 2700.0, 273)])

    def test_failed_detector_fails_the_table(self):
        self.bench = StubBench()

        def broken(n, delay):
            raise lf.FitError("pdoff: no flip")
        self.bench.offset = broken
        with self.assertRaises(lf.FitError):
            lf.measure_table("h", EXTRACTED, 1.2, tempfile.gettempdir(), "tt", bench=self.bench)


# ---- netlist kind ----------------------------------------------------------------------------------------

class NetlistKind(unittest.TestCase):
    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_flat_extraction(self):
        self.assertEqual(lf.netlist_kind(EXTRACTED), "extracted")

    def test_hierarchical_schematic(self):
        self.assertEqual(lf.netlist_kind(SCHEMATIC), "schematic")

    def test_through_includes(self):
        # the cells a bench gets may stand behind an .include, beside other cells
        with tempfile.TemporaryDirectory() as d:
            for kind, case in (("extracted", EXTRACTED), ("schematic", SCHEMATIC)):
                path = self.write(d, f"{kind}.sp", f"* cells\n.subckt rx a y vdd vss\n.ends rx\n"
                                                   f'.include "{case}"\n')
                self.assertEqual(lf.netlist_kind(path), kind)

    def test_merged_extraction(self):
        # merged parallel units stand behind master_units_MODEL cells defined beside the master
        with open(EXTRACTED) as f:
            flat = f.read()
        units = (".subckt master_units_sg13_lv_pmos d g s b units=1 w=0.35u l=0.28u\n"
                 "xd d g s b sg13_lv_pmos w=w l=l m=units\n.ends\n")
        merged = flat.replace("X3 xc1_xa_s0 vbp vdd vdd sg13_lv_pmos ad=1f as=1f pd=1u ps=1u w=0.15u l=1.5u",
                              "X3 xc1_xa_s0 vbp vdd vdd master_units_sg13_lv_pmos units=4 w=0.15u l=1.5u")
        self.assertNotEqual(merged, flat)
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(lf.netlist_kind(self.write(d, "merged.sp", units + merged)), "extracted")
            # a units cell of another block is a subcircuit like any other
            other = merged.replace("master_units_sg13_lv_pmos", "slave_units_sg13_lv_pmos")
            self.assertEqual(lf.netlist_kind(self.write(d, "other.sp", units.replace("master_", "slave_") + other)),
                             "schematic")

    def test_unclear_or_missing_fails(self):
        with open(EXTRACTED) as f:
            flat = f.read()
        with tempfile.TemporaryDirectory() as d:
            bare = "\n".join(ln for ln in flat.splitlines() if not ln[:1] in "cC")
            for text in (bare, flat.replace(".subckt master", ".subckt slave"), ""):
                with self.assertRaises(lf.FitError):
                    lf.netlist_kind(self.write(d, "bad.sp", text))
            with self.assertRaises(lf.FitError):
                lf.netlist_kind(os.path.join(d, "no-such.sp"))


class Nearest(unittest.TestCase):
    def test_nearest_code_both_sides(self):
        pts = synthetic_points()
        self.assertEqual(lf.nearest_code(pts, 2.5e-9), 261)
        # a target between two codes goes to the nearer, from above and from below
        mid = (line_delay(150) + line_delay(151)) / 2
        self.assertEqual(lf.nearest_code(pts, mid + 1e-12), 150)
        self.assertEqual(lf.nearest_code(pts, mid - 1e-12), 151)


# ---- codes -------------------------------------------------------------------------------------------

class Codes(unittest.TestCase):
    def test_first_pass_covers_bands(self):
        codes = lf.coarse_codes()
        bands = {lf.code_split(n)[0] for n in codes}
        self.assertEqual(bands, set(range(1, 8)))
        self.assertIn(48, codes)
        self.assertIn(399, codes)

    def test_second_pass_in_lock_range(self):
        pts = synthetic_points()
        more = lf.table_codes(pts, 60)
        self.assertTrue(more)
        self.assertFalse(set(more) & set(pts))
        for n in more:
            self.assertTrue(2.0e-9 < lf.predict(pts, n) < 6.0e-9, n)

    def test_predict_between_points(self):
        pts = synthetic_points()
        for n in (55, 120, 280):
            self.assertAlmostEqual(lf.predict(pts, n), 600e-9 / n + 0.2e-9, delta=0.02 * 600e-9 / n)


if __name__ == "__main__":
    unittest.main()
