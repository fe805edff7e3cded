"""analysis.flow_figures: the flow bench's violations and worst slacks over the corners."""

import subprocess
import sys
import unittest

from conftest import CASES, ROOT
from analysis.flow_figures import corner_slacks, figures, route_violations
from analysis.waves import MeasureError

FLOW = CASES / "flow"


class Route(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(route_violations(FLOW / "route_clean.json"), 0)
        self.assertEqual(route_violations(FLOW / "route_three.json"), 3)

    def test_rejects_missing_or_garbled(self):
        for name in ("route_no_count.json", "route_not_a_count.json", "route_cut_short.json"):
            with self.subTest(name), self.assertRaises(MeasureError):
                route_violations(FLOW / name)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            route_violations(FLOW / "no_such.json")


class Slacks(unittest.TestCase):
    def test_one_corner(self):
        self.assertEqual(corner_slacks(FLOW / "sta_slow.log"), (14.8314, 0.2759))

    def test_worst_of_each_in_both_orders(self):
        # setup is worst at slow, hold at fast
        for logs in ((FLOW / "sta_slow.log", FLOW / "sta_fast.log"), (FLOW / "sta_fast.log", FLOW / "sta_slow.log")):
            with self.subTest(logs[0].name):
                got = figures(FLOW / "route_three.json", logs)
                self.assertEqual(got, {"route_violations": 3, "setup_slack_ns": 14.8314, "hold_slack_ns": 0.1160})

    def test_negative_slack_is_the_worst(self):
        for logs in ((FLOW / "sta_late.log", FLOW / "sta_fast.log"), (FLOW / "sta_fast.log", FLOW / "sta_late.log")):
            with self.subTest(logs[0].name):
                self.assertEqual(figures(FLOW / "route_clean.json", logs)["setup_slack_ns"], -0.42)

    def test_rejects_bad_logs(self):
        for name in ("sta_no_hold.log", "sta_unbounded.log", "sta_not_a_number.log", "sta_warned.log", "sta_doubled.log"):
            with self.subTest(name), self.assertRaises(MeasureError):
                figures(FLOW / "route_clean.json", [FLOW / "sta_slow.log", FLOW / name])

    def test_needs_a_corner(self):
        with self.assertRaises(MeasureError):
            figures(FLOW / "route_clean.json", [])


class Command(unittest.TestCase):
    def run_cli(self, *names):
        return subprocess.run([sys.executable, "-m", "analysis.flow_figures", *(str(FLOW / name) for name in names)],
                              cwd=ROOT, capture_output=True, text=True)

    def test_prints_the_figures(self):
        done = self.run_cli("route_clean.json", "sta_slow.log", "sta_fast.log")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.split("\n"), ["route_violations = 0", "setup_slack_ns = 14.8314", "hold_slack_ns = 0.1160", ""])

    def test_fails_without_printing(self):
        done = self.run_cli("route_clean.json", "sta_slow.log", "sta_warned.log")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("complained", done.stderr)


if __name__ == "__main__":
    unittest.main()
