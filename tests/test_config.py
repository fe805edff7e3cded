"""The trim command simulates what the stack bench simulates: every drawn cell of
signoff/jamix.toml (one with a layout key) is in the trim bench's cell list, so that
SIGNOFF_NETLIST carries its extracted netlist and the deck's schematic include is dropped."""

import tomllib
import unittest

from conftest import ROOT


def bench(config, name):
    found = [each for each in config.get("bench", []) if each.get("name") == name]
    if len(found) != 1:
        raise AssertionError(f"signoff/jamix.toml has {len(found)} benches named {name}")
    return found[0]


class TrimCells(unittest.TestCase):
    def test_drawn_cells_are_listed(self):
        config = tomllib.loads((ROOT / "signoff/jamix.toml").read_text())
        drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        self.assertTrue(drawn, "no drawn cell in signoff/jamix.toml")
        listed = set(bench(config, "trim")["cell"])
        self.assertEqual(drawn - listed, set(), "drawn cells missing from the trim bench's cell list")

    def test_listed_cells_exist(self):
        config = tomllib.loads((ROOT / "signoff/jamix.toml").read_text())
        cells = {cell["name"] for cell in config.get("cell", [])}
        self.assertEqual(set(bench(config, "trim")["cell"]) - cells, set())


if __name__ == "__main__":
    unittest.main()
