"""analysis.startup_post: a synthetic start-up with known settle times, the latest of
the three signals in both orders, the tails' bias against its operating point, and the
command's failures."""

import atexit
import functools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import CASES, F_LO, ROOT, simulator_times, write_wrdata
from analysis.startup_post import bias_start, measure

NAMES = ["time", "i(vsup)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
SLACK = 1e-9  # see test_settle: chords through 40 ps samples of the LO ripple
FILES = Path(tempfile.mkdtemp(prefix="startup_post_test_"))
atexit.register(shutil.rmtree, FILES, True)


def startup_data(path, *args, **kwargs):
    """A startup.dat at path (see _startup_file), written once per set of values, then copied."""
    shutil.copyfile(_startup_file(*args, **kwargs), path)
    return Path(path)


@functools.lru_cache(maxsize=None)
def _startup_file(tau_current, tau_i, tau_q, cm_i=0.60, cm_q=0.61, wobble_q=0.0):
    """Every signal rises as 1 - exp(-t/tau) from t = 0, with LO ripple; 2 us run.
    wobble_q: a relative 1.3 MHz oscillation of CM_Q that never dies."""
    t = simulator_times(2e-6, 10e-12, 40e-12, seed=4)
    lo = np.sin(2 * np.pi * F_LO * t)
    rise = lambda tau: 1 - np.exp(-t / tau)  # noqa: E731
    tone = 2e-3 * np.cos(2 * np.pi * 2e6 * t)
    q = cm_q * rise(tau_q) * (1 + wobble_q * np.sin(2 * np.pi * 1.3e6 * t))
    columns = [t, -500e-6 * rise(tau_current) * (1 + 0.1 * lo),
               cm_i * rise(tau_i) + tone + 15e-3 * lo, cm_i * rise(tau_i) - tone + 15e-3 * lo,
               q + tone - 15e-3 * lo, q - tone - 15e-3 * lo]
    return write_wrdata(FILES / f"startup{len(list(FILES.iterdir()))}.dat", NAMES, columns)


def bias_data(path, end=0.400, op=0.410, op_drift=0.0):
    """bias_start.dat: the tails' bias rising to end (V) with tau 150 ns and LO ripple of 2 mV,
    and the operating point's value op, repeated (op_drift added over the run)."""
    t = simulator_times(2e-6, 10e-12, 40e-12, seed=5)
    run = end * (1 - np.exp(-t / 150e-9)) + 2e-3 * np.sin(2 * np.pi * F_LO * t)
    return write_wrdata(path, ["time", "bias_run", "bias_op"], [t, run, op + op_drift * t / t[-1]])


def entry(tau):
    """Where 1 - exp(-t/tau) enters the 5 % band of its final value (1 to within 1e-6 here)."""
    return tau * math.log(1 / 0.05)


class Figures(unittest.TestCase):
    def test_latest_signal_each_way(self):
        with tempfile.TemporaryDirectory() as folder:
            for taus, latest in (((90e-9, 150e-9, 120e-9), "cm_i"), ((90e-9, 120e-9, 150e-9), "cm_q"),
                                 ((150e-9, 90e-9, 120e-9), "supply_current")):
                figures, details = measure(startup_data(Path(folder) / "startup.dat", *taus))
                self.assertEqual(details["latest"], latest)
                self.assertAlmostEqual(figures["settle_ns"] * 1e-9, entry(150e-9), delta=SLACK)
                for name, tau in zip(("supply_current", "cm_i", "cm_q"), taus):
                    self.assertAlmostEqual(details["signals"][name]["time"], entry(tau), delta=SLACK, msg=name)
                self.assertAlmostEqual(figures["cm_split_mv"], 10.0, delta=0.05)

    def test_a_wandering_pair_shows(self):
        # CM_Q swings 20 % at 1.3 MHz to the end of the run: it never settles
        with tempfile.TemporaryDirectory() as folder:
            figures, details = measure(startup_data(Path(folder) / "startup.dat", 90e-9, 120e-9, 100e-9, wobble_q=0.2))
        self.assertEqual(details["latest"], "cm_q")
        self.assertFalse(details["signals"]["cm_q"]["settled"])
        self.assertAlmostEqual(figures["settle_ns"], 2000.0, delta=1e-6)


class BiasStart(unittest.TestCase):
    def test_known_difference(self):
        # 400 mV at the end against 410 mV at the operating point; the ripple averages out
        with tempfile.TemporaryDirectory() as folder:
            figures = bias_start(bias_data(Path(folder) / "bias_start.dat"))
        self.assertAlmostEqual(figures["bias_start_mv"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["bias_end_v"], 0.400, delta=5e-5)
        self.assertAlmostEqual(figures["bias_op_v"], 0.410, delta=1e-12)

    def test_either_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = bias_start(bias_data(Path(folder) / "bias_start.dat", end=0.458, op=0.410))
        self.assertAlmostEqual(figures["bias_start_mv"], 48.0, delta=0.05)


class Command(unittest.TestCase):
    def run_post(self, folder, *args):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | {"SIGNOFF_DIR": str(folder)}
        return subprocess.run([sys.executable, "-m", "analysis.startup_post", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)

    def test_prints_settle_split_and_bias(self):
        with tempfile.TemporaryDirectory() as folder:
            startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            bias_data(Path(folder) / "bias_start.dat")
            done = self.run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n") if not line.startswith("#"))
        self.assertEqual(list(printed), ["settle_ns", "cm_split_mv", "bias_start_mv"])
        self.assertAlmostEqual(float(printed["settle_ns"]), entry(150e-9) * 1e9, delta=SLACK * 1e9)
        self.assertAlmostEqual(float(printed["bias_start_mv"]), 10.0, delta=0.05)
        self.assertIn("# latest: cm_i", done.stdout)

    def test_missing_bias_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            done = self.run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("bias_start.dat: no such file", done.stderr)

    def test_garbled_bias_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            done = self.run_post(folder, "--bias-data", str(CASES / "not_a_number.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_bias_without_its_vectors_fails(self):
        # a startup.dat given as the bias file: no bias_run
        with tempfile.TemporaryDirectory() as folder:
            data = startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            done = self.run_post(folder, "--bias-data", str(data))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no vector 'bias_run'", done.stderr)

    def test_moving_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            bias_data(Path(folder) / "bias_start.dat", op_drift=1e-3)
            done = self.run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("bias_op is not one value", done.stderr)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder, "--data", str(CASES / "not_a_number.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a number", done.stderr)

    def test_half_periods_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            startup_data(Path(folder) / "startup.dat", 90e-9, 150e-9, 120e-9)
            done = self.run_post(folder, "--periods", "3.5")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("whole number of LO periods", done.stderr)


if __name__ == "__main__":
    unittest.main()
