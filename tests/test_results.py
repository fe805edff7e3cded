"""analysis.results.core_view: the core's view of a bench, read from its runs' cells.spice."""

import math
import os
import tempfile
import unittest
from pathlib import Path

from conftest import ROOT  # noqa: F401  (the project's root on sys.path)
from analysis.results import core_view
from analysis.waves import MeasureError

EXTRACTED = "* blixer_core, extracted by Magic\n.subckt blixer_core vin\n.ends\n"
SCHEMATIC = ".subckt blixer_core vin\nXLNA vin balun_lna\n.ends\n"


def runs(folder, texts):
    for corner, text in texts.items():
        path = Path(folder) / "spec" / "nf" / corner
        path.mkdir(parents=True)
        if text is not None:
            (path / "cells.spice").write_text(text)


class CoreView(unittest.TestCase):
    def test_views(self):
        cases = {"extracted layout": {"tt": EXTRACTED, "ss_cold": EXTRACTED},
                 "schematic": {"tt": SCHEMATIC, "ff_hot": SCHEMATIC}}
        for want, texts in cases.items():
            with tempfile.TemporaryDirectory() as folder, self.subTest(want):
                runs(folder, texts)
                self.assertEqual(core_view(folder, "nf"), want)

    def test_mixed_runs_fail(self):
        for texts in ({"tt": EXTRACTED, "ss_cold": SCHEMATIC}, {"tt": SCHEMATIC, "ss_cold": EXTRACTED}):
            with tempfile.TemporaryDirectory() as folder, self.subTest(sorted(texts.values())):
                runs(folder, texts)
                with self.assertRaises(MeasureError):
                    core_view(folder, "nf")

    def test_no_cells_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                core_view(folder, "nf")
            runs(folder, {"tt": None})
            with self.assertRaises(MeasureError):
                core_view(folder, "nf")


if __name__ == "__main__":
    unittest.main()


class Worst(unittest.TestCase):
    def test_each_kind_of_bound(self):
        from analysis.results import worst
        self.assertEqual(worst({"max": 3}, [1.0, 2.5, 2.0]), 2.5)
        self.assertEqual(worst({"min": 6}, [9.0, 7.0, 8.0]), 7.0)
        # both bounds, unequal margins in both orders
        self.assertEqual(worst({"min": -30, "max": 30}, [-17.6, 21.5, 3.0]), 21.5)
        self.assertEqual(worst({"min": -30, "max": 30}, [21.5, -25.0, 3.0]), -25.0)
        self.assertEqual(worst({"min": 1.6, "max": 2.45}, [1.96, 2.03]), 1.96)


class Records(unittest.TestCase):
    def test_receiver_estimate_known_answer(self):
        from analysis.results import K_B, receiver_nf_db
        # F = 2 for the LNA; the load's noise equal to the source's at the output: F = 3
        source_nv = math.sqrt(4 * K_B * 290 * 50) * 10 / 2 * 1e9
        self.assertAlmostEqual(receiver_nf_db(10 * math.log10(2), 20.0, source_nv), 10 * math.log10(3), places=6)
        # 6 dB more gain quarters the load's share
        self.assertAlmostEqual(receiver_nf_db(10 * math.log10(2), 20 + 20 * math.log10(2), source_nv),
                               10 * math.log10(2.25), places=6)

    def test_printed_lines(self):
        import tempfile
        from analysis.results import printed
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "post.log")
            with open(path, "w") as out:
                out.write("# a comment = 3\nnf_db = 5.5\nload_noise_nv = 17.9\n")
            self.assertEqual(printed(path), {"nf_db": 5.5, "load_noise_nv": 17.9})
            with open(path, "a") as out:
                out.write("nf_db = 6\n")
            with self.assertRaisesRegex(MeasureError, "twice"):
                printed(path)
            with self.assertRaisesRegex(MeasureError, "no such file"):
                printed(os.path.join(folder, "none.log"))
