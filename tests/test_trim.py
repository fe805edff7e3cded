"""analysis.trim and analysis.model: the successive approximation that checks the engine, on
made-up gain laws, and the trim command's failures outside signoff."""

import os
import subprocess
import sys
import unittest

import numpy as np

from conftest import ROOT
from analysis.model import sar_search


def piecewise_law(first_step, second_step, top=23.0):
    """Gain in dB falling with the code: first_step dB a code up to code 8, second_step after."""
    return lambda code: top - first_step * min(code, 8) - second_step * max(code - 8, 0)


def largest_above(law, target=20.0):
    """The answer by brute force: the largest code whose gain is above target, else 0."""
    return max([code for code in range(16) if law(code) > target], default=0)


class Search(unittest.TestCase):
    def test_trial_sequence(self):
        # 22.3 - 0.4 code: 8 is 19.1 (clear), 4 is 20.7 (keep), 6 is 19.9 (clear), 5 is 20.3 (keep)
        code, trials = sar_search(lambda c: 22.3 - 0.4 * c)
        self.assertEqual(code, 5)
        self.assertEqual([(t["code"], t["cmp"]) for t in trials], [(8, False), (4, True), (6, False), (5, True)])
        self.assertAlmostEqual(trials[0]["gain_db"], 19.1)

    def test_unequal_steps_both_orders_and_both_directions_of_error(self):
        # shallow steps below code 8 and steep above, and the reverse; the law shifted from
        # 6 dB too low to 6 dB too high (the plan's corner spread is -4.5/+3.6 dB)
        for first, second in ((0.3, 0.6), (0.6, 0.3)):
            for shift in np.arange(-6.0, 6.0, 0.05):
                law = piecewise_law(first, second, 23.0 + shift)
                code, trials = sar_search(law)
                self.assertEqual(code, largest_above(law), f"steps {first}/{second}, shift {shift:+.2f} dB")
                self.assertEqual(len(trials), 4)
                self.assertEqual(trials[0]["code"], 8)

    def test_ends(self):
        self.assertEqual(sar_search(lambda c: 40.0)[0], 15)  # every code too high: most conductance
        code, trials = sar_search(lambda c: 0.0)  # every code too low: least conductance
        self.assertEqual(code, 0)
        self.assertEqual([t["code"] for t in trials], [8, 4, 2, 1])

    def test_exactly_on_target_is_not_above(self):
        code, trials = sar_search(lambda c: 20.0 if c == 8 else 24.0 - 0.5 * c)
        self.assertFalse(trials[0]["cmp"])
        self.assertEqual(code, 7)


class Command(unittest.TestCase):
    def run_trim(self, *args, env_extra=None):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | (env_extra or {})
        return subprocess.run([sys.executable, "-m", "analysis.trim", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)

    def test_outside_signoff_fails(self):
        done = self.run_trim()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_another_target_fails(self):
        done = self.run_trim("--target", "19")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("20 dB", done.stderr)


if __name__ == "__main__":
    unittest.main()
