"""analysis.stack_post: every figure of a synthetic stack.dat with known answers, I and Q
unequal in both orders, and the command's failures (missing, garbled, no supply)."""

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

from conftest import CASES, F_LO, ROOT, W_IF, simulator_times, write_wrdata
from analysis.stack_post import measure, measure_chain
from analysis.waves import MeasureError

NAMES = ["time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)", "emf"]
FILES = Path(tempfile.mkdtemp(prefix="stack_post_test_"))
atexit.register(shutil.rmtree, FILES, True)


def stack_data(folder, amp_i, amp_q, cm_i=0.60, cm_q=0.62, sign=-1.0, emf=2e-3):
    """A stack.dat in folder: differential amplitudes amp_i, amp_q (V peak), Q lagging I by
    90 deg, LO ripple on every node, a supply current of 400 uA whose value at t = 0 is 5 %
    above it and decays within a few ns, and the source's EMF column. Written once per set of
    values, then copied."""
    path = Path(folder) / "stack.dat"
    shutil.copyfile(_stack_file(amp_i, amp_q, cm_i, cm_q, sign, emf), path)
    return path


@functools.lru_cache(maxsize=None)
def _stack_file(amp_i, amp_q, cm_i, cm_q, sign, emf, current=400e-6, start_excess=0.05):
    t = simulator_times(600e-9, 5e-12, 40e-12, seed=2)
    lo = np.sin(2 * np.pi * F_LO * t)
    tone_i, tone_q = np.cos(W_IF * t + 0.4), np.sin(W_IF * t + 0.4)
    columns = [t,
               cm_i + amp_i / 2 * tone_i + 20e-3 * lo, cm_i - amp_i / 2 * tone_i + 20e-3 * lo,
               cm_q + amp_q / 2 * tone_q - 20e-3 * lo, cm_q - amp_q / 2 * tone_q - 20e-3 * lo,
               sign * current * (1 + start_excess * np.exp(-t / 3e-9)) * (1 + 0.3 * lo), np.full_like(t, emf)]
    return write_wrdata(FILES / f"stack{len(list(FILES.iterdir()))}.dat", NAMES, columns)


CHAIN_NAMES = ["time", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "i(vsup_if)"]


def chain_data(folder, amp_i, amp_q, current=150e-6, sign=-1.0):
    """A chain.dat in folder: the chain's outputs with differential amplitudes amp_i, amp_q (V
    peak), Q lagging I, on a 0.3 V common mode, and the chain's supply current."""
    t = simulator_times(600e-9, 5e-12, 40e-12, seed=3)
    tone_i, tone_q = np.cos(W_IF * t - 1.1), np.sin(W_IF * t - 1.1)
    columns = [t, 0.3 + amp_i / 2 * tone_i, 0.3 - amp_i / 2 * tone_i, 0.3 + amp_q / 2 * tone_q,
               0.3 - amp_q / 2 * tone_q, sign * current + 0 * t]
    return write_wrdata(Path(folder) / "chain.dat", CHAIN_NAMES, columns)


