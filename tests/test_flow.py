import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


class FiguresTest(unittest.TestCase):
    def test_known(self):
        found = flow.figures(CASES / "known")
        self.assertEqual(found["route_violations"], 4)
        self.assertAlmostEqual(found["setup_slack_ns"], -0.25)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.1135)

    def test_last_antenna_check_either_order(self):
        self.assertEqual(flow.figures(CASES / "known")["route_violations"], 3 + 1)
        self.assertEqual(flow.figures(CASES / "antenna_last")["route_violations"], 0 + 2)

    def test_garbled_value(self):
        with self.assertRaisesRegex(flow.FlowError, "finish__timing__hold__ws is '0.1135 ns', not a number"):
            flow.figures(CASES / "garbled")

    def test_repeated_slack(self):
        with self.assertRaisesRegex(flow.FlowError, "finish__timing__setup__ws reported 2 times"):
            flow.figures(CASES / "repeated")

    def test_missing_report(self):
        with self.assertRaisesRegex(flow.FlowError, "6_report.json: no such metrics file"):
            flow.figures(CASES / "no_report")

    def test_truncated(self):
        with self.assertRaisesRegex(flow.FlowError, "5_2_route.json: unreadable JSON"):
            flow.figures(CASES / "truncated")

    def test_untimed(self):
        with self.assertRaisesRegex(flow.FlowError, "setup_slack_ns is 1e\\+30, beyond the 500 ns period"):
            flow.figures(CASES / "untimed")

    def test_missing_key(self):
        with self.assertRaisesRegex(flow.FlowError, "no detailedroute__route__drc_errors"):
            flow.figures(CASES / "missing_key")


if __name__ == "__main__":
    unittest.main()
