"""The run cache of the commands' ngspice runs (analysis.decks.run_deck with cache): a run keys by
what it reads, not by where it stands, and not by cells that it does not use; a kept run is copied
at no CPU; a failed run is not kept."""

import shutil
import tempfile
import unittest
from pathlib import Path

from analysis import decks
from analysis.waves import MeasureError

NETLIST = """* The cells of bench {bench}
.subckt leg a b
R1 a b {ohms}
.ends leg
.subckt divider a b
X1 a b
+ leg
R2 b 0 1k
.ends divider
.subckt load a
R1 a 0 {load}
.ends load
"""

DECK = """cache test: a divider
.include "{netlist}"
V1 a 0 1
X1 a b divider
.control
op
echo "vb = $&v(b)"
wrdata out.dat v(b)
.endc
.end
"""

SPICEINIT = "set num_threads=1\n"


def folder_with(root, name, bench="model", ohms="1k", load="10k"):
    """A folder under root holding a netlist; returns the deck that includes it."""
    folder = Path(root) / name
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST.format(bench=bench, ohms=ohms, load=load))
    return DECK.format(netlist=netlist)


class Key(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        decks._file_id.cache_clear()

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_same_files_elsewhere_key_alike(self):
        # the netlist's comment names the bench that asked for it: not read by ngspice
        one = folder_with(self.root, "model", bench="model")
        two = folder_with(self.root, "stack", bench="stack")
        self.assertNotEqual(one, two)
        self.assertEqual(decks.run_key(one, SPICEINIT), decks.run_key(two, SPICEINIT))

    def test_other_contents_key_apart(self):
        one = folder_with(self.root, "clean")
        two = folder_with(self.root, "fault", ohms="2k")
        self.assertNotEqual(decks.run_key(one, SPICEINIT), decks.run_key(two, SPICEINIT))
        self.assertNotEqual(decks.run_key(one, SPICEINIT), decks.run_key(one, SPICEINIT + "set numdgt=10\n"))

    def test_unused_cell_keys_alike(self):
        # the deck never instantiates load: a fault planted there leaves this run as it was
        one = folder_with(self.root, "clean")
        two = folder_with(self.root, "fault", load="1")
        self.assertEqual(decks.run_key(one, SPICEINIT), decks.run_key(two, SPICEINIT))
        three = folder_with(self.root, "used").replace("X1 a b divider", "X1 a b divider\nX2 b load")
        four = folder_with(self.root, "used_fault", load="1").replace("X1 a b divider", "X1 a b divider\nX2 b load")
        self.assertNotEqual(decks.run_key(three, SPICEINIT), decks.run_key(four, SPICEINIT))

    def test_relative_path_fails(self):
        with self.assertRaises(MeasureError):
            decks.run_key(DECK.format(netlist="cells.spice"), SPICEINIT)


class Cache(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.cache = self.root / "cache"
        decks._file_id.cache_clear()

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_second_run_is_a_copy(self):
        deck = folder_with(self.root, "a")
        log, cpu = decks.run_deck(self.root / "run1", deck, SPICEINIT, cache=self.cache)
        self.assertIn("vb = 0.5", log)
        self.assertFalse((self.root / "run1" / "cached.txt").exists())
        other = folder_with(self.root, "b", bench="stack")
        again, cpu2 = decks.run_deck(self.root / "run2", other, SPICEINIT, cache=self.cache)
        self.assertEqual(cpu2, 0.0)
        self.assertEqual(again, log)
        self.assertTrue((self.root / "run2" / "cached.txt").is_file())
        self.assertEqual((self.root / "run2" / "deck.sp").read_text(), other)
        self.assertEqual((self.root / "run2" / "out.dat").read_text(), (self.root / "run1" / "out.dat").read_text())

    def test_changed_circuit_runs_again(self):
        decks.run_deck(self.root / "run1", folder_with(self.root, "a"), SPICEINIT, cache=self.cache)
        log, _ = decks.run_deck(self.root / "run2", folder_with(self.root, "b", ohms="3k"), SPICEINIT, cache=self.cache)
        self.assertIn("vb = 0.25", log)
        self.assertFalse((self.root / "run2" / "cached.txt").exists())

    def test_kept_run_missing_a_file_runs_again(self):
        deck = folder_with(self.root, "a")
        decks.run_deck(self.root / "run1", deck, SPICEINIT, cache=self.cache)
        (kept,) = [path for path in self.cache.iterdir() if path.is_dir()]
        (kept / "out.dat").unlink()
        decks.run_deck(self.root / "run2", deck, SPICEINIT, cache=self.cache)
        self.assertFalse((self.root / "run2" / "cached.txt").exists())
        self.assertTrue(decks.whole(kept))

    def test_failed_run_is_not_kept(self):
        bad = folder_with(self.root, "a").replace("X1 a b divider", "X1 a b nocell")
        for run in ("run1", "run2"):
            with self.assertRaises(MeasureError):
                decks.run_deck(self.root / run, bad, SPICEINIT, cache=self.cache)
        self.assertEqual([path.name for path in self.cache.iterdir() if not path.name.endswith(".lock")], [])


if __name__ == "__main__":
    unittest.main()
