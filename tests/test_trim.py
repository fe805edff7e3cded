"""analysis.trim: the successive approximation on made-up gain laws, the predictor on known
load responses, the confirming rule, the parser of cp_ac's zpos lines, the deck it builds,
and the whole command on small stand-in decks run by ngspice (plain resistors and sine
sources whose IF amplitude follows a known gain law of the code, and echo lines for the
load's response)."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import CASES, ROOT
from analysis.trim import (build_deck, cell_names, confirm, header_params, log_failures, neighbour, parse_zpos, predict,
                           sar_search, spiceinit_text)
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


def zpos_law(first_step, second_step, at8=67.0):
    """A load response in dB ohm falling with the code: first_step dB a code up to code 8, second_step after."""
    return [at8 + first_step * max(8 - code, 0) - second_step * max(code - 8, 0) for code in range(16)]


class Predict(unittest.TestCase):
    def test_gain_falls_with_code(self):
        # the tt load's response, rounded; G8 18.65 dB: code 4 is 20.39 dB, code 5 19.92 dB
        zpos = [71.265, 70.666, 70.107, 69.581, 69.086, 68.617, 68.172, 67.749, 67.345,
                66.960, 66.591, 66.236, 65.896, 65.569, 65.253, 64.949]
        code, predicted = predict(18.65, zpos)
        self.assertEqual(code, 4)
        self.assertAlmostEqual(predicted[8], 18.65)
        self.assertAlmostEqual(predicted[4], 18.65 + 69.086 - 67.345)
        self.assertAlmostEqual(predicted[0], 18.65 + 71.265 - 67.345)
        self.assertEqual(len(predicted), 16)

    def test_landing_on_each_side_of_code_8(self):
        zpos = zpos_law(0.4, 0.4)
        self.assertEqual(predict(19.1, zpos)[0], 5)  # below target at 8: 20.3 at 5, 19.9 at 6
        self.assertEqual(predict(21.1, zpos)[0], 10)  # above at 8: 20.3 at 10, 19.9 at 11
        self.assertEqual(predict(20.2, zpos)[0], 8)  # code 8 itself the landing

    def test_ends(self):
        zpos = zpos_law(0.4, 0.4)
        self.assertEqual(predict(30.0, zpos)[0], 15)  # every code above: most conductance
        self.assertEqual(predict(10.0, zpos)[0], 0)  # none above: the most gain
        self.assertEqual(predict(16.0, zpos_law(0.5, 0.5))[0], 0)  # code 0 exactly on target (20.0 dB) is not above

    def test_unequal_steps_both_orders(self):
        # shallow steps below code 8 and steep above, and the reverse; G8 from 14 to 26 dB
        for first, second in ((0.3, 0.6), (0.6, 0.3)):
            zpos = zpos_law(first, second)
            for gain8 in np.arange(14.0, 26.0, 0.05):
                code, predicted = predict(gain8, zpos)
                self.assertEqual(code, largest_above(lambda c: predicted[c]), f"steps {first}/{second}, G8 {gain8:.2f} dB")
                self.assertEqual(code, largest_above(lambda c: gain8 + zpos[c] - zpos[8]))

    def test_table_must_have_every_code(self):
        with self.assertRaises(MeasureError):
            predict(19.0, zpos_law(0.4, 0.4)[:15])


class Confirm(unittest.TestCase):
    def test_neighbour(self):
        self.assertEqual(neighbour(5, 20.3), 6)
        self.assertEqual(neighbour(5, 19.9), 4)
        self.assertEqual(neighbour(5, 20.0), 4)  # exactly on target is not above
        self.assertEqual(neighbour(0, 21.0), 1)
        self.assertEqual(neighbour(15, 19.0), 14)
        self.assertIsNone(neighbour(15, 21.0))  # clamped at the ends
        self.assertIsNone(neighbour(0, 19.0))

    def test_prediction_right(self):
        code, agrees, note = confirm(5, {5: 20.3, 6: 19.9})
        self.assertEqual((code, agrees), (5, True))
        self.assertIn("as predicted", note)

    def test_landing_one_below_the_prediction(self):
        code, agrees, note = confirm(5, {5: 19.9, 4: 20.3})
        self.assertEqual((code, agrees), (4, True))
        self.assertIn("one below the predicted code 5", note)

    def test_landing_one_above_the_prediction_is_both_above(self):
        # the true landing is 6 (20.3 dB, 7 at 19.9): both measured codes above, 6 reported unconfirmed
        code, agrees, note = confirm(5, {5: 20.7, 6: 20.3})
        self.assertEqual((code, agrees), (6, False))
        self.assertIn("code 6 or above", note)

    def test_both_above(self):
        code, agrees, _ = confirm(9, {9: 22.0, 10: 21.5})
        self.assertEqual((code, agrees), (10, False))

    def test_both_below(self):
        code, agrees, note = confirm(5, {5: 19.0, 4: 19.4})
        self.assertEqual((code, agrees), (4, False))
        self.assertIn("below code 4", note)

    def test_ends(self):
        self.assertEqual(confirm(15, {15: 20.5})[:2], (15, True))
        self.assertEqual(confirm(0, {0: 19.0})[:2], (0, True))
        for gains in ({7: 20.5}, {0: 20.5}, {15: 19.5}):  # a lone code must be an end on its side
            with self.assertRaises(MeasureError):
                confirm(min(gains), gains)

    def test_not_a_code_and_its_neighbour(self):
        for gains in ({5: 20.3, 7: 19.9}, {5: 20.3, 6: 19.9, 4: 20.7}, {6: 19.9, 7: 19.5}):
            with self.assertRaises(MeasureError):
                confirm(5, gains)


class Zpos(unittest.TestCase):
    """parse_zpos on the log of a cp_ac run at tt (tests/cases/cp_ac_tt.log) and on edits of it."""

    def setUp(self):
        self.good = (CASES / "cp_ac_tt.log").read_text()

    def test_good_log(self):
        zpos = parse_zpos(self.good)
        self.assertEqual(len(zpos), 16)
        self.assertEqual(zpos[0], 71.2646)
        self.assertEqual(zpos[8], 67.3454)
        self.assertEqual(zpos[15], 64.9486)
        self.assertTrue(all(high > low for high, low in zip(zpos, zpos[1:])))

    def bad(self, text, message):
        self.assertNotEqual(text, self.good)
        with self.assertRaisesRegex(MeasureError, message):
            parse_zpos(text)

    def test_missing_line(self):
        self.bad(self.good.replace("zpos_db_c11 = 66.2364\n", ""), "no zpos_db_c line for code 11")
        self.bad("\n".join(line for line in self.good.split("\n") if not line.startswith("zpos")), "codes 0, 1, 2")

    def test_repeated_line(self):
        self.bad(self.good.replace("zpos_db_c3 = 69.5813\n", "zpos_db_c3 = 69.5813\nzpos_db_c3 = 69.5813\n"), "twice")

    def test_not_a_number(self):
        self.bad(self.good.replace("zpos_db_c5 = 68.6168", "zpos_db_c5 = 68.6x68"), "not a number")
        self.bad(self.good.replace("zpos_db_c5 = 68.6168", "zpos_db_c5 = nan"), "not finite")
        self.bad(self.good.replace("zpos_db_c5 = 68.6168", "zpos_db_c5 = -inf"), "not finite")

    def test_garbled_line(self):
        self.bad(self.good.replace("zpos_db_c7 = 67.7487", "zpos_db_c7 = 67.7487 dB"), "garbled")
        self.bad(self.good.replace("zpos_db_c7 = 67.7487", "zpos_db_c7 ="), "garbled")
        self.bad(self.good.replace("zpos_db_c7 = 67.7487", "zpos_db_cx = 67.7487"), "garbled")

    def test_extra_code(self):
        self.bad(self.good.replace("zpos_db_c15 = 64.9486\n", "zpos_db_c15 = 64.9486\nzpos_db_c16 = 64.65\n"), "code 16")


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


def stand_in(top=22.3, step=0.4):
    """A stand-in stack deck whose fitted gain is top - step code dB."""
    return f"""stand-in stack bench for the trim command's test: gain {top} - {step} code dB
