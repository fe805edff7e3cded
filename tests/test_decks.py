"""analysis.decks: the deck that a command bench builds for its own runs, the names it reads from
the netlist and the header, the log lines that void a run, and a run folder's .spiceinit."""

import tempfile
import unittest
from pathlib import Path

from analysis.decks import build_deck, cell_names, header_params, log_failures, spiceinit_text, with_control
from analysis.waves import MeasureError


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

    def test_control_swapped(self):
        deck = "t\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
        text = with_control(deck, ".control\nop\n.endc")
        self.assertIn("op", text.split("\n"))
        self.assertNotIn("tran 1n 10n", text)
        for bad in ("t\nR1 a 0 1k\n.end\n", deck.replace(".end\n", ".control\nop\n.endc\n.end\n")):
            with self.assertRaisesRegex(MeasureError, "control blocks"):
                with_control(bad, ".control\nop\n.endc")


if __name__ == "__main__":
    unittest.main()
