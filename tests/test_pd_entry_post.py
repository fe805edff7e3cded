"""analysis.pd_entry_post: a synthetic entry into power-down with a known floor, charge and
times under the limits, and the command's failures."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import F_LO, ROOT, simulator_times, write_wrdata
from analysis.pd_entry_post import measure
from analysis.waves import MeasureError

NAMES = ["time", "isum", "v(pd)"]


def entry(path, floor=0.4, amp=30.0, tau=1e-6, t_pd=50e-9, t_end=5e-6, rise=True):
    """pd_current.dat: floor + amp e^(-(t - t_pd)/tau) uA after pd's rise, 200 uA before, with LO ripple."""
    t = simulator_times(t_end, 10e-12, 40e-12)
    after = t >= t_pd
    isum = np.where(after, floor + amp * np.exp(-(t - t_pd) / tau), 200.0)
    isum = isum + 3.0 * np.sin(2 * math.pi * F_LO * t)
    pd = np.where(after, 1.2, 0.0) if rise else np.zeros_like(t)
    return write_wrdata(path, NAMES, [t, isum, pd])


class Entry(unittest.TestCase):
    def setUp(self):
        self.dir = Path(tempfile.mkdtemp(prefix="pd_entry_test_"))

    def test_known_answers(self):
        tau, amp, floor, end = 1e-6, 30.0, 0.4, 5e-6
        got = measure(entry(self.dir / "a.dat", floor, amp, tau, t_end=end))
        # the floor is read over the last 200 ns, where the tail still adds amp e^(-4.75) or so
        tail = amp * tau / 200e-9 * (math.exp(-(end - 200e-9 - 50e-9) / tau) - math.exp(-(end - 50e-9) / tau))
        self.assertAlmostEqual(got["floor_ua"], floor + tail, delta=0.02)
        charge = amp * tau * (1 - math.exp(-(end - 50e-9) / tau)) - tail * (end - 50e-9)
        self.assertAlmostEqual(got["charge_pc"], charge * 1e6, delta=0.3)
        # under 1 uA once amp e^(-x/tau) < 0.6 - ripple's 4-period mean, under 5 uA once < 4.6
        self.assertAlmostEqual(got["times"][1.0], tau * math.log(amp / 0.6), delta=20e-9)
        self.assertAlmostEqual(got["times"][5.0], tau * math.log(amp / 4.6), delta=20e-9)
        self.assertAlmostEqual(got["t_pd"], 50e-9, delta=20e-12)

    def test_floor_over_a_limit(self):
        got = measure(entry(self.dir / "b.dat", floor=1.9))
        self.assertIsNone(got["times"][1.0])
        self.assertIsNotNone(got["times"][5.0])

    def test_no_rise(self):
        with self.assertRaisesRegex(MeasureError, "pd does not rise"):
            measure(entry(self.dir / "c.dat", rise=False))

    def test_command(self):
        run = self.dir / "tt"
        run.mkdir()
        entry(run / "pd_current.dat")
        out = subprocess.run([sys.executable, "-m", "analysis.pd_entry_post", str(run)], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
        self.assertIn("entry charge", out)
        self.assertIn("under 1 uA from", out)
        missing = subprocess.run([sys.executable, "-m", "analysis.pd_entry_post", str(self.dir / "none")], cwd=ROOT,
                                 capture_output=True, text=True)
        self.assertEqual(missing.returncode, 1)
        self.assertIn("no such file", missing.stderr)


if __name__ == "__main__":
    unittest.main()
