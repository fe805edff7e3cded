"""Tests of analysis.boost_post: the nf figure of the boost bench's netlist with a known answer,
and broken inputs."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import conftest  # noqa: F401  (the project's root on sys.path)
from conftest import ROOT
from analysis import boost_post
from analysis.waves import MeasureError
from test_nf_post import GAIN, K_B, raw_text

UNITS = {"rs": 300.15 / 290, "n.xlna.xm2a.nsg13_lv_nmos": 1.0, "n.xgb.xmn.nsg13_lv_nmos": 0.5,
         "n.xmix.xs1.nsg13_lv_nmos": 0.1, "r.xlm.r1": 0.25, "r.xmn.xcm.r1": 0.01, "n.xbias.xmn1.nsg13_lv_nmos": 0.02,
         "rlo0": 0.001, "n.xload.xlb_ip.nsg13_lv_pmos": 6.0, "n.xri.nr1": 0.5}


def plot(overrides=None, drop=()):
    """(name, value) pairs of a noise plot whose devices' powers are UNITS of N_ref."""
    reference = 4 * K_B * 290 * 50 * GAIN ** 2
    units = UNITS | (overrides or {})
    pairs, total = [("frequency", 2.44e9)], 0.0
    for name, unit in units.items():
        if name in drop:
            continue
        total += unit * reference
        pairs += [(f"onoise_{name}", math.sqrt(unit * reference)), (f"onoise_{name}_thermal noise", math.sqrt(unit * reference) / 2)]
    return pairs + [("onoise_spectrum", math.sqrt(total)), ("inoise_spectrum", math.sqrt(total) / GAIN)]


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        figures = boost_post.measure(plot(), 300.15)
        lna = 1.0 + 0.5 + 0.1 + 0.25 + 0.01 + 0.02 + 0.001
        self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(1 + lna), places=9)
        self.assertAlmostEqual(figures["nf_rx_db"], 10 * math.log10(1 + lna + 6.5), places=9)
        self.assertAlmostEqual(figures["rs_temp_k"], 300.15, places=6)
        total = lna + 6.5 + 300.15 / 290
        self.assertAlmostEqual(figures["share_boost_pct"], 100 * 0.5 / total, places=6)
        self.assertAlmostEqual(figures["share_lna_pct"], 100 * 1.0 / total, places=6)

    def test_boost_noise_doubles(self):
        base = boost_post.measure(plot(), 300.15)
        more = boost_post.measure(plot({"n.xgb.xmn.nsg13_lv_nmos": 1.0}), 300.15)
        self.assertAlmostEqual(10 ** (more["nf_db"] / 10) - 10 ** (base["nf_db"] / 10), 0.5, places=9)

    def test_load_left_out(self):
        low, high = boost_post.measure(plot(), 300.15), boost_post.measure(plot({"n.xload.xlb_ip.nsg13_lv_pmos": 12.0}), 300.15)
        self.assertAlmostEqual(low["nf_db"], high["nf_db"], places=9)


class BrokenInput(unittest.TestCase):
    def test_missing_group(self):
        with self.assertRaisesRegex(MeasureError, "boost"):
            boost_post.measure(plot(drop=("n.xgb.xmn.nsg13_lv_nmos",)), 300.15)

    def test_device_outside_every_group(self):
        with self.assertRaisesRegex(MeasureError, "no group"):
            boost_post.measure(plot({"n.xrx.xcore.xlna.xm2.nsg13_lv_nmos": 0.1}), 300.15)

    def test_wrong_temperature(self):
        with self.assertRaisesRegex(MeasureError, "not the run's"):
            boost_post.measure(plot(), 273.15)

    def test_command_missing_and_good_file(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            command = [sys.executable, "-m", "analysis.boost_post", "--temp-k", "300.15"]
            done = subprocess.run(command, cwd=ROOT, env=env | {"SIGNOFF_DIR": folder}, capture_output=True, text=True, timeout=60)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("no such file", done.stderr)
            (Path(folder) / "boost_noise.raw").write_text(raw_text(plot()))
            done = subprocess.run(command, cwd=ROOT, env=env | {"SIGNOFF_DIR": folder}, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertAlmostEqual(float(printed["nf_db"]), 10 * math.log10(2.881), delta=1e-4)


if __name__ == "__main__":
    unittest.main()
