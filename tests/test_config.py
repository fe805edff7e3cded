"""The stack, startup, trim, model and if_ac commands simulate the same cells: every drawn cell of
signoff/jamix.toml (one with a layout key) is in their cell lists, so that SIGNOFF_NETLIST
carries its extracted netlist and the decks' schematic includes are dropped; and every cell that
their decks include (mixer_in's core cells and core_wires among them) is listed."""

import re
import tomllib
import unittest

from conftest import ROOT


def bench(config, name):
    found = [each for each in config.get("bench", []) if each.get("name") == name]
    if len(found) != 1:
        raise AssertionError(f"signoff/jamix.toml has {len(found)} benches named {name}")
    return found[0]


# the commands that run the drawn core (boost_nf runs the core's cells as schematics)
COMMANDS = ("stack", "startup", "trim", "model", "if_ac")
# the decks that each command runs through SIGNOFF_NETLIST
DECKS = {"stack": ("stack", "cp_ac", "cp_dc", "mixer_in", "model_rf", "model_im3"),
         "startup": ("startup", "wake"),
         "trim": ("stack", "cp_ac", "cp_dc", "mixer_in", "model_rf"),
         "model": ("stack", "cp_ac", "cp_dc", "mixer_in", "model_rf", "model_im3"),
         "if_ac": ("cp_ac", "model_rf", "if_ac"),
         "boost_nf": ("boost",)}


class CommandCells(unittest.TestCase):
    def setUp(self):
        self.config = tomllib.loads((ROOT / "signoff/jamix.toml").read_text())
        self.cells = {cell["name"] for cell in self.config.get("cell", [])}

    def test_drawn_cells_are_listed(self):
        drawn = {cell["name"] for cell in self.config.get("cell", []) if cell.get("layout")}
        self.assertTrue(drawn, "no drawn cell in signoff/jamix.toml")
        for name in COMMANDS:
            listed = set(bench(self.config, name)["cell"])
            self.assertEqual(drawn - listed, set(), f"drawn cells missing from the {name} bench's cell list")

    def test_listed_cells_exist(self):
        for name in DECKS:
            self.assertEqual(set(bench(self.config, name)["cell"]) - self.cells, set())

    def test_included_leaf_cells_are_listed(self):
        for name in DECKS:
            listed = set(bench(self.config, name)["cell"])
            for deck in DECKS[name]:
                text = (ROOT / "bench" / f"{deck}.sp").read_text()
                included = set(re.findall(r"(?m)^\.include circuit/(\w+)\.sp", text)) & self.cells
                self.assertEqual(included - listed, set(), f"bench/{deck}.sp includes cells the {name} bench does not list")
    def test_shared_cell_lists(self):
        # one cell list: every command that runs the core is given the same netlist
        lists = {name: bench(self.config, name)["cell"] for name in COMMANDS}
        self.assertEqual(len({tuple(cells) for cells in lists.values()}), 1, lists)


if __name__ == "__main__":
    unittest.main()
