"""analysis.rx_chain_post: the trim's code from its log, and gain and image rejection from two
synthetic stack runs with known amplitudes, I and Q unequal in both orders."""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from conftest import W_IF, simulator_times, write_wrdata
from analysis.rx_chain_post import long_record, measure, trim_code
from analysis.waves import MeasureError

STACK = ["time", "v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)", "i(vsup)", "emf"]
CHAIN = ["time", "v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)", "i(vsup_if)"]


def run(folder, load, chain, emf=2e-3):
    """A stack run: load = (I, Q) and chain = (I, Q) differential amplitudes, V peak."""
    folder.mkdir(parents=True)
    t = simulator_times(2e-6, 5e-12, 200e-12, seed=5)
    ci, si = np.cos(W_IF * t + 0.3), np.sin(W_IF * t + 0.3)
    pairs = lambda cm, a: [cm + a[0] / 2 * ci, cm - a[0] / 2 * ci, cm + a[1] / 2 * si, cm - a[1] / 2 * si]
    write_wrdata(folder / "stack.dat", STACK, [t, *pairs(0.6, load), -4e-4 + 0 * t, emf + 0 * t])
    write_wrdata(folder / "chain.dat", CHAIN, [t, *pairs(0.3, chain), -1.5e-4 + 0 * t])


class RxChain(unittest.TestCase):
    def test_known_answers_in_both_orders(self):
        for swap in (False, True):
            with tempfile.TemporaryDirectory() as d:
                base = Path(d) / "spec" / "stack"
                plus, minus = ((10e-3, 9e-3), (50e-3, 40e-3)), ((5e-3, 4.5e-3), (0.05e-3, 0.08e-3))
                if swap:
                    plus = (plus[0][::-1], plus[1][::-1])
                    minus = (minus[0][::-1], minus[1][::-1])
                run(base / "tt_code_3.0_f_rf_2442000000.0_tstop_2u", *plus)
                run(base / "tt_code_4_f_rf_2.438e9_tstop_2u", *minus)
                got = measure(d, 1e-6, 2e-6)
            i, q = ("q", "i") if swap else ("i", "q")
            self.assertAlmostEqual(got[f"chain_{i}_plus_db"], 20 * math.log10(50), delta=2e-3)
            self.assertAlmostEqual(got[f"chain_{q}_plus_db"], 20 * math.log10(40), delta=2e-3)
            self.assertAlmostEqual(got[f"chain_{i}_irr_db"], 20 * math.log10(50 / 0.05), delta=5e-3)
            self.assertAlmostEqual(got[f"chain_{q}_irr_db"], 20 * math.log10(40 / 0.08), delta=5e-3)
            self.assertAlmostEqual(got[f"load_{i}_irr_db"], 20 * math.log10(2), delta=2e-3)
            # Q = sin, a quarter turn behind I = cos: -90 deg; Q over I 9/10 or 10/9
            self.assertAlmostEqual(got["load_iq_gain_db"], 20 * math.log10(9 / 10) * (-1 if swap else 1), delta=2e-3)
            self.assertAlmostEqual(got["load_iq_phase_deg"], -90.0, delta=0.05)
            self.assertAlmostEqual(got["chain_supply_start_ua"], 150.0, delta=1e-6)
            self.assertAlmostEqual(got["chain_supply_end_ua"], 150.0, delta=1e-6)

    def test_a_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            run(Path(d) / "spec" / "stack" / "tt_code_4_f_rf_2.442e9_tstop_2u", (1e-2, 1e-2), (1e-2, 1e-2))
            with self.assertRaisesRegex(MeasureError, "0 stack runs with f_rf 2.438e\\+09 Hz"):
                measure(d, 1e-6, 2e-6)

    def test_long_record(self):
        with tempfile.TemporaryDirectory() as d:
            folder = Path(d) / "run"
            folder.mkdir()
            t = simulator_times(6e-6, 20e-12, 2e-9, seed=7)
            ci, si = np.cos(W_IF * t), np.sin(W_IF * t)
            # vdd 500 uA; vdd_if falls from 230 to 200 uA with tau 1 us; chain I 30 mV, Q 20 mV
            i_if = -(200e-6 + 30e-6 * np.exp(-t / 1e-6))
            write_wrdata(folder / "stack.dat", STACK, [t, *[0.6 + 0 * t] * 4, -5e-4 + 0 * t, 2e-3 + 0 * t])
            write_wrdata(folder / "chain.dat", CHAIN, [t, 0.4 + 15e-3 * ci, 0.4 - 15e-3 * ci, 0.45 + 10e-3 * si,
                                                       0.45 - 10e-3 * si, i_if])
            rows, last = long_record(folder, 1.2)
            self.assertEqual([r[0] for r in rows], [0, 1, 2, 3, 4, 5])
            self.assertAlmostEqual(rows[0][2], 200 + 30 * (1 - math.exp(-1)), delta=0.01)
            self.assertAlmostEqual(rows[5][2], 200 + 30 * (math.exp(-5) - math.exp(-6)), delta=0.01)
            self.assertAlmostEqual(rows[5][3], 0.4, delta=1e-6)
            self.assertAlmostEqual(rows[5][4], 0.45, delta=1e-6)
            self.assertAlmostEqual(last["power_vdd_uw"], 600, delta=0.01)
            self.assertAlmostEqual(last["chain_i_db"], 20 * math.log10(30e-3 / 1e-3), delta=2e-3)
            self.assertAlmostEqual(last["chain_q_db"], 20 * math.log10(20e-3 / 1e-3), delta=2e-3)
            short = Path(d) / "short"
            run(short, (1e-2, 1e-2), (1e-2, 1e-2))
            with self.assertRaisesRegex(MeasureError, "under 6 us"):
                long_record(short, 1.2)

    def test_trim_code(self):
        with tempfile.TemporaryDirectory() as d:
            log = Path(d) / "command.log"
            log.write_text("# trim\ngain_db = 20.3\ncode = 4\n")
            self.assertEqual(trim_code(log), 4)
            log.write_text("gain_db = 20.3\n")
            with self.assertRaisesRegex(MeasureError, "0 'code = N' lines"):
                trim_code(log)
            with self.assertRaisesRegex(MeasureError, "no such file"):
                trim_code(Path(d) / "none.log")


if __name__ == "__main__":
    unittest.main()
