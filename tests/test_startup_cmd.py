"""The startup command's reading of its decks' own lines (analysis.startup.records)."""

import unittest

from analysis import startup
from analysis.waves import MeasureError

LOG = """Circuit: jamix wake
supply_op_ua = 652.5
supply_end_ua       =  6.551200e+02 from=  1.400000e-06 to=  1.600000e-06
supply_pd_ua        =  1.230000e-02 from=  1.000000e-07 to=  5.000000e-07
"""


class Records(unittest.TestCase):
    def test_each_once(self):
        found = startup.records(LOG, startup.RECORDS["wake"], "wake")
        self.assertEqual(found, {"supply_op_ua": 652.5, "supply_end_ua": 655.12, "supply_pd_ua": 0.0123})

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            startup.records(LOG, startup.RECORDS["startup"], "startup")

    def test_twice_fails(self):
        with self.assertRaises(MeasureError):
            startup.records(LOG + "supply_op_ua = 1\n", ("supply_op_ua",), "wake")

    def test_not_a_number_fails(self):
        with self.assertRaises(MeasureError):
            startup.records("supply_op_ua = nan(x)\n", ("supply_op_ua",), "wake")


if __name__ == "__main__":
    unittest.main()