.include circuit/fake_load.sp
.include circuit/fake_level.sp
.options method=gear reltol=1e-4
.param vdd = 1.0
.param code = 8
.param amp = {{1e-3 * pow(10, ({top} - {step} * code) / 20)}}
vsup vdd 0 {{vdd}}
X1 vdd 0 fake_load
X2 vdd 0 fake_level
vip out_ip 0 SIN(0.6 {{amp / 2}} 2meg 0 0 30)
vin out_in 0 SIN(0.6 {{-amp / 2}} 2meg 0 0 30)
vqp out_qp 0 SIN(0.62 {{amp / 2}} 2meg 0 0 -60)
vqn out_qn 0 SIN(0.62 {{-amp / 2}} 2meg 0 0 -60)
.tran 1n 600n 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata stack.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
.endc
.end
"""


STAND_IN = stand_in()


def load_in(zpos):
    """A stand-in cp_ac deck that echoes the given response as zpos_db_cN lines."""
    return "\n".join([
        "stand-in load deck for the trim command's test: a known +2 MHz response",
        ".include circuit/fake_load.sp", ".param code = 8", "vsup vdd 0 {vdd}", "X1 vdd 0 fake_load", ".control", "op",
        *(f'echo "zpos_db_c{code} = {value:.4f}"' for code, value in enumerate(zpos)), ".endc", ".end", ""])


class Command(unittest.TestCase):
    """python3 -m analysis.trim as signoff runs it, on the stand-in decks (needs ngspice and PDK_ROOT)."""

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

    def run_trim(self, deck, load=None):
        (self.root / "bench/stack.sp").write_text(deck)
        if load is not False:
            (self.root / "bench/cp_ac.sp").write_text(load or load_in(zpos_law(0.4, 0.4)))
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env |= {"SIGNOFF_DIR": str(self.root / "work"), "SIGNOFF_HEADER": str(self.root / "header.spice"),
                "SIGNOFF_NETLIST": str(self.root / "cells.spice"), "SIGNOFF_VDD": "1.14", "SIGNOFF_CORNER": "ss_cold"}
        return subprocess.run([sys.executable, "-m", "analysis.trim", "--root", str(self.root)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=120)

    def finished(self, done):
        """The run's comment lines, printed figures (in order) and work folders."""
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.strip().split("\n")
        printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        self.assertEqual(list(printed), ["gain_db", "power_uw", "code", "gain_code8_db", "predict_error_db"])
        comments = [line for line in lines if line.startswith("#")]
        made = sorted(path.name for path in (self.root / "work").iterdir())
        return comments, printed, made

    def test_prediction_confirmed(self):
        # load and stack fall alike: predicted and measured 20.3 dB at code 5, 19.9 at code 6
        comments, printed, made = self.finished(self.run_trim(STAND_IN))
        runs = [line for line in comments if line.startswith("# run")]
        self.assertEqual(len(runs), 3)
        self.assertIn("code 8 (1000b): gain 19.100 dB", runs[0])
        self.assertIn("code 5 (0101b): gain 20.300 dB", runs[1])
        self.assertIn("predicted 20.300 dB, above 20 dB: its neighbour is code 6", runs[1])
        self.assertIn("code 6 (0110b): gain 19.900 dB", runs[2])
        self.assertIn("# predicted landing: code 5 (0101b)", comments)
        self.assertTrue(any("landing confirmed at code 5 (as predicted)" in line for line in comments))
        self.assertEqual(printed["code"], "5")
        self.assertAlmostEqual(float(printed["gain_db"]), 20.3, delta=1e-3)
        # the header's 1.14 V, not the deck's 1.0 V: 1.14^2 (1/12k + 1/24k) = 162.45 uW
        self.assertAlmostEqual(float(printed["power_uw"]), 162.45, delta=0.01)
        self.assertAlmostEqual(float(printed["gain_code8_db"]), 19.1, delta=1e-3)
        self.assertAlmostEqual(float(printed["predict_error_db"]), 0.0, delta=1e-3)
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code5", "run3_code6"])
        self.assertTrue((self.root / "work/cp_ac/.spiceinit").is_file())
        self.assertIn("* trim: dropped, SIGNOFF_NETLIST has fake_load", (self.root / "work/cp_ac/deck.sp").read_text())

    def test_prediction_off(self):
        # the load falls 0.3 dB a code, the stack 0.4: predicted landing 4 (20.3 dB), measured
        # 20.7 at 4 and 20.3 at 5, both above: code 5 reported, 0.3 dB over its prediction
        comments, printed, made = self.finished(self.run_trim(STAND_IN, load_in(zpos_law(0.3, 0.3))))
        self.assertEqual(printed["code"], "5")
        self.assertAlmostEqual(float(printed["predict_error_db"]), 0.3, delta=1e-3)
        self.assertTrue(any("both above 20 dB, against the prediction" in line for line in comments))
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code4", "run3_code5"])

    def test_code_8_is_not_run_twice(self):
        # stack 20.3 dB at 8, 19.9 at 9; the load predicts 20.1 at 9: 9 is not above, its neighbour 8 is
        comments, printed, made = self.finished(self.run_trim(stand_in(23.5, 0.4), load_in(zpos_law(0.2, 0.2))))
        self.assertEqual(printed["code"], "8")
        self.assertAlmostEqual(float(printed["gain_db"]), 20.3, delta=1e-3)
        self.assertAlmostEqual(float(printed["predict_error_db"]), 0.0, delta=1e-3)
        self.assertTrue(any("code 8 (1000b) was run already" in line for line in comments))
        self.assertTrue(any("landing confirmed at code 8 (one below the predicted code 9)" in line for line in comments))
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code9"])

    def test_predicted_code_8_is_not_run_twice(self):
        # stack 20.2 dB at 8 and 19.8 at 9, as the load predicts
        comments, printed, made = self.finished(self.run_trim(stand_in(23.4, 0.4)))
        self.assertEqual(printed["code"], "8")
        self.assertIn("# predicted landing: code 8 (1000b)", comments)
        self.assertTrue(any("code 8 (1000b) was run already" in line and "its neighbour is code 9" in line for line in comments))
        self.assertTrue(any("landing confirmed at code 8 (as predicted)" in line for line in comments))
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code9"])

    def test_clamped_at_code_0(self):
        # every code under 20 dB: the predicted code 0 is confirmed with no neighbour run
        comments, printed, made = self.finished(self.run_trim(stand_in(15.0, 0.4)))
        self.assertEqual(printed["code"], "0")
        self.assertAlmostEqual(float(printed["gain_db"]), 15.0, delta=1e-3)
        self.assertTrue(any("clamped at code 0" in line for line in comments))
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code0"])

    def test_clamped_at_code_15(self):
        # every code above 20 dB: the predicted code 15 is confirmed with no neighbour run
        comments, printed, made = self.finished(self.run_trim(stand_in(30.0, 0.4)))
        self.assertEqual(printed["code"], "15")
        self.assertTrue(any("clamped at code 15" in line for line in comments))
        self.assertEqual(made, ["cp_ac", "run1_code8", "run2_code15"])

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

    def test_load_deck_failures_fail(self):
        table = zpos_law(0.4, 0.4)
        for load, message in ((load_in(table[:15]), "no zpos_db_c line for code 15"),
                              (load_in(table).replace('"zpos_db_c4 = 68.6000"', '"zpos_db_c4 = oops"'), "not a number"),
                              (load_in(table).replace("X1 vdd 0 fake_load", "X1 vdd 0 no_such_cell"), "ngspice reported")):
            done = self.run_trim(STAND_IN, load)
            self.assertNotEqual(done.returncode, 0, message)
            self.assertIn(message, done.stderr)
            self.assertNotIn("gain_db", done.stdout)

    def test_missing_load_deck_fails(self):
        done = self.run_trim(STAND_IN, load=False)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cp_ac.sp does not exist", done.stderr)

    def test_outside_signoff_fails(self):
        (self.root / "bench/stack.sp").write_text(STAND_IN)
        (self.root / "bench/cp_ac.sp").write_text(load_in(zpos_law(0.4, 0.4)))
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "-m", "analysis.trim", "--root", str(self.root)], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)


if __name__ == "__main__":
    unittest.main()
