"""analysis.trim: the successive approximation on made-up gain laws, the deck it builds,
and the whole command on a small stand-in stack deck run by ngspice (plain resistors and
sine sources, whose IF amplitude follows a known gain law of the code)."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import ROOT
from analysis.trim import build_deck, cell_names, header_params, log_failures, sar_search, spiceinit_text
from analysis.waves import MeasureError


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


class Deck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "circuit").mkdir()
        (self.root / "circuit/blixer_core.sp").write_text(".subckt blixer_core a b\nR1 a b 1k\n.ends\n")
        self.deck = "\n".join([
            "stack bench", ".include circuit/bias_gen.sp", ".include circuit/blixer_core.sp", ".inc 'circuit/cp_load.sp'",
            ".param vdd = 1.2", ".param code = 8", ".param lbond=1.5n vdd=1.3", ".param x = a + b",
            "vsup vdd 0 {vdd}", ".end", "after the end"])

    def tearDown(self):
        self.folder.cleanup()

    def test_built_deck(self):
        text = build_deck(self.deck, 11, "/h/header.spice", "/n/cells.spice", {"bias_gen", "cp_load"}, self.root)
        lines = text.split("\n")
        self.assertEqual(lines[:3], ["stack bench", '.include "/h/header.spice"', '.include "/n/cells.spice"'])
        self.assertNotIn(".include circuit/bias_gen.sp", lines)
        self.assertTrue(any(line.startswith("* trim: dropped") and "bias_gen" in line for line in lines))
        self.assertTrue(any(line.startswith("* trim: dropped") and "cp_load" in line for line in lines))
        self.assertIn(f'.include "{(self.root / "circuit/blixer_core.sp").resolve()}"', lines)
        self.assertIn(".param code = 11", lines)
        self.assertNotIn(".param code = 8", lines)
        self.assertIn(".param lbond = 1.5n", lines)  # the header's vdd holds: the deck's own is taken out
        self.assertFalse(any(line.startswith(".param vdd") for line in lines))
        self.assertIn(".param x = a + b", lines)  # other .param lines stay as written
        self.assertEqual(lines[-2:], [".end", ""])
        self.assertNotIn("after the end", text)

    def test_code_must_be_set_once(self):
        for deck in (self.deck.replace(".param code = 8\n", ""), self.deck.replace(".param code = 8", ".param code = 8\n.param code = 9")):
            with self.assertRaisesRegex(MeasureError, "parameter code"):
                build_deck(deck, 3, "h", "n", {"bias_gen", "cp_load"}, self.root)

    def test_missing_level_fails(self):
        deck = self.deck.replace("circuit/blixer_core.sp", "circuit/jamix_rx.sp")
        with self.assertRaisesRegex(MeasureError, "jamix_rx.sp, which is not in"):
            build_deck(deck, 3, "h", "n", {"bias_gen", "cp_load"}, self.root)

    def test_netlist_and_header_names(self):
        self.assertEqual(cell_names(".SUBCKT Bias_Gen a b\n.ends\n.subckt cp_load x\n.ends"), {"bias_gen", "cp_load"})
        with self.assertRaises(MeasureError):
            cell_names("* nothing\n")
        self.assertEqual(header_params(".lib x mos_ss\n.param vdd=1.14\n.temp 0\n.param lbond=2n"), {"vdd", "lbond"})

    def test_log_failures(self):
        good = "Circuit: stack\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 608\n"
        self.assertEqual(log_failures(good), [])
        for bad in ("Error: unknown subckt: x1 a b nope", "doAnalyses: TRAN:  Timestep too small", "stderr error: no such vector"):
            self.assertEqual(log_failures(good + bad), [bad])

    def test_spiceinit(self):
        pdk = self.root / "pdk"
        osdi = pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
        osdi.mkdir(parents=True)
        with self.assertRaisesRegex(MeasureError, "psp103.osdi is missing"):
            spiceinit_text(pdk)
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            (osdi / f"{name}.osdi").write_text("")
        lines = spiceinit_text(pdk).split("\n")
        self.assertIn("set num_threads=1", lines)
        self.assertEqual(sum(line.startswith("osdi ") for line in lines), 4)


STAND_IN = """stand-in stack bench for the trim command's test: gain 22.3 - 0.4 code dB
.include circuit/fake_load.sp
.include circuit/fake_level.sp
.options method=gear reltol=1e-4
.param vdd = 1.0
.param code = 8
.param amp = {1e-3 * pow(10, (22.3 - 0.4 * code) / 20)}
vsup vdd 0 {vdd}
X1 vdd 0 fake_load
X2 vdd 0 fake_level
vip out_ip 0 SIN(0.6 {amp / 2} 2meg 0 0 30)
vin out_in 0 SIN(0.6 {-amp / 2} 2meg 0 0 30)
vqp out_qp 0 SIN(0.62 {amp / 2} 2meg 0 0 -60)
vqn out_qn 0 SIN(0.62 {-amp / 2} 2meg 0 0 -60)
.tran 1n 600n 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata stack.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
"""


class Command(unittest.TestCase):
    """python3 -m analysis.trim as signoff runs it, on the stand-in deck (needs ngspice and PDK_ROOT)."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "circuit").mkdir()
        (self.root / "bench").mkdir()
        (self.root / "circuit/fake_level.sp").write_text(".subckt fake_level a b\nR1 a b 24k\n.ends fake_level\n")
        (self.root / "cells.spice").write_text(".subckt fake_load a b\nR1 a b 12k\n.ends fake_load\n")
        (self.root / "header.spice").write_text(".param vdd=1.14\n.temp 0\n")
        (self.root / "work").mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def run_trim(self, deck):
        (self.root / "bench/stack.sp").write_text(deck)
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env |= {"SIGNOFF_DIR": str(self.root / "work"), "SIGNOFF_HEADER": str(self.root / "header.spice"),
                "SIGNOFF_NETLIST": str(self.root / "cells.spice"), "SIGNOFF_VDD": "1.14", "SIGNOFF_CORNER": "ss_cold"}
        return subprocess.run([sys.executable, "-m", "analysis.trim", "--root", str(self.root)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=120)

    def test_search_and_confirm(self):
        done = self.run_trim(STAND_IN)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        trials = [line for line in lines if line.startswith("# trial")]
        self.assertEqual(len(trials), 4)
        self.assertIn("code 8 (1000b): gain 19.100 dB", trials[0])
        self.assertIn("code 5 (0101b): gain 20.300 dB", trials[3])
        printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        self.assertEqual(list(printed), ["gain_db", "power_uw", "code"])
        self.assertEqual(printed["code"], "5")
        self.assertAlmostEqual(float(printed["gain_db"]), 20.3, delta=1e-3)
        # the header's 1.14 V, not the deck's 1.0 V: 1.14^2 (1/12k + 1/24k) = 162.45 uW
        self.assertAlmostEqual(float(printed["power_uw"]), 162.45, delta=0.01)
        made = sorted(path.name for path in (self.root / "work").iterdir())
        self.assertEqual(made, ["confirm_code5", "trial1_code8", "trial2_code4", "trial3_code6", "trial4_code5"])
        self.assertTrue((self.root / "work/trial1_code8/.spiceinit").is_file())

    def test_failed_simulation_fails(self):
        done = self.run_trim(STAND_IN.replace("X2 vdd 0 fake_level", "X2 vdd 0 no_such_cell"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ngspice reported", done.stderr)
        self.assertNotIn("gain_db", done.stdout)

    def test_no_data_fails(self):
        done = self.run_trim(STAND_IN.replace("wrdata stack.dat", "wrdata other.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("wrote no stack.dat", done.stderr)

    def test_garbled_data_fails(self):
        done = self.run_trim(STAND_IN.replace("wrdata stack.dat v(out_ip)", "wrdata stack.dat"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no vector", done.stderr)

    def test_outside_signoff_fails(self):
        (self.root / "bench/stack.sp").write_text(STAND_IN)
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "-m", "analysis.trim", "--root", str(self.root)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)


if __name__ == "__main__":
    unittest.main()
