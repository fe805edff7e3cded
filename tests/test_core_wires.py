"""circuit/core_wires.sp against the drawn core's extraction (make layout, then
signoff extract signoff/blixer_core.toml): each net's wiring C within 5 %."""

import re
import unittest

from conftest import ROOT

EXTRACTED = ROOT / "build/extracted/blixer_core.spice"
CELL = ROOT / "circuit/core_wires.sp"
NETS = ("lna_p", "lna_n", "vin", "vg1")
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpn]?)", text.strip())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match[1]) * _UNITS[match[2]]


def extracted_totals(text):
    """Each net's total of the extraction's C lines (wiring, couplings counted on both nets)."""
    totals = {}
    for line in text.split("\n"):
        if line[:1].upper() == "C":
            words = line.split()
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value(words[3])
    return totals


def cell_values(text):
    """The cell's c= of each net's cparasitic to vss."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^X\S+\s+(\S+)\s+vss\s+cparasitic\s+c=(\S+)\s*$", line)
        if match:
            found[match[1]] = value(match[2])
    return found


class CoreWires(unittest.TestCase):
    def test_parsers(self):
        self.assertEqual(value("52.4f"), 52.4e-15)
        self.assertEqual(value("1.5e-16"), 1.5e-16)
        totals = extracted_totals("Cw1 a b 1e-15\nCw2 a vss 2f\nX1 a b c d sg13_lv_nmos w=1u\n")
        self.assertAlmostEqual(totals["a"], 3e-15)
        self.assertAlmostEqual(totals["b"], 1e-15)
        with self.assertRaises(ValueError):
            value("12 fF")

    def test_cell_matches_extraction(self):
        self.assertTrue(EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make layout, then "
                        "signoff extract signoff/blixer_core.toml")
        totals = extracted_totals(EXTRACTED.read_text())
        cell = cell_values(CELL.read_text())
        for net in NETS:
            with self.subTest(net):
                self.assertIn(net, cell)
                self.assertIn(net, totals)
                self.assertLess(abs(cell[net] / totals[net] - 1), 0.05,
                                f"{net}: {cell[net] * 1e15:.1f} fF in the cell, {totals[net] * 1e15:.1f} fF extracted")


if __name__ == "__main__":
    unittest.main()
