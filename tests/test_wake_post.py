"""The wake decks' measures: analysis.settle.from_time, and startup_post and if_settle_post counted
from a reference time (pd's fall) with --from-ns and --figure: synthetic records whose signals
are disturbed before the reference and recover after it with known time constants."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import F_LO, ROOT, simulator_times, write_wrdata
from analysis import if_settle_post, settle, startup_post
from analysis.waves import MeasureError

SLACK = 1e-9  # as test_startup_post: chords through 40 ps samples of the LO ripple
T_OFF = 500e-9


LEVELS = {"supply_current": (550e-6, 1e-6), "cm_i": (0.60, 1.05), "cm_q": (0.61, 1.05)}


def entry(tau, name="cm_i", t_end=1.7e-6, window=200e-9):
    """Where final - (final - low) exp(-t/tau), t from T_OFF, enters the 5 % band of its final
    value, the mean over the last 200 ns, which still holds a little of the exponential."""
    final, low = LEVELS[name]
    step = final - low
    a, b = t_end - window - T_OFF, t_end - T_OFF
    tail = step * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / window
    mean = final - tail
    return tau * math.log(abs(step) / (0.05 * abs(mean) + abs(tail)))


def recovery(t, tau, final, low):
    """final before pd rises (50 ns), low while pd is high, back to final from T_OFF with tau."""
    y = np.full_like(t, final)
    y[(t >= 50e-9) & (t < T_OFF)] = low
    after = t >= T_OFF
    y[after] = final - (final - low) * np.exp(-(t[after] - T_OFF) / tau)
    return y


def wake_data(path, tau_current, tau_i, tau_q, t_end=1.7e-6):
    """wake.dat: supply current, CM_I and CM_Q off in power-down and recovering from T_OFF,
    with LO ripple and a 2 MHz tone on the pairs; v(pd) as the deck writes it."""
    t = simulator_times(t_end, 10e-12, 40e-12, seed=7)
    lo = np.sin(2 * np.pi * F_LO * t)
    tone = 2e-3 * np.cos(2 * np.pi * 2e6 * t)
    current = recovery(t, tau_current, *LEVELS["supply_current"]) * (1 + 0.1 * lo)
    cm_i, cm_q = recovery(t, tau_i, *LEVELS["cm_i"]), recovery(t, tau_q, *LEVELS["cm_q"])
    pd = np.where((t >= 50e-9) & (t < T_OFF), 1.2, 0.0)
    return write_wrdata(path, ["time", "i(vsup)", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(pd)"],
                        [t, -current, cm_i + tone + 15e-3 * lo, cm_i - tone + 15e-3 * lo,
                         cm_q + tone - 15e-3 * lo, cm_q - tone - 15e-3 * lo, pd])


def bias_data(path, t_end=1.7e-6, end=0.400, op=0.4002):
    t = simulator_times(t_end, 10e-12, 40e-12, seed=8)
    run = recovery(t, 50e-9, end, 1.2) + 2e-3 * np.sin(2 * np.pi * F_LO * t)
    return write_wrdata(path, ["time", "bias_run", "bias_op"], [t, run, op + 0 * t])


class FromTime(unittest.TestCase):
    def test_interpolated_first_point(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        times, cut = settle.from_time(t, {"y": np.array([0.0, 10.0, 20.0, 40.0])}, 1.25)
        np.testing.assert_allclose(times, [0.0, 0.75, 1.75])
        np.testing.assert_allclose(cut["y"], [12.5, 20.0, 40.0])

    def test_start_on_a_sample(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        times, cut = settle.from_time(t, {"y": np.array([0.0, 10.0, 20.0, 40.0])}, 1.0)
        np.testing.assert_allclose(times, [0.0, 1.0, 2.0])
        np.testing.assert_allclose(cut["y"], [10.0, 20.0, 40.0])

    def test_zero_keeps_the_record(self):
        t = np.array([0.0, 1.0, 2.0])
        times, cut = settle.from_time(t, {"y": np.array([1.0, 2.0, 3.0])}, 0.0)
        np.testing.assert_allclose(times, t)
        np.testing.assert_allclose(cut["y"], [1.0, 2.0, 3.0])

    def test_outside_the_record_fails(self):
        t = np.array([0.0, 1.0, 2.0])
        for start in (-1.0, 2.0, 5.0, float("nan")):
            with self.assertRaises(MeasureError, msg=start):
                settle.from_time(t, {"y": t}, start)

    def test_wrong_length_fails(self):
        with self.assertRaisesRegex(MeasureError, "points"):
            settle.from_time(np.array([0.0, 1.0, 2.0]), {"y": np.array([1.0, 2.0])}, 0.5)


class WakeFront(unittest.TestCase):
    def test_counted_from_pd_fall(self):
        with tempfile.TemporaryDirectory() as folder:
            data = wake_data(Path(folder) / "wake.dat", 90e-9, 150e-9, 120e-9)
            figures, details = startup_post.measure(data, start=T_OFF)
            whole, _ = startup_post.measure(data)
        self.assertEqual(details["latest"], "cm_i")
        self.assertAlmostEqual(figures["settle_ns"] * 1e-9, entry(150e-9), delta=SLACK)
        for name, tau in zip(("supply_current", "cm_i", "cm_q"), (90e-9, 150e-9, 120e-9)):
            self.assertAlmostEqual(details["signals"][name]["time"], entry(tau, name), delta=SLACK, msg=name)
        # from t = 0 the same record reads the reference time more
        self.assertAlmostEqual(whole["settle_ns"] * 1e-9, T_OFF + entry(150e-9), delta=SLACK)
        # 10 mV less what is left of the two recoveries at the end: 0.45 V (e^-8 - e^-10)
        self.assertAlmostEqual(figures["cm_split_mv"], 10.0 - 450 * (math.exp(-8) - math.exp(-10)), delta=0.02)

    def test_command_prints_wake_ns(self):
        with tempfile.TemporaryDirectory() as folder:
            wake_data(Path(folder) / "wake.dat", 90e-9, 120e-9, 200e-9)
            bias_data(Path(folder) / "wake_bias.dat")
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | {"SIGNOFF_DIR": folder}
            done = subprocess.run([sys.executable, "-m", "analysis.startup_post", "--data", f"{folder}/wake.dat",
                                   "--bias-data", f"{folder}/wake_bias.dat", "--from-ns", "500", "--figure", "wake_ns"],
                                  cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n") if not line.startswith("#"))
        self.assertEqual(list(printed), ["wake_ns", "cm_split_mv", "bias_start_mv"])
        self.assertAlmostEqual(float(printed["wake_ns"]), entry(200e-9, "cm_q") * 1e9, delta=SLACK * 1e9)
        self.assertAlmostEqual(float(printed["bias_start_mv"]), 0.2, delta=0.05)
        self.assertIn("# latest: cm_q", done.stdout)
        self.assertIn("# counted from 500 ns", done.stdout)

    def test_reference_after_the_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            data = wake_data(Path(folder) / "wake.dat", 90e-9, 120e-9, 200e-9, t_end=0.4e-6)
            with self.assertRaisesRegex(MeasureError, "reference time"):
                startup_post.measure(data, start=T_OFF)


def chain_data(path, tau_cm=400e-9, tau_diff=600e-9, diff0=20e-3, t_end=6e-6, t_pd=50e-9):
    """wake_chain.dat: the chain's common modes and current off until t_pd, then recovering;
    the differential outputs kicked at t_pd and decaying."""
    t = np.linspace(0, t_end, 60001)
    after = np.clip(t - t_pd, 0, None)
    on = t >= t_pd
    cm = np.where(on, 0.39 * (1 - 0.5 * np.exp(-after / tau_cm)), 0.0)
    d_i = np.where(on, diff0 * np.exp(-after / tau_diff), 0.0)
    d_q = np.where(on, -0.5 * diff0 * np.exp(-after / tau_diff), 0.0)
    supply = np.where(on, -195e-6 * (1 - 0.5 * np.exp(-after / 100e-9)), -1e-9)
    return write_wrdata(path, ["time", "i(vdd_if)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)"],
                        [t, supply, cm + d_i / 2, cm - d_i / 2, cm + d_q / 2, cm - d_q / 2])


class WakeChain(unittest.TestCase):
    def test_counted_from_pd_fall(self):
        # the I pair's 20 mV decays with 600 ns into 1 mV at 600 ns * ln 20 from pd's fall
        with tempfile.TemporaryDirectory() as d:
            data = chain_data(Path(d) / "wake_chain.dat")
            time, details = if_settle_post.measure(data, start=50e-9)
            whole, _ = if_settle_post.measure(data)
        self.assertAlmostEqual(time, 600 * math.log(20), delta=3)
        self.assertEqual(details["latest"], "diff_i")
        self.assertAlmostEqual(whole - time, 50, delta=3)

    def test_command_prints_wake_chain_ns(self):
        with tempfile.TemporaryDirectory() as d:
            chain_data(Path(d) / "wake_chain.dat")
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | {"SIGNOFF_DIR": d}
            done = subprocess.run([sys.executable, "-m", "analysis.if_settle_post", "--data", f"{d}/wake_chain.dat",
                                   "--from-ns", "50", "--figure", "wake_chain_ns"],
                                  cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n") if not line.startswith("#"))
        self.assertEqual(list(printed), ["wake_chain_ns"])
        self.assertAlmostEqual(float(printed["wake_chain_ns"]), 600 * math.log(20), delta=3)

    def test_unknown_figure_fails(self):
        with tempfile.TemporaryDirectory() as d:
            chain_data(Path(d) / "wake_chain.dat")
            done = subprocess.run([sys.executable, "-m", "analysis.if_settle_post", "--data", f"{d}/wake_chain.dat",
                                   "--figure", "settle"], cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
