"""analysis.offset_bound: the t = 0 offset bound of the lna_boost row t0_offset, checked
by brute force (the tone and the offset's decay fitted together at every start phase)."""

import unittest

from analysis.offset_bound import C_NODE, F_C, G_L, bound_v, kept_fraction, worst_gain_db
from analysis.waves import MeasureError

TAU = C_NODE / G_L


class Bound(unittest.TestCase):
    def test_row_bound(self):
        # the row t0_offset holds |t0_offset_mv| to 30
        bound = bound_v(TAU, F_C)
        print(f"t0_offset bound {bound * 1e3:.2f} mV (tau {TAU * 1e9:.1f} ns)")
        self.assertGreater(bound, 30e-3)
        self.assertLess(bound, 31e-3)

    def test_costs_two_db_at_the_worst_phase(self):
        bound = bound_v(TAU, F_C)
        self.assertAlmostEqual(worst_gain_db(bound, TAU, F_C), 18.0, delta=0.005)
        self.assertGreater(worst_gain_db(0.95 * bound, TAU, F_C, phases=90), 18.05)
        self.assertLess(worst_gain_db(1.05 * bound, TAU, F_C, phases=90), 17.95)

    def test_no_offset_keeps_twenty_db(self):
        self.assertAlmostEqual(worst_gain_db(0.0, TAU, F_C, phases=12), 20.0, delta=1e-4)

    def test_slower_pole_keeps_more(self):
        # the widest code (15) decays faster than code 8, the narrowest (0) slower
        self.assertGreater(kept_fraction(2 * TAU, F_C), kept_fraction(TAU, F_C))

    def test_rejects_a_dead_pole(self):
        with self.assertRaises(MeasureError):
            kept_fraction(0.0, F_C)


if __name__ == "__main__":
    unittest.main()
