"""analysis.settle: a synthetic exponential of known tau under LO-rate ripple (DR12), the
latest of several signals in both orders, a signal that never settles, bad inputs."""

import math
import unittest

import numpy as np

from conftest import F_LO, simulator_times
from analysis.settle import lo_window, settle_time, worst_settle
from analysis.waves import MeasureError

RUN, FINAL = 2e-6, 200e-9
WINDOW = lo_window(4)
# The straight lines between 20 ps samples cut the ripple's peaks unevenly, which leaves about
# 0.05 % of the level in a 4-period mean: near the band's edge that moves the crossing by up
# to 0.5 ns. A band of 4 or 6 % instead of 5 would move it by 10 ns or more.
SLACK = 1e-9


def rising(level, tau):
    return lambda t: level * (1 - np.exp(-t / tau))


def expected_rising(level, tau, tol=0.05):
    """Closed form: the final value is the exact mean of the exponential over the last
    200 ns, and the signal enters the band level (1 - exp(-t/tau)) >= (1 - tol) final."""
    final = level * (1 - tau / FINAL * (math.exp(-(RUN - FINAL) / tau) - math.exp(-RUN / tau)))
    return -tau * math.log(1 - (1 - tol) * final / level)


class Exponential(unittest.TestCase):
    def setUp(self):
        self.t = simulator_times(RUN, 2e-12, 20e-12, seed=5)
        self.ripple = 0.25 * np.sin(2 * np.pi * F_LO * self.t + 0.3) + 0.1 * np.sin(4 * np.pi * F_LO * self.t)

    def test_known_tau_under_ripple(self):
        tau = 100e-9
        y = rising(0.8, tau)(self.t) + 0.8 * self.ripple  # ripple of 25 % and 10 % of the level
        found = settle_time(self.t, y, FINAL, WINDOW)
        self.assertTrue(found["settled"])
        self.assertAlmostEqual(found["final"], 0.8, delta=1e-4)
        self.assertAlmostEqual(found["time"], expected_rising(0.8, tau), delta=SLACK)
        # DR12: within 5 % at 3 tau, and not much before
        self.assertLessEqual(found["time"], 3 * tau)
        self.assertGreater(found["time"], 2.9 * tau)

    def test_falling_negative_signal(self):
        # a supply current as ngspice gives it (negative), with an overshoot that decays
        tau = 60e-9
        y = -400e-6 * (1 + 0.5 * np.exp(-self.t / tau)) * (1 + self.ripple)
        found = settle_time(self.t, y, FINAL, WINDOW)
        self.assertAlmostEqual(found["time"], tau * math.log(0.5 / 0.05), delta=SLACK)

    def test_ripple_without_averaging_never_settles(self):
        # the ripple alone leaves the band: averaging over whole LO periods is what settles it
        y = rising(0.8, 100e-9)(self.t) + 0.8 * self.ripple
        found = settle_time(self.t, y, FINAL, 0.1 / F_LO)
        self.assertFalse(found["settled"])
        self.assertEqual(found["time"], self.t[-1])


class Latest(unittest.TestCase):
    def setUp(self):
        self.t = simulator_times(RUN, 5e-12, 20e-12, seed=7)
        ripple = 0.1 * np.sin(2 * np.pi * F_LO * self.t)
        self.fast = rising(0.6, 80e-9)(self.t) + ripple
        self.slow = rising(0.7, 150e-9)(self.t) + ripple

    def test_latest_in_both_orders(self):
        for order in (("fast", "slow"), ("slow", "fast")):
            signals = {name: getattr(self, name) for name in order}
            name, time, found = worst_settle(self.t, signals, FINAL, WINDOW)
            self.assertEqual(name, "slow")
            self.assertAlmostEqual(time, expected_rising(0.7, 150e-9), delta=SLACK)
            self.assertAlmostEqual(found["fast"]["time"], expected_rising(0.6, 80e-9), delta=SLACK)

    def test_unsettled_signal_is_the_latest(self):
        stuck = 0.5 + 0.2 * np.sin(2 * np.pi * 3e6 * self.t)  # a slow oscillation to the end
        for order in (("stuck", "slow"), ("slow", "stuck")):
            signals = {"stuck": stuck, "slow": self.slow}
            signals = {name: signals[name] for name in order}
            name, time, found = worst_settle(self.t, signals, FINAL, WINDOW)
            self.assertEqual(name, "stuck")
            self.assertFalse(found["stuck"]["settled"])
            self.assertEqual(time, self.t[-1])


class BadInput(unittest.TestCase):
    def test_zero_final_value_fails(self):
        t = np.linspace(0, RUN, 20001)
        with self.assertRaisesRegex(MeasureError, "final value is zero"):
            settle_time(t, np.zeros_like(t), FINAL, WINDOW)

    def test_window_longer_than_run_fails(self):
        t = np.linspace(0, 100e-9, 1001)
        with self.assertRaisesRegex(MeasureError, "not shorter than the run"):
            settle_time(t, np.ones_like(t), FINAL, WINDOW)

    def test_whole_periods_only(self):
        with self.assertRaises(MeasureError):
            lo_window(3.5)
        self.assertAlmostEqual(lo_window(4), 4 / 2.44e9, places=20)

    def test_no_signals_fails(self):
        with self.assertRaises(MeasureError):
            worst_settle(np.linspace(0, RUN, 101), {}, FINAL, WINDOW)


if __name__ == "__main__":
    unittest.main()
