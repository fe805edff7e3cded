"""The IF chain's measurement code: analysis.if_noise_post (a noise plot with a known answer and
broken plots), analysis.if_settle_post (exponentials of known tau, in both orders, and an
unsettled signal) and analysis.if_ac's figures (a missing or repeated figure fails)."""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import write_wrdata
from analysis import if_ac, if_noise_post, if_settle_post
from analysis.waves import MeasureError

GAIN = 5.0


def noise_plot(densities_nv, gain=GAIN, drop=(), extra=()):
    """(name, value) pairs of a noise plot: each device's output noise density (nV/sqrt(Hz))."""
    pairs = [("frequency", 2e6)]
    total = 0.0
    for name, nv in densities_nv.items():
        if name in drop:
            continue
        pairs.append((f"onoise_{name}", nv * 1e-9))
        pairs.append((f"onoise_{name}_thermal noise", nv * 0.5e-9))
        total += (nv * 1e-9) ** 2
    pairs += list(extra)
    pairs += [("onoise_spectrum", math.sqrt(total)), ("inoise_spectrum", 1e-9), ("chain_gain", gain),
              ("chain_gain_i", gain / 2)]
    return pairs


DEVICES = {"n.xif.xbqi.xm1.nsg13_lv_nmos": 30.0, "n.xif.xbqq.xm1.nsg13_lv_nmos": 30.0, "r.xif.xppf.xr1": 20.0,
           "n.xif.xbuf.xm1.nsg13_lv_nmos": 10.0, "p.xif.xpia.nsg13_lv_pmos": 2.0, "n.xbias.xmn5.nsg13_lv_nmos": 1.0,
           "n.xif.xmin.nsg13_lv_nmos": 0.5, "r.xri.xr1": 40.0}


class IfNoise(unittest.TestCase):
    def test_known_answer(self):
        got = if_noise_post.measure(noise_plot(DEVICES))
        chain = math.sqrt(30 ** 2 * 2 + 20 ** 2 + 10 ** 2 + 2 ** 2 + 1 + 0.5 ** 2)
        self.assertAlmostEqual(got["if_out_noise_nv"], chain, delta=1e-6)
        self.assertAlmostEqual(got["if_noise_nv"], chain / GAIN, delta=1e-6)
        self.assertAlmostEqual(got["if_noise_i_nv"], 2 * chain / GAIN, delta=1e-6)
        self.assertAlmostEqual(got["share_ppf_pct"], 100 * 400 / chain ** 2, delta=1e-6)
        self.assertNotIn("share_next_pct", got)

    def test_gain_halved_doubles_the_input_noise(self):
        a = if_noise_post.measure(noise_plot(DEVICES))
        b = if_noise_post.measure(noise_plot(DEVICES, gain=GAIN / 2))
        self.assertAlmostEqual(b["if_noise_nv"], 2 * a["if_noise_nv"], delta=1e-9)

    def test_missing_block_fails(self):
        with self.assertRaisesRegex(MeasureError, "buffer"):
            if_noise_post.measure(noise_plot(DEVICES, drop=("n.xif.xbuf.xm1.nsg13_lv_nmos",)))

    def test_device_outside_every_block_fails(self):
        with self.assertRaisesRegex(MeasureError, "lies in no group"):
            if_noise_post.measure(noise_plot(DEVICES | {"n.xstray.nsg13_lv_nmos": 1.0}))

    def test_no_gain_fails(self):
        pairs = [p for p in noise_plot(DEVICES) if p[0] != "chain_gain"]
        with self.assertRaisesRegex(MeasureError, "chain_gain 0 times"):
            if_noise_post.measure(pairs)

    def test_sum_disagrees_fails(self):
        pairs = [(n, v * 1.2 if n == "onoise_spectrum" else v) for n, v in noise_plot(DEVICES)]
        with self.assertRaisesRegex(MeasureError, "adds to"):
            if_noise_post.measure(pairs)


def settle_data(path, tau_cm=300e-9, tau_diff=500e-9, diff0=20e-3, swap=False, t_end=8e-6):
    t = np.linspace(0, t_end, 80001)
    cm = 0.3 * (1 - 0.5 * np.exp(-t / tau_cm))
    d_i = diff0 * np.exp(-t / tau_diff)
    d_q = 0.5 * diff0 * np.exp(-t / (tau_diff / 2))
    if swap:
        d_i, d_q = d_q, d_i
    supply = -100e-6 * (1 - np.exp(-t / 50e-9)) - 1e-9
    return write_wrdata(path, ["time", "i(vdd_if)", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)"],
                        [t, supply, cm + d_i / 2, cm - d_i / 2, cm + d_q / 2, cm - d_q / 2])


class IfSettle(unittest.TestCase):
    def test_known_answer_in_both_orders(self):
        # the I pair's 20 mV decays with 500 ns into 1 mV at 500 ns * ln 20 = 1498 ns; the common
        # mode's 50 % into 5 % at 300 ns * ln 10 = 691 ns
        for swap in (False, True):
            with tempfile.TemporaryDirectory() as d:
                time, details = if_settle_post.measure(settle_data(Path(d) / "s.dat", swap=swap))
            self.assertAlmostEqual(time, 500 * math.log(20), delta=3)
            self.assertEqual(details["latest"], "diff_q" if swap else "diff_i")

    def test_common_mode_latest(self):
        with tempfile.TemporaryDirectory() as d:
            time, details = if_settle_post.measure(settle_data(Path(d) / "s.dat", tau_cm=1e-6, diff0=1e-4))
        # the final value is the mean of the last 500 ns, still 0.5 exp(-7.75) short of 0.3
        offset = 0.3 * 0.5 * (math.exp(-7.5) - math.exp(-8)) / 0.5
        band = 0.05 * (0.3 - offset)
        self.assertAlmostEqual(time, 1000 * math.log(0.15 / (band + offset)), delta=1)

    def test_never_settles(self):
        with tempfile.TemporaryDirectory() as d:
            time, details = if_settle_post.measure(settle_data(Path(d) / "s.dat", tau_diff=3e-6, diff0=1.0))
        self.assertAlmostEqual(time, 8000, delta=1e-6)
        self.assertFalse(details["signals"][details["latest"]]["settled"])

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as d:
            t = np.linspace(0, 8e-6, 1001)
            path = write_wrdata(Path(d) / "s.dat", ["time", "v(if_ip)"], [t, 0 * t])
            with self.assertRaisesRegex(MeasureError, "no vector"):
                if_settle_post.measure(path)


class IfAc(unittest.TestCase):
    LOG = "\n".join(f"{name} = 1.5" for name in if_ac.FIGURES) + "\nrej_p7_db = 22\n"

    def test_figures_in_order(self):
        got = if_ac.figures_of("* a comment\n" + self.LOG)
        self.assertEqual(list(got)[:len(if_ac.FIGURES)], list(if_ac.FIGURES))
        self.assertEqual(got["rej_p7_db"], "22")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(MeasureError, "printed no if_irr_db"):
            if_ac.figures_of(self.LOG.replace("if_irr_db = 1.5\n", ""))

    def test_repeated_or_garbled_figure_fails(self):
        with self.assertRaisesRegex(MeasureError, "twice"):
            if_ac.figures_of(self.LOG + "if_gain_db = 2\n")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            if_ac.figures_of(self.LOG.replace("if_gain_db = 1.5", "if_gain_db = nan_x"))


if __name__ == "__main__":
    unittest.main()
