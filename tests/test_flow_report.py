# ----------------------------------------------------------------------------------------------------
# test_flow_report.py  Flow bench's report readers on known reports
# ----------------------------------------------------------------------------------------------------
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def reversed_slacks(text):
    """The same report with the slack lines of each section in the other order."""
    out = []
    for part in re.split(r"(?m)^(?===== )", text):
        lines = part.splitlines(keepends=True)
        slots = [i for i, line in enumerate(lines) if flow.SLACK.match(line)]
        values = [lines[i] for i in slots][::-1]
        for i, line in zip(slots, values):
            lines[i] = line
        out.append("".join(lines))
    return "".join(out)


class SlackTest(unittest.TestCase):
    KNOWN = {("setup", "slow"): 1.475, ("hold", "slow"): -0.190,
             ("setup", "fast"): -0.002, ("hold", "fast"): 0.067}

    def test_known_report(self):
        worst, derate = flow.read_slack(case("slack.rpt"))
        self.assertEqual(worst, self.KNOWN)
        self.assertAlmostEqual(derate, 5.0)

    def test_worst_in_either_order(self):
        text = reversed_slacks(case("slack.rpt"))
        self.assertNotEqual(text, case("slack.rpt"))
        worst, _ = flow.read_slack(text)
        self.assertEqual(worst, self.KNOWN)

    def test_smaller_derate_side_is_taken(self):
        early = case("slack.rpt").replace("-early 0.9500", "-early 0.9700")
        self.assertAlmostEqual(flow.read_slack(early)[1], 3.0)
        late = case("slack.rpt").replace("-late 1.0500", "-late 1.0200")
        self.assertAlmostEqual(flow.read_slack(late)[1], 2.0)

    def test_violation_rounding_to_zero_stays_negative(self):
        text = case("slack.rpt").replace("-0.002   slack", "-0.000   slack")
        self.assertLess(flow.read_slack(text)[0][("setup", "fast")], 0.0)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.read_slack(case("garbled.rpt"))

    def test_missing_section_fails(self):
        text = case("slack.rpt").split("==== hold fast")[0]
        with self.assertRaisesRegex(flow.ReportError, "hold slack at fast"):
            flow.read_slack(text)

    def test_sign_against_verdict_fails(self):
        text = case("slack.rpt").replace("-0.190   slack (VIOLATED)", "0.190   slack (VIOLATED)")
        with self.assertRaises(flow.ReportError):
            flow.read_slack(text)

    def test_missing_derate_fails(self):
        text = case("slack.rpt").replace("derate: set_timing_derate -late 1.0500\n", "")
        with self.assertRaisesRegex(flow.ReportError, "late derate"):
            flow.read_slack(text)

    def test_unconstrained_paths_fail(self):
        text = case("slack.rpt").replace("check_setup: clean", "check_setup: unclean")
        with self.assertRaises(flow.ReportError):
            flow.read_slack(text)

    def test_empty_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.read_slack("")


class RouteTest(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(flow.read_route(case("route.json"), case("route_drc.rpt")), 2)

    def test_clean_route(self):
        metrics = case("route.json").replace('drc_errors": 2', 'drc_errors": 0')
        self.assertEqual(flow.read_route(metrics, ""), 0)

    def test_count_against_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.read_route(case("route.json"), "")

    def test_garbled_metrics_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.read_route(case("route.json")[:60], case("route_drc.rpt"))
        with self.assertRaises(flow.ReportError):
            flow.read_route('{"detailedroute__route__wirelength": 10942}', "")
        with self.assertRaises(flow.ReportError):
            flow.read_route('{"detailedroute__route__drc_errors": "two"}', case("route_drc.rpt"))


if __name__ == "__main__":
    unittest.main()