class Chain(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_answers_in_both_orders(self):
        for amp_i, amp_q in ((30e-3, 25e-3), (25e-3, 30e-3)):
            figures = measure_chain(chain_data(self.dir, amp_i, amp_q), 2e-3, 640.0, 1.2)
            self.assertAlmostEqual(figures["rx_gain_i_db"], 20 * math.log10(amp_i / 1e-3), delta=2e-3)
            self.assertAlmostEqual(figures["rx_gain_q_db"], 20 * math.log10(amp_q / 1e-3), delta=2e-3)
            self.assertAlmostEqual(figures["rx_gain_db"], 20 * math.log10(25), delta=2e-3)
            self.assertAlmostEqual(figures["power_if_uw"], 180.0, delta=1e-6)
            self.assertAlmostEqual(figures["rx_power_uw"], 820.0, delta=1e-6)

    def test_emf_scales_the_gain(self):
        a = measure_chain(chain_data(self.dir, 30e-3, 30e-3), 2e-3, 640.0, 1.2)
        b = measure_chain(chain_data(self.dir, 30e-3, 30e-3), 4e-3, 640.0, 1.2)
        self.assertAlmostEqual(a["rx_gain_db"] - b["rx_gain_db"], 20 * math.log10(2), delta=1e-6)

    def test_chain_current_of_the_wrong_sign_fails(self):
        with self.assertRaisesRegex(MeasureError, "not a positive current"):
            measure_chain(chain_data(self.dir, 30e-3, 30e-3, sign=+1.0), 2e-3, 640.0, 1.2)


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_answers(self):
        figures = measure(stack_data(self.dir, 10e-3, 8e-3), vdd=1.2)
        self.assertEqual(list(figures), ["gain_i_db", "gain_q_db", "gain_db", "power_uw", "cm_split_mv", "op_current_err_pct", "emf_v"])
        self.assertEqual(figures["emf_v"], 2e-3)
        self.assertAlmostEqual(figures["gain_i_db"], 20.0, delta=2e-3)
        self.assertAlmostEqual(figures["gain_q_db"], 20 * math.log10(8), delta=2e-3)
        self.assertEqual(figures["gain_db"], figures["gain_q_db"])
        self.assertAlmostEqual(figures["power_uw"], 480.0, delta=0.2)
        self.assertAlmostEqual(figures["cm_split_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["op_current_err_pct"], 5.0, delta=0.05)

    def test_lesser_of_i_and_q_in_both_orders(self):
        for amp_i, amp_q in ((10e-3, 7e-3), (7e-3, 10e-3)):
            figures = measure(stack_data(self.dir, amp_i, amp_q), vdd=1.2)
            self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(amp_i / 1e-3), delta=2e-3)
            self.assertAlmostEqual(figures["gain_q_db"], 20 * math.log10(amp_q / 1e-3), delta=2e-3)
            self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(7), delta=2e-3)

    def test_cm_split_in_both_orders(self):
        for cm_i, cm_q in ((0.55, 0.58), (0.58, 0.55)):
            figures = measure(stack_data(self.dir, 10e-3, 10e-3, cm_i, cm_q), vdd=1.2)
            self.assertAlmostEqual(figures["cm_split_mv"], 30.0, delta=0.1)

    def test_emf_and_vdd_scale(self):
        base = measure(stack_data(self.dir, 10e-3, 10e-3), vdd=1.2)
        other = measure(stack_data(self.dir, 10e-3, 10e-3, emf=4e-3), vdd=1.14)
        self.assertAlmostEqual(base["gain_db"] - other["gain_db"], 20 * math.log10(2), delta=1e-6)
        self.assertAlmostEqual(other["power_uw"], base["power_uw"] * 1.14 / 1.2, delta=1e-6)

    def test_supply_current_of_the_wrong_sign_fails(self):
        path = stack_data(self.dir, 10e-3, 10e-3, sign=+1.0)
        with self.assertRaisesRegex(MeasureError, "not a positive current"):
            measure(path, vdd=1.2)

    def test_no_vdd_fails(self):
        with self.assertRaisesRegex(MeasureError, "supply voltage"):
            measure(stack_data(self.dir, 10e-3, 10e-3), vdd=None)

    def test_emf_column_missing_varying_or_not_positive_fails(self):
        t = np.linspace(0, 600e-9, 6001)
        nodes = [np.full_like(t, 0.6) for _ in range(4)]
        path = write_wrdata(self.dir / "stack.dat", NAMES[:6], [t, *nodes, -4e-4 + 0 * t])
        with self.assertRaisesRegex(MeasureError, "no vector 'emf'"):
            measure(path, vdd=1.2)
        for emf in (np.where(t < 300e-9, 2e-3, 2.1e-3), np.zeros_like(t), np.full_like(t, -2e-3)):
            path = write_wrdata(self.dir / "stack.dat", NAMES, [t, *nodes, -4e-4 + 0 * t, emf])
            with self.assertRaisesRegex(MeasureError, "emf column is not one positive value"):
                measure(path, vdd=1.2)

    def test_short_run_fails(self):
        t = np.linspace(0, 500e-9, 5001)
        path = write_wrdata(self.dir / "stack.dat", NAMES, [t, *(np.full_like(t, 0.6) for _ in range(4)), -4e-4 + 0 * t, 2e-3 + 0 * t])
        with self.assertRaisesRegex(MeasureError, "not covered"):
            measure(path, vdd=1.2)

    def test_a_missing_vector_fails(self):
        t = np.linspace(0, 600e-9, 6001)
        path = write_wrdata(self.dir / "stack.dat", NAMES[:5] + ["i(vdd)", "emf"], [t, *(np.full_like(t, 0.6) for _ in range(4)), -4e-4 + 0 * t, 2e-3 + 0 * t])
        with self.assertRaisesRegex(MeasureError, "no vector 'i\\(vsup\\)'"):
            measure(path, vdd=1.2)


class Command(unittest.TestCase):
    """python3 -m analysis.stack_post as signoff runs it: from the root, with SIGNOFF_DIR and SIGNOFF_VDD."""

    def run_post(self, folder, *args, vdd="1.2"):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env |= {"SIGNOFF_DIR": str(folder)} | ({"SIGNOFF_VDD": vdd} if vdd else {})
        return subprocess.run([sys.executable, "-m", "analysis.stack_post", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)

    def test_prints_name_equals_number(self):
        with tempfile.TemporaryDirectory() as folder:
            stack_data(folder, 10e-3, 8e-3)
            done = self.run_post(folder, "--chain", "none")
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertEqual(list(printed), ["gain_i_db", "gain_q_db", "gain_db", "power_uw", "cm_split_mv", "op_current_err_pct"])
        self.assertAlmostEqual(float(printed["gain_db"]), 20 * math.log10(8), delta=2e-3)
        self.assertAlmostEqual(float(printed["power_uw"]), 480.0, delta=0.2)
        self.assertNotIn("e", "".join(printed.values()))  # fixed point: no unit prefix in doubt

    def test_prints_the_chain(self):
        with tempfile.TemporaryDirectory() as folder:
            stack_data(folder, 10e-3, 8e-3)
            chain_data(folder, 30e-3, 25e-3)
            done = self.run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertEqual(list(printed)[6:], ["rx_gain_i_db", "rx_gain_q_db", "rx_gain_db", "power_if_uw", "rx_power_uw"])
        self.assertAlmostEqual(float(printed["rx_gain_db"]), 20 * math.log10(25), delta=2e-3)
        self.assertAlmostEqual(float(printed["rx_power_uw"]), 480.0 + 180.0, delta=0.2)

    def test_missing_chain_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stack_data(folder, 10e-3, 8e-3)
            done = self.run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("chain.dat: no such file", done.stderr)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder, "--data", str(CASES / "garbled_row.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("the row has 5 values", done.stderr)

    def test_no_vdd_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stack_data(folder, 10e-3, 8e-3)
            done = self.run_post(folder, vdd=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("supply voltage", done.stderr)


if __name__ == "__main__":
    unittest.main()
