"""analysis.two_tone_post: the three-line fit, IIP3 and slope from synthetic runs with known
answers (I and Q unequal in both orders), the three-phase cycle against start transients, and
missing or garbled inputs."""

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
from analysis import two_tone_post as tt
from analysis.waves import MeasureError

TONE_NAMES = ["time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "v(pin_dbm)", "v(phi_deg)"]
STACK_NAMES = ["time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)", "emf"]
W = {f: 2 * np.pi * f for f in (2e6, 12e6, 22e6)}
TIMES = simulator_times(600e-9, 5e-12, 40e-12, seed=3)


def amplitude_of(dbm):
    """Peak incident-wave amplitude of dbm on 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def pair(cm, diff):
    return cm + diff / 2, cm - diff / 2


def ring(t, amplitude, angle):
    """A start transient at the complex pole (1.96 MHz, 2.5 MHz wide) as I + jQ."""
    return amplitude * np.exp(1j * angle) * np.exp((-np.pi * 2.5e6 + 2j * np.pi * 1.96e6) * t)


def tone_run(path, pin, iip3_i, iip3_q, gain_i, gain_q, slope=3.0, g12=1.4, g22=0.7, phi=0.0, rings=(0.0, 0.0)):
    """two_tone.dat at pin dBm a tone, the LO+12 MHz tone at phi deg: IM3 at 2 MHz (compressive
    sign, turning by 2 phi, Q lagging I by 90 deg) of input power slope * pin - (slope - 1) * iip3
    referred through gain_i, gain_q (V/V); the tones at 12 and 22 MHz with gains g12, g22; start
    transients at the pole, rings = (one that does not turn, one that turns by phi), V at t = 0;
    offset, drift and LO ripple on every node."""
    t = TIMES
    p = math.radians(phi)
    lo = 15e-3 * np.sin(2 * np.pi * F_LO * t)
    drift = 4e-3 + 20e3 * t
    tone = amplitude_of(pin)
    z = (g12 * tone * np.exp(1j * (W[12e6] * t + 1.1 + p)) + g22 * tone * np.exp(1j * (W[22e6] * t - 0.5))
         + ring(t, rings[0], 0.4) + ring(t, rings[1], 2.0 + p))
    lines = []
    for gain, iip3, side in ((gain_i, iip3_i, 1.0), (gain_q, iip3_q, -1j)):
        im3 = gain * amplitude_of(slope * pin - (slope - 1) * iip3)
        lines.append((side * (-im3 * np.exp(1j * (W[2e6] * t + 0.3 + 2 * p)) + z)).real + drift)
    ip, in_ = pair(0.60 + lo, lines[0])
    qp, qn = pair(0.62 - lo, lines[1])
    return write_wrdata(path, TONE_NAMES, [t, ip, in_, qp, qn, np.full_like(t, pin), np.full_like(t, phi)])


def stack_run(path, gain_i, gain_q):
    """stack.dat of a -50 dBm tone (EMF 2 mV, incident 1 mV) with these gains, Q lagging I."""
    t = TIMES
    lo = 15e-3 * np.sin(2 * np.pi * F_LO * t)
    ip, in_ = pair(0.60 + lo, gain_i * 1e-3 * np.cos(W[2e6] * t + 0.4) + 3e-3)
    qp, qn = pair(0.62 - lo, gain_q * 1e-3 * np.sin(W[2e6] * t + 0.4))
    return write_wrdata(path, STACK_NAMES, [t, ip, in_, qp, qn, -4e-4 + 0 * t, 2e-3 + 0 * t])


class Fit(unittest.TestCase):
    def test_three_lines_with_offset_and_drift(self):
        t = TIMES
        y = (2e-3 * np.cos(W[2e6] * t + 0.7) + 30e-3 * np.cos(W[12e6] * t - 1.0) + 10e-3 * np.cos(W[22e6] * t + 2.0)
             + 0.5 + 1e5 * t + 0.3e-3 * np.sin(2 * np.pi * F_LO * t))
        lines = tt.fit_lines(t, y)
        for f, amplitude, phase in ((2e6, 2e-3, 0.7), (12e6, 30e-3, -1.0), (22e6, 10e-3, 2.0)):
            self.assertAlmostEqual(lines[f]["amplitude"] / amplitude, 1.0, delta=1e-3)
            self.assertAlmostEqual(lines[f]["phase_deg"], math.degrees(phase), delta=0.1)

    def test_window_not_covered_fails(self):
        t = np.linspace(0, 500e-9, 5001)
        with self.assertRaisesRegex(MeasureError, "not covered"):
            tt.fit_lines(t, np.sin(W[2e6] * t))

    def test_nan_fails(self):
        y = np.sin(W[2e6] * TIMES)
        y[len(y) // 2] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            tt.fit_lines(TIMES, y)


class Formula(unittest.TestCase):
    def test_iip3_known_answer(self):
        # -30 dBm a tone, IM3 at -70 dBm at the input: IIP3 = -30 + 40/2 = -10 dBm
        gain = 10.0
        iip3, p_im3 = tt.iip3_dbm(-30.0, gain * amplitude_of(-70.0), gain)
        self.assertAlmostEqual(p_im3, -70.0, delta=1e-9)
        self.assertAlmostEqual(iip3, -10.0, delta=1e-9)

    def test_a_factor_of_two_in_amplitude_moves_iip3_by_3_db(self):
        base, _ = tt.iip3_dbm(-30.0, 1e-3, 10.0)
        double, _ = tt.iip3_dbm(-30.0, 2e-3, 10.0)
        self.assertAlmostEqual(base - double, 20 * math.log10(2) / 2, delta=1e-9)

    def test_emf_of_a_level(self):
        self.assertAlmostEqual(tt.emf_of(-50.0), 2e-3, delta=1e-12)
        self.assertAlmostEqual(tt.emf_of(-30.0), 20e-3, delta=1e-10)

    def test_zero_gain_or_amplitude_fails(self):
        with self.assertRaises(MeasureError):
            tt.iip3_dbm(-30.0, 1e-3, 0.0)
        with self.assertRaises(MeasureError):
            tt.iip3_dbm(-30.0, 0.0, 10.0)


class Record(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "stack" / "tt").mkdir(parents=True)
        for pin in (-30, -25):
            (self.root / "tones" / f"tt_pin_{pin}").mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def build(self, iip3_i, iip3_q, gain_i=11.0, gain_q=9.0, slope=3.0):
        stack_run(self.root / "stack" / "tt" / "stack.dat", gain_i, gain_q)
        for pin in (-30, -25):
            tone_run(self.root / "tones" / f"tt_pin_{pin}" / "two_tone.dat", pin, iip3_i, iip3_q, gain_i, gain_q, slope)
        return self.root / "tones", self.root / "stack"

    def test_known_iip3_unequal_in_both_orders(self):
        for iip3_i, iip3_q in ((-10.0, -12.0), (-12.0, -10.0)):
            rows, figures = tt.record(*self.build(iip3_i, iip3_q))
            self.assertEqual([row["pin_dbm"] for row in rows], [-30.0, -25.0])
            self.assertFalse(any(row["cycled"] for row in rows))
            for row in rows:
                self.assertAlmostEqual(row["iip3_i_dbm"], iip3_i, delta=0.05)
                self.assertAlmostEqual(row["iip3_q_dbm"], iip3_q, delta=0.05)
                self.assertAlmostEqual(row["iip3_dbm"], -12.0, delta=0.05)
                self.assertAlmostEqual(row["p_im3_in_i_dbm"], 3 * row["pin_dbm"] - 2 * iip3_i, delta=0.1)
            self.assertAlmostEqual(figures["iip3_dbm"], -12.0, delta=0.05)
            self.assertAlmostEqual(figures["im3_slope_i"], 3.0, delta=0.02)
            self.assertAlmostEqual(figures["im3_slope_q"], 3.0, delta=0.02)
            self.assertLess(figures["iip3_spread_db"], 0.05)

    def test_gains_and_rejection(self):
        rows, figures = tt.record(*self.build(-10.0, -10.0, gain_i=11.0, gain_q=9.0))
        self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(11), delta=2e-3)
        self.assertAlmostEqual(figures["gain_q_db"], 20 * math.log10(9), delta=2e-3)
        self.assertAlmostEqual(rows[0]["gain12_i_db"], 20 * math.log10(1.4), delta=0.01)
        self.assertAlmostEqual(rows[0]["gain22_q_db"], 20 * math.log10(0.7), delta=0.01)
        # the lesser rejection: Q's gain of 9 against the same tone gains
        self.assertAlmostEqual(figures["rej12_db"], 20 * math.log10(9 / 1.4), delta=0.01)
        self.assertAlmostEqual(figures["rej22_db"], 20 * math.log10(9 / 0.7), delta=0.01)
        self.assertLess(figures["im3_iq_err_deg"], 0.5)

    def test_a_slope_off_three_is_reported(self):
        rows, figures = tt.record(*self.build(-10.0, -10.0, slope=2.5))
        self.assertAlmostEqual(figures["im3_slope_i"], 2.5, delta=0.02)
        self.assertGreater(figures["iip3_spread_db"], 1.0)
        text = "\n".join(tt._record_lines(rows, figures, "tones", "stack"))
        self.assertIn("NOT within 3 +- 0.3", text)

    def cycle(self, rings, phases=(0, 90, 180, 270)):
        stack_run(self.root / "stack" / "tt" / "stack.dat", 11.0, 9.0)
        for pin in (-30, -25):
            for phi in phases:
                folder = self.root / "tones" / f"tt_pin_{pin}_phi_{phi}"
                folder.mkdir(parents=True, exist_ok=True)
                tone_run(folder / "two_tone.dat", pin, -10.0, -12.0, 11.0, 9.0, phi=phi,
                         rings=tuple(ring * 10 ** ((pin + 30) / 20) if index else ring for index, ring in enumerate(rings)))
        for pin in (-30, -25):
            shutil.rmtree(self.root / "tones" / f"tt_pin_{pin}")
        return self.root / "tones", self.root / "stack"

    def test_cycle_takes_out_the_start_transients(self):
        # rings of 8 mV (fixed) and 20 mV (with the first tone's level and phase) at t = 0
        rows, figures = tt.record(*self.cycle((8e-3, 20e-3)))
        for row in rows:
            self.assertTrue(row["cycled"])
            self.assertEqual(row["runs"], 4)
            self.assertAlmostEqual(row["iip3_i_dbm"], -10.0, delta=0.05)
            self.assertAlmostEqual(row["iip3_q_dbm"], -12.0, delta=0.05)
        self.assertAlmostEqual(figures["im3_slope_i"], 3.0, delta=0.02)
        self.assertAlmostEqual(figures["im3_slope_q"], 3.0, delta=0.02)
        # the phi = 0 run alone is off by more than 0.5 dB at -30 dBm
        low = rows[0]
        self.assertGreater(abs(20 * math.log10(low["im3_plain_i_mv"] / low["im3_i_mv"])), 0.5)

    def test_an_incomplete_cycle_fails(self):
        with self.assertRaisesRegex(MeasureError, "needs 0 alone, or 0, 90, 180, 270"):
            tt.record(*self.cycle((0.0, 0.0), phases=(0, 120, 240)))

    def test_one_level_fails(self):
        tones, stack = self.build(-10.0, -10.0)
        shutil.rmtree(tones / "tt_pin_-25")
        with self.assertRaisesRegex(MeasureError, "two or more distinct levels"):
            tt.record(tones, stack)

    def test_no_stack_run_fails(self):
        tones, stack = self.build(-10.0, -10.0)
        (stack / "tt" / "stack.dat").unlink()
        with self.assertRaisesRegex(MeasureError, "0 stack.dat"):
            tt.record(tones, stack)

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(MeasureError, "no such folder"):
            tt.record(self.root / "nothing", self.root / "stack")

    def test_garbled_run_fails(self):
        tones, stack = self.build(-10.0, -10.0)
        shutil.copyfile(CASES / "garbled_row.dat", tones / "tt_pin_-25" / "two_tone.dat")
        with self.assertRaisesRegex(MeasureError, "the row has 5 values"):
            tt.record(tones, stack)

    def test_level_not_constant_fails(self):
        t = TIMES
        path = self.root / "tones" / "tt_pin_-30" / "two_tone.dat"
        write_wrdata(path, TONE_NAMES, [t, *(np.full_like(t, 0.6) for _ in range(4)), -30 + 1e3 * t, 0 * t])
        with self.assertRaisesRegex(MeasureError, "not one constant"):
            tt.measure_run(path)


class Command(unittest.TestCase):
    """python3 -m analysis.two_tone_post as signoff runs it, from the root with SIGNOFF_DIR."""

    def run_post(self, *args, folder=None):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env |= {"SIGNOFF_DIR": str(folder)} if folder else {}
        return subprocess.run([sys.executable, "-m", "analysis.two_tone_post", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)

    def test_one_run_prints_name_equals_number(self):
        with tempfile.TemporaryDirectory() as folder:
            tone_run(Path(folder) / "two_tone.dat", -30, -10.0, -12.0, 11.0, 9.0)
            done = self.run_post(folder=folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertEqual(list(printed), ["pin_dbm", "phi_deg", "im3_i_mv", "im3_q_mv", "tone12_i_mv", "tone22_i_mv",
                                         "tone12_q_mv", "tone22_q_mv", "im3_iq_deg"])
        self.assertAlmostEqual(float(printed["pin_dbm"]), -30.0, delta=1e-9)
        self.assertAlmostEqual(float(printed["im3_i_mv"]), 11.0 * amplitude_of(-70.0) * 1e3, delta=1e-3)
        self.assertAlmostEqual(float(printed["tone12_i_mv"]), 1.4 * amplitude_of(-30.0) * 1e3, delta=1e-3)
        self.assertAlmostEqual(float(printed["im3_iq_deg"]), -90.0, delta=0.5)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_post(folder=folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_record_needs_both_folders(self):
        done = self.run_post("--tones", "build")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("both --tones and --stack", done.stderr)


if __name__ == "__main__":
    unittest.main()
