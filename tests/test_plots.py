"""Tests of analysis.plots' readers of run folders (the drawing itself is looked at, not tested):
SPICE numbers, the deck's last .param, post.log figures, the S11 runs by bondwire, and missing or
garbled runs."""

import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

import conftest  # noqa: F401  (the project's root on sys.path)
from conftest import CASES, write_wrdata
from analysis import plots
from analysis.waves import MeasureError


def s11_run(folder, lbond_line, depth_db):
    folder.mkdir(parents=True)
    frequency = np.linspace(2.2e9, 2.7e9, 101)
    s11 = depth_db * np.exp(-((frequency - 2.44e9) / 1e8) ** 2)
    write_wrdata(folder / "s11_sweep.dat", ["frequency", "s11_sweep_db"], [frequency, s11])
    (folder / "run.sp").write_text(f"title\n.param lbond = 1.5n\n* deck\n{lbond_line}\n.end\n")


class Readers(unittest.TestCase):
    def test_spice_numbers(self):
        for text, value in (("1.5n", 1.5e-9), ("5e-10", 5e-10), ("2.5N", 2.5e-9), ("0.5nH", 0.5e-9), ("3meg", 3e6), ("-2", -2.0)):
            self.assertAlmostEqual(plots.spice_number(text) / value, 1.0, places=12, msg=text)
        with self.assertRaises(MeasureError):
            plots.spice_number("n1.5")

    def test_post_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "post.log"
            path.write_text("# comment = 3\nnf_db = 5.9000\nshare_core_pct = 22.0\n")
            self.assertEqual(plots.post_figures(path), {"nf_db": 5.9, "share_core_pct": 22.0})
            path.write_text("nf_db = abc\n")
            with self.assertRaisesRegex(MeasureError, "not a number"):
                plots.post_figures(path)
            with self.assertRaisesRegex(MeasureError, "no such file"):
                plots.post_figures(Path(folder) / "none.log")

    def test_s11_runs_sorted_by_the_deck_last_lbond(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            s11_run(root / "spec" / "s11" / "a", ".param lbond=2.5e-09", -12.0)
            s11_run(root / "spec" / "s11" / "b", ".param lbond=5e-10", -14.0)
            s11_run(root / "spec" / "s11" / "c", "", -24.0)
            curves = plots.s11_data(root)
        self.assertEqual([round(curve[0] * 1e10) for curve in curves], [5, 15, 25])
        self.assertAlmostEqual(min(curves[1][2]), -24.0, delta=1e-6)

    def test_missing_and_garbled_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            with self.assertRaisesRegex(MeasureError, "no such folder"):
                plots.s11_data(root / "none")
            with self.assertRaisesRegex(MeasureError, "no run holds"):
                plots.s11_data(root)
            run = root / "spec" / "s11" / "tt"
            run.mkdir(parents=True)
            (run / "s11_sweep.dat").write_text((CASES / "garbled_row.dat").read_text())
            (run / "run.sp").write_text(".param lbond = 1.5n\n")
            with self.assertRaisesRegex(MeasureError, "the row has 5 values"):
                plots.s11_data(root)
            (run / "s11_sweep.dat").unlink()
            s11_run(root / "spec" / "s11" / "x", "", -20.0)
            (root / "spec" / "s11" / "x" / "run.sp").write_text("title\n.end\n")
            with self.assertRaisesRegex(MeasureError, "no .param lbond"):
                plots.s11_data(root)



class Caption(unittest.TestCase):
    def test_the_command_and_commit_never_a_path(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            git = lambda *args: subprocess.run(["git", "-C", folder, *args], check=True, capture_output=True)
            git("init", "-q")
            (root / "a.sp").write_text("* a\n")
            git("add", "a.sp")
            git("-c", "user.name=jamix", "-c", "user.email=jamix@localhost", "commit", "-qm", "a")
            head = subprocess.run(["git", "-C", folder, "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True).stdout.strip()
            self.assertEqual(plots.provenance("make plots", root), f"make plots at commit {head}")
            (root / "a.sp").write_text("* b\n")
            self.assertEqual(plots.provenance("make plots", root), f"make plots at commit {head}+")
            self.assertNotIn(folder, plots.provenance("make plots", root))

    def test_outside_a_checkout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(MeasureError, "not a git checkout"):
                plots.provenance("make plots", Path(folder))

if __name__ == "__main__":
    unittest.main()
