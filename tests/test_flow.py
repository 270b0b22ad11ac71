import json
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

# the final report's metrics of a made-up run, in the form the flow writes them
FINAL = {
    "finish__timing__setup__ws": 497.071,
    "finish__timing__hold__ws": 0.114731,
    "finish__timing__setup__ws__corner:slow": 497.071,
    "finish__timing__hold__ws__corner:slow": 0.272299,
    "finish__timing__setup__ws__corner:fast": 498.87,
    "finish__timing__hold__ws__corner:fast": 0.114731,
    "finish__design__instance__count__stdcell": 681,
    "finish__design__instance__area__stdcell": 11575.9,
    "finish__design__core__area": 25833.4,
    "finish__design__die__area": 39322.9,
    "finish__design__instance__utilization": 0.448097,
    "finish__flow__errors__count": 0,
}
ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
# two violations as the detailed router reports them
DRC = """violation type: Metal Spacing
\tsrcs: net:clknet_0_ring_b
\tbbox = (115.3000, 94.1800) - (115.5750, 94.3550) on Layer Metal2
violation type: Short
\tsrcs: net:ring_b net:net112
\tbbox = (87.4600, 73.6450) - (87.8350, 73.8200) on Layer Metal2
"""


class Parse(unittest.TestCase):
    def test_good_report(self):
        found = flow.figures(FINAL, ROUTE, DRC)
        self.assertEqual(found["setup_slack_ns"], 497.071)
        self.assertEqual(found["hold_slack_ns"], 0.114731)
        self.assertEqual(found["setup_slack_slow_ns"], 497.071)
        self.assertEqual(found["hold_slack_slow_ns"], 0.272299)
        self.assertEqual(found["setup_slack_fast_ns"], 498.87)
        self.assertEqual(found["hold_slack_fast_ns"], 0.114731)
        self.assertEqual(found["drc_violations"], 2)
        self.assertEqual(found["antenna_nets"], 1)
        self.assertEqual(found["route_violations"], 3)
        self.assertEqual(found["cell_count"], 681)
        self.assertAlmostEqual(found["utilization_pct"], 44.8097)

    def test_clean_route(self):
        found = flow.figures(FINAL, dict(ROUTE, **{"detailedroute__antenna__violating__nets": 0}), "")
        self.assertEqual(found["route_violations"], 0)

    def test_metrics_read_from_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "6_report.json"
            path.write_text(json.dumps(FINAL, indent=2))
            self.assertEqual(flow.read_metrics(path), FINAL)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.FlowError):
                flow.read_metrics(Path(folder) / "6_report.json")
            with self.assertRaises(flow.FlowError):
                flow.read_text(Path(folder) / "5_route_drc.rpt")

    def test_missing_metric_fails(self):
        final = {key: value for key, value in FINAL.items() if key != "finish__timing__hold__ws__corner:fast"}
        with self.assertRaises(flow.FlowError):
            flow.figures(final, ROUTE, DRC)
        with self.assertRaises(flow.FlowError):
            flow.figures(FINAL, {}, DRC)

    def test_garbled_value_fails(self):
        for value in ("0.27", "N/A", None, float("nan"), float("inf"), True):
            final = dict(FINAL, **{"finish__timing__hold__ws__corner:slow": value})
            with self.assertRaises(flow.FlowError, msg=repr(value)):
                flow.figures(final, ROUTE, DRC)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "6_report.json"
            path.write_text('{"finish__timing__setup__ws": 497.0')
            with self.assertRaises(flow.FlowError):
                flow.read_metrics(path)
            path.write_text("[497.0]")
            with self.assertRaises(flow.FlowError):
                flow.read_metrics(path)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_drc(DRC + "3 violations\n")
        with self.assertRaises(flow.FlowError):
            flow.count_drc("violation type:\n")

    def test_worst_corner_in_either_order(self):
        self.assertEqual(flow.worst([0.272299, 0.114731]), 0.114731)
        self.assertEqual(flow.worst([0.114731, 0.272299]), 0.114731)
        self.assertEqual(flow.worst([-0.05, 0.2]), -0.05)
        self.assertEqual(flow.worst([0.2, -0.05]), -0.05)
        with self.assertRaises(flow.FlowError):
            flow.worst([])

    def test_worst_corner_picked_from_either_corner(self):
        swapped = dict(FINAL)
        swapped["finish__timing__setup__ws__corner:slow"] = 498.87
        swapped["finish__timing__setup__ws__corner:fast"] = 497.071
        swapped["finish__timing__hold__ws__corner:slow"] = 0.114731
        swapped["finish__timing__hold__ws__corner:fast"] = 0.272299
        for final in (FINAL, swapped):
            found = flow.figures(final, ROUTE, DRC)
            self.assertEqual(found["setup_slack_ns"], 497.071)
            self.assertEqual(found["hold_slack_ns"], 0.114731)

    def test_corners_must_match_the_flow(self):
        # a corner's slack above the flow's own worst means a corner was misread
        final = dict(FINAL, **{"finish__timing__hold__ws__corner:fast": 0.3})
        with self.assertRaises(flow.FlowError):
            flow.figures(final, ROUTE, DRC)


if __name__ == "__main__":
    unittest.main()
