"""analysis.crossings: the summary of the crossings' logs, and when it fails."""

import shutil
import tempfile
import unittest
from pathlib import Path

from conftest import CASES, ROOT
from analysis.crossings import load_config, parse_log, summary
from analysis.waves import MeasureError

CONFIG = "tests/cases/crossings/config.toml"


class Summary(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def copy(self, *names):
        for name in names:
            shutil.copy(CASES / "crossings" / name, self.folder / name)

    def test_config_adds_up_through_include(self):
        corners, rows = load_config(ROOT / CONFIG)
        self.assertEqual([corner["name"] for corner in corners], ["tt", "ss_hot"])
        self.assertTrue(rows["nf_stretch"]["stretch"])

    def test_parse_log(self):
        figures, rows, code = parse_log((CASES / "crossings" / "nf.ss_hot.log").read_text(), "nf")
        self.assertEqual(figures, ["ss_hot: nf_db=6.856, share_m2_pct=24.636"])
        self.assertEqual([(name, status) for name, status, _ in rows], [("nf", "met"), ("nf_stretch", "missed")])
        self.assertEqual(code, 1)

    def test_a_missed_stretch_row_does_not_fail(self):
        self.copy("nf.ss_hot.log")
        text, good = summary(self.folder, ROOT / CONFIG)
        self.assertTrue(good)
        self.assertIn("| nf | ss_hot | ss_hot: nf_db=6.856", text)
        self.assertIn("nf_stretch (stretch): **missed**", text)
        self.assertIn("| nf_stretch | at most 5.5 | 6.856 dB | ss_hot | missed at ss_hot (stretch) |", text)
        self.assertIn("| ss_hot | ss | 1.14 | 70 | wcs, wcs, wcs |", text)

    def test_a_row_bound_to_other_corners_does_not_bind(self):
        self.copy("trim.ss_hot.log")
        text, good = summary(self.folder, ROOT / CONFIG)
        self.assertTrue(good)
        self.assertIn("power: missed outside its corners (tt), 790 uW", text)
        self.assertIn("1 figures of rows bound to other corners", text)
        self.assertIn("| power | at most 760 | 790 uW | ss_hot | missed at ss_hot (row bound to tt) |", text)

    def test_a_row_not_measured_fails(self):
        self.copy("nf.ss_hot.log", "s11.ss_hot.log")
        text, good = summary(self.folder, ROOT / CONFIG)
        self.assertFalse(good)
        self.assertIn("s11: **not measured**", text)
        self.assertLess(text.index("| s11 | ss_hot |"), text.index("| nf | ss_hot |"))

    def test_a_run_without_rows_fails(self):
        (self.folder / "loop.ss_hot.log").write_text("signoff: error: the configuration can't be read\nexit 2\n")
        text, good = summary(self.folder, ROOT / CONFIG)
        self.assertFalse(good)
        self.assertIn("no rows", text)

    def test_no_logs_is_an_error(self):
        with self.assertRaises(MeasureError):
            summary(self.folder, ROOT / CONFIG)


if __name__ == "__main__":
    unittest.main()
