"""model/jamix_rx.sv in Icarus, known answers (DR9): with a known pole and a known LNA cubic, the
+2 MHz line of tones at LO+12 and LO+22 MHz equals (3/4) g3 a1^2 a2 times the +2 MHz transfer
within 0.1 dB, tones in both orders and of unequal amplitude; iip3 fails with g3 set to zero; the
linear gain and the image follow the complex pole; a bad parameter file stops the model. The IF
chain: a known coupling and biquad give their gain and phase at 2 MHz, a known complex filter its
+IF against -IF response; the chain's fits recover known sections."""

import cmath
import math

import numpy as np
import tempfile
import unittest
from pathlib import Path

from analysis import model, model_char
from analysis.waves import MeasureError

G1, G3, CM = 10e-3, -0.3, 0.2
GL, GC, C = 0.4e-3, 0.36e-3, 28.8e-12
F3 = 2e6
NODES = {"ko": 0.0, "koc": 0.0, "k2": 0.0, "tau2": 0.0, "gcm": 1e-3, "mu_re": 0.0, "mu_im": 0.0,
         "lgl": 0.0, "lgc": 0.0}
TWO_PI = 2 * math.pi
# a known chain: coupling at 1 kHz, a low-pass biquad at 2.4 MHz (q 0.87, gain 10), buffers 0.8,
# and a filter that passes all (each section's zero on its pole)
RAIL = {"wc": TWO_PI * 1e3, "w0": TWO_PI * 2.4e6, "q": 0.87, "n0": 10 * (TWO_PI * 2.4e6) ** 2, "n1": 0.0, "n2": 0.0}
FLAT = (1 + 0j, [complex(-TWO_PI * 1e6 * n, 0) for n in range(1, 5)], [complex(-TWO_PI * 1e6 * n, 0) for n in range(1, 5)])


def chain_table(rails=(RAIL, RAIL), ppf=FLAT, gains=(0.8, 0.8)):
    """The chain's part of a parameter table: rail sections, buffers' gains, the filter as
    (k, zeros, poles)."""
    table = []
    for rail, name in zip(rails, "iq"):
        table += [(f"cc_wc_{name}", rail["wc"]), (f"bq_w0_{name}", rail["w0"]), (f"bq_q_{name}", rail["q"]),
                  (f"bq_n0_{name}", rail["n0"]), (f"bq_n1_{name}", rail["n1"]), (f"bq_n2_{name}", rail["n2"])]
    k, zeros, poles = ppf
    table += [("buf_g_i", gains[0]), ("buf_g_q", gains[1]), ("ppf_k_re", k.real), ("ppf_k_im", k.imag)]
    for n, (zero, pole) in enumerate(zip(zeros, poles), 1):
        table += [(f"ppf_p{n}_re", pole.real), (f"ppf_p{n}_im", pole.imag), (f"ppf_z{n}_re", zero.real),
                  (f"ppf_z{n}_im", zero.imag)]
    return table


def params(folder, g3=G3, gl=GL, kl=0.0, v0=0.0, e=0.0, t=0.0, chain=None, nodes=None):
    """A parameter file of a known model: every code alike; nodes: the IF nodes' terms by name
    (default none: no core cubic, no common-mode path)."""
    table = [("g1_re", G1), ("g1_im", 0.0), ("g3_re", g3), ("g3_im", 0.0), ("cm_re", CM), ("cm_im", 0.0),
             ("e", e), ("t", t), ("i0_re", 0.0), ("i0_im", 0.0)]
    for code in range(16):
        table += [(f"gl_{code}", gl), (f"gc_{code}", GC), (f"c_{code}", C), (f"kl_{code}", kl), (f"kc_{code}", 0.0),
                  (f"v0i_{code}", v0), (f"v0q_{code}", 0.0)]
    table += list((NODES | (nodes or {})).items())
    table += chain if chain is not None else chain_table()
    path = Path(folder) / "known.params"
    model_char.write_params(path, table, "known-answer model for tests/test_model.py")
    return path


def transfer(f, gl=GL):
    """Output volts (2 v) per ampere of IF current at f: 2 / (g_L - j g_c + j w C)."""
    return 2 / complex(gl, 2 * math.pi * f * C - GC)


class ModelRuns(unittest.TestCase):
    """A test that runs the model in a folder of its own."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.runner = model.Model(self.work)

    def tearDown(self):
        self.folder.cleanup()


class Known(ModelRuns):
    def im3_line(self, path, tones):
        runs = model.run_model(self.runner, path, 8, 8, 3501, tones, "im3")
        pi, pq = model.steady(runs, 8, (F3, *(f for f, _ in tones)), 1.5e-6, 3.5e-6)
        return abs(pi[F3]), abs(pq[F3])

    def test_im3_line_both_orders(self):
        path = params(self.work)
        a_big, a_small = 40e-3, 25e-3
        for a12, a22 in ((a_big, a_small), (a_small, a_big)):
            # 2 x 12 - 22 = +2 MHz: the 12 MHz tone squared
            expected = 0.75 * abs(G3) * a12**2 * a22 * CM * abs(transfer(F3))
            for tones in ([(12e6, a12), (22e6, a22)], [(22e6, a22), (12e6, a12)]):
                line_i, line_q = self.im3_line(path, tones)
                for line in (line_i, line_q):
                    self.assertAlmostEqual(20 * math.log10(line / expected), 0.0, delta=0.1, msg=f"tones {tones}")

    def test_no_cubic_no_iip3(self):
        path = params(self.work, g3=0.0)
        with self.assertRaisesRegex(MeasureError, "no IM3"):
            model.iip3(self.runner, path, 8, -30.0, (1.0, 1.0))

    def test_iip3_of_the_lna_alone(self):
        # IIP3 amplitude a with (3/4) |g3| a^2 = |g1|, as incident power |a|^2 / (2 R_S)
        path = params(self.work)
        gain = abs(G1 * CM * transfer(F3))
        expected = 10 * math.log10((4 / 3 * G1 / abs(G3)) / (2 * model_char.R_S) / 1e-3)
        self.assertAlmostEqual(model.iip3(self.runner, path, 8, -30.0, (gain, gain)), expected, delta=0.1)

    def test_gain_and_image_follow_the_pole(self):
        path = params(self.work)
        emf = 2e-3
        irr_db, gain_lin = model.irr(self.runner, path, 8, emf)
        self.assertAlmostEqual(gain_lin[0], abs(G1 * CM * transfer(F3)), delta=1e-3 * gain_lin[0])
        self.assertAlmostEqual(irr_db, 20 * math.log10(abs(transfer(F3)) / abs(transfer(-F3))), delta=0.05)
        # a wider pole rejects less
        wider, _ = model.irr(self.runner, params(self.work, gl=2 * GL), 8, emf)
        self.assertLess(wider, irr_db - 1)

    def test_fitted_gain_of_a_settled_start(self):
        # at rest and no offset, the 600 ns fit reads below the steady gain by the pole's transient
        path = params(self.work)
        gains = model.gains(self.runner, path, 2e-3)
        steady_db = 20 * math.log10(abs(G1 * CM * transfer(F3)))
        self.assertEqual(len(gains), 16)
        for gain_i, gain_q in gains:
            self.assertLess(abs(gain_i - steady_db), 1.5)
            self.assertAlmostEqual(gain_i, gains[8][0], delta=1e-4)

    def test_start_offset_moves_the_fitted_gain(self):
        base = model.gains(self.runner, params(self.work), 2e-3)[8][0]
        moved = model.gains(self.runner, params(self.work, v0=5e-3), 2e-3)[8][0]
        self.assertGreater(abs(moved - base), 0.1)

    def chain_lines(self, path, f, name):
        """The +-f steady lines of the load's outputs and the chain's, for a tone at LO + f (f
        signed): (load I, load Q, chain I, chain Q) phasors at |f|."""
        end = model.CHAIN_STEADY[1] * 1e9 + 1
        model.run_model(self.runner, path, 8, 8, end, [(f, 1e-3)], name)
        load = model._waves(self.work / "sv" / f"{name}.dat")
        chain = model.chain_runs(self.runner, name)
        li, lq = model.steady(load, 8, (abs(f),), *model.CHAIN_STEADY)
        ci, cq = model.steady(chain, 8, (abs(f),), *model.CHAIN_STEADY)
        return li[abs(f)], lq[abs(f)], ci[abs(f)], cq[abs(f)]

    def test_chain_section_gain_and_phase(self):
        # a known coupling and biquad on each rail, the filter flat: the chain's I output over the
        # load's I output at 2 MHz is the section's transfer times the buffer's gain
        path = params(self.work)
        li, lq, ci, cq = self.chain_lines(path, F3, "section")
        expected = model_char.rail_response(RAIL, 2j * math.pi * F3) * 0.8
        for load, chain in ((li, ci), (lq, cq)):
            self.assertAlmostEqual(20 * math.log10(abs(chain / load) / abs(expected)), 0.0, delta=0.01)
            self.assertAlmostEqual(math.degrees(cmath.phase(chain / load / expected)), 0.0, delta=0.1)
        # 2 MHz near the biquad's 2.4 MHz: a phase far from 0 and 180 deg, so the check has teeth
        self.assertGreater(abs(math.degrees(cmath.phase(expected))), 30)

    def test_chain_complex_filter_both_sides(self):
        # one ideal RC-CR stage, tau at 1 MHz: -j (s - z)/(s - p), z = -j/tau, p = -1/tau, three
        # flat sections; its +IF over -IF at 2 MHz is (1 + w tau)/|1 - w tau| = 3
        w = TWO_PI * 1e6
        ppf = (-1j, [complex(0, -w)] + FLAT[1][1:], [complex(-w, 0)] + FLAT[2][1:])
        path = params(self.work, chain=chain_table(ppf=ppf))
        rail = model_char.rail_response(RAIL, 2j * math.pi * F3)
        got = {}
        for sign in (1, -1):
            li, lq, ci, cq = self.chain_lines(path, sign * F3, f"stage{sign}")
            plus_in, minus_in = model_char.sequences(li, lq)
            plus_out, minus_out = model_char.sequences(ci, cq)
            got[sign] = plus_out / plus_in if sign > 0 else minus_out / minus_in
        for sign in (1, -1):
            s = 2j * math.pi * F3 * sign
            expected = model_char.complex_response(*ppf, s) * (rail if sign > 0 else rail.conjugate()) * 0.8
            self.assertAlmostEqual(20 * math.log10(abs(got[sign] / expected)), 0.0, delta=0.02, msg=f"side {sign}")
        self.assertAlmostEqual(20 * math.log10(abs(got[1] / got[-1])), 20 * math.log10(3), delta=0.02)

    def test_chain_irr_of_the_ideal_stage(self):
        # the chain's image rejection: the load's own times the stage's 9.54 dB
        w = TWO_PI * 1e6
        ppf = (-1j, [complex(0, -w)] + FLAT[1][1:], [complex(-w, 0)] + FLAT[2][1:])
        flat = params(self.work, chain=chain_table())
        load_irr = model.chain_irr(self.runner, flat, 8, 2e-3)
        staged = model.chain_irr(self.runner, params(self.work, chain=chain_table(ppf=ppf)), 8, 2e-3)
        self.assertAlmostEqual(staged - load_irr, 20 * math.log10(3), delta=0.05)

    def test_bad_chain_parameters_fail(self):
        for name, rail in (("real poles", dict(RAIL, q=0.4)), ("no coupling", dict(RAIL, wc=0.0))):
            path = params(self.work, chain=chain_table(rails=(RAIL, rail)))
            with self.assertRaisesRegex(MeasureError, "failed", msg=name):
                model.run_model(self.runner, path, 8, 8, 10, [(2e6, 1e-3)], f"bad_chain_{name.replace(' ', '_')}")

    def test_bad_parameter_files_fail(self):
        good = params(self.work).read_text()
        for name, text in (("missing", good.replace("gl_3 ", "# gl_3 ")), ("repeated", good + "gl_3 1e-4\n"),
                           ("unknown", good + "gx_3 1e-4\n"), ("garbled", good + "gl_3\n")):
            path = self.work / f"{name}.params"
            path.write_text(text)
            with self.assertRaisesRegex(MeasureError, "failed", msg=name):
                model.run_model(self.runner, path, 8, 8, 10, [(2e6, 1e-3)], f"bad_{name}")


class Characterise(unittest.TestCase):
    def test_printed_values(self):
        text = "a = 1\n b = 2.5e-3 \nc = x\n# a = 9\n"
        self.assertEqual(model_char.printed(text, ["a", "b"]), {"a": 1.0, "b": 2.5e-3})
        with self.assertRaisesRegex(MeasureError, "no line for d"):
            model_char.printed(text, ["a", "d"])
        with self.assertRaisesRegex(MeasureError, "not a number"):
            model_char.printed(text, ["c"])
        with self.assertRaisesRegex(MeasureError, "twice"):
            model_char.printed(text + "a = 3\n", ["a"])

    def test_interpolate(self):
        ends = {0: 1.0, 8: 3.0, 15: 10.0}
        self.assertEqual([model_char.interpolate(ends, c) for c in (0, 4, 8, 15)], [1.0, 2.0, 3.0, 10.0])
        self.assertAlmostEqual(model_char.interpolate(ends, 11), 6.0)

    def test_odd_fit(self):
        v = [x * 0.01 for x in range(-12, 13)]
        i = [2e-4 * x + 3e-2 * x**3 + 1e-6 for x in v]
        a1, a3 = model_char.odd_fit(v, i)
        self.assertAlmostEqual(a1, 2e-4, delta=1e-9)
        self.assertAlmostEqual(a3, 3e-2, delta=1e-6)
        with self.assertRaises(MeasureError):
            model_char.odd_fit(v[:5], i[:5])

    def test_assemble_folds_the_core_into_the_pole(self):
        load = {"gl": [1e-4 * (1 + c) for c in range(16)], "gc": [3e-4] * 16, "c": [30e-12] * 16, "iq": 1.0, "vcm": 0.6}
        cubic = {"kl": [0.0] * 16, "kc": [0.0] * 16}
        w = (2 * math.pi * 40e6, 2 * math.pi * 60e6)
        y = [[complex(1e-4, w[0] * 1e-13), complex(-0.5e-4, 0)], [complex(0.6e-4, 0), complex(1.2e-4, w[1] * 1e-13)]]
        rf = {"G": 2e-3 + 0j, "G3": -1e-3 + 0j, "iq": cmath.exp(-0.02j), "y": __import__("numpy").array(y), "i0": 0j, "w": w}
        state = {"v0i": [1e-3] * 16, "v0q": [0.0] * 16}
        table = dict(model_char.assemble(load, cubic, -10e-3 + 0j, rf, state))
        self.assertAlmostEqual(table["gl_0"], 1e-4 + 1.1e-4)
        self.assertAlmostEqual(table["gc_0"], 3e-4 - 0.55e-4)
        self.assertAlmostEqual(table["c_0"], 30.1e-12, delta=1e-17)
        self.assertAlmostEqual(complex(table["cm_re"], table["cm_im"]) * -10e-3, 2e-3)
        self.assertAlmostEqual(table["t"], 0.02)
        self.assertEqual(len(table), 10 + 7 * 16)


class ChainFit(unittest.TestCase):
    def test_rail_section_recovered(self):
        f = np.logspace(4, 8, 81)
        rail = {"wc": TWO_PI * 160e3, "w0": TWO_PI * 2.39e6, "q": 0.866, "n0": -2.7e15, "n1": -2.3e7, "n2": 8e-3}
        got = model_char.rail_section(f, model_char.rail_response(rail, 2j * math.pi * f))
        for key, value in rail.items():
            self.assertAlmostEqual(got[key] / value, 1.0, delta=1e-6, msg=key)

    def test_rail_section_without_a_pole_pair_fails(self):
        f = np.logspace(4, 8, 81)
        s = 2j * math.pi * f
        # two real poles (q 0.4): no biquad section
        h = s / (s + TWO_PI * 160e3) * 1e14 / ((s + TWO_PI * 1e6) * (s + TWO_PI * 5e6))
        with self.assertRaisesRegex(MeasureError, "complex pair"):
            model_char.rail_section(f, h)

    def test_complex_filter_recovered(self):
        w = TWO_PI * 1e6
        zeros = [complex(0, -0.8 * w), complex(0, -1.79 * w), complex(-4.0 * w, 0), complex(0, -4.0 * w)]
        poles = [complex(-0.235 * w, 0), complex(-1.22 * w, 0), complex(-4.65 * w, -1.9 * w), complex(-4.65 * w, 1.9 * w)]
        k = 0.3157j
        f = np.logspace(4, np.log10(30e6), 60)
        s = np.concatenate([-2j * math.pi * f[::-1], 2j * math.pi * f])
        got_k, got_zeros, got_poles = model_char.complex_filter(s, model_char.complex_response(k, zeros, poles, s))
        self.assertAlmostEqual(abs(got_k - k) / abs(k), 0, delta=1e-6)
        self.assertEqual(len(got_poles), 4)
        for want in poles:
            self.assertAlmostEqual(min(abs(p - want) for p in got_poles) / w, 0, delta=1e-6)
        for want in zeros:
            self.assertAlmostEqual(min(abs(z - want) for z in got_zeros) / w, 0, delta=1e-6)
        # the response itself, +IF against -IF at 2 MHz
        two = 2j * math.pi * 2e6
        ratio = abs(model_char.complex_response(got_k, got_zeros, got_poles, two)
                    / model_char.complex_response(got_k, got_zeros, got_poles, -two))
        want = abs(model_char.complex_response(k, zeros, poles, two) / model_char.complex_response(k, zeros, poles, -two))
        self.assertAlmostEqual(20 * math.log10(ratio / want), 0, delta=1e-6)

    def test_sequences(self):
        # I = cos, Q = sin: all +w; I = cos, Q = -sin: all -w
        plus, minus = model_char.sequences(1.0, -1j)
        self.assertAlmostEqual(abs(plus - 1), 0)
        self.assertAlmostEqual(abs(minus), 0)
        plus, minus = model_char.sequences(1.0, 1j)
        self.assertAlmostEqual(abs(plus), 0)
        self.assertAlmostEqual(abs(minus - 1), 0)


if __name__ == "__main__":
    unittest.main()


def core_data(path, g, y, i_dc, emf, vt=5e-3, iq=-1j, seed=3):
    """A model_rf.dat of a known core: the RF tone's IF current G a on I and iq G a on Q at
    F_RF (a the SIN source's envelope, amp e^(-j pi/2)), i = -y v for the IF test voltages, a DC
    current i_dc sunk from every node, and LO ripple; node currents are each pair's +-half."""
    from conftest import simulator_times, write_wrdata
    import numpy as np
    t = simulator_times(70e-9, 1e-12, 8e-12, seed=seed)
    a = emf / 2 * cmath.exp(-0.5j * math.pi)
    ph = lambda z, f: (z * np.exp(2j * math.pi * f * t)).real
    v_i, v_q = -1j * vt, -1j * vt  # vt sin at F_I and F_Q
    i_i = ph(g * a, model_char.F_RF) + ph(-y[0][0] * v_i, model_char.F_I) + ph(-y[0][1] * v_q, model_char.F_Q)
    i_q = ph(iq * g * a, model_char.F_RF) + ph(-y[1][0] * v_i, model_char.F_I) + ph(-y[1][1] * v_q, model_char.F_Q)
    ripple = 40e-6 * np.sin(2 * math.pi * 2.44e9 * t)
    cols = [-i_dc + i_i + ripple, -i_dc - i_i + ripple, -i_dc + i_q - ripple, -i_dc - i_q - ripple]
    return write_wrdata(path, ["time", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)", "i(vsup)"], [t, *cols, 0 * t - 1e-4])


class Core(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_known_core_both_orders(self):
        emf = model.emf_of(-40)
        for y in ([[1.0e-4, -0.6e-4], [0.7e-4, 1.2e-4]], [[1.2e-4, 0.7e-4], [-0.6e-4, 1.0e-4]]):
            y = [[complex(v, 1e-6) for v in row] for row in y]
            path = core_data(self.work / "small.dat", 2.1e-3 * cmath.exp(-0.3j), y, 95e-6, emf, iq=-1.02j)
            rf = model_char.core(path, 5e-3, emf)
            self.assertAlmostEqual(abs(rf["G"]), 2.1e-3, delta=2e-6)
            self.assertAlmostEqual(cmath.phase(rf["G"]), -0.3, delta=2e-3)
            for r in range(2):
                for c in range(2):
                    self.assertAlmostEqual(rf["y"][r][c].real, y[r][c].real, delta=1e-6, msg=f"y{r}{c}")
            self.assertAlmostEqual(abs(rf["iq"]), 1.02, delta=2e-3)  # j i_Q / i_I
            self.assertAlmostEqual(model_char.node_current(path), 95e-6, delta=0.2e-6)

    def test_cubic_from_the_im3_line(self):
        from conftest import simulator_times, write_wrdata
        import numpy as np
        emf = model.emf_of(-25)
        g3 = -0.02 + 0.06j
        a = emf / 2 * cmath.exp(-0.5j * math.pi)
        t = simulator_times(540e-9, 2e-12, 20e-12, seed=5)
        ph = lambda z, f: (z * np.exp(2j * math.pi * f * t)).real
        f1, f2 = model_char.F_IM
        # the tones' IF currents, the lower IM3 line and a smaller upper one (a core with memory)
        i_i = ph(2e-3 * a, f1) + ph(2e-3 * a, f2) + ph(0.75 * g3 * a * a * a.conjugate(), 2 * f1 - f2) + ph(0.3e-6, 2 * f2 - f1)
        cols = [-1e-4 + i_i, -1e-4 - i_i, -1e-4 + 0 * t, -1e-4 + 0 * t]
        im3 = write_wrdata(self.work / "im3.dat", ["time", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)", "i(vsup)"], [t, *cols, 0 * t])
        small = core_data(self.work / "s.dat", 2e-3, [[1e-4 + 0j, 0j], [0j, 1e-4 + 0j]], 1e-4, model.emf_of(-40))
        rf = model_char.core(small, 5e-3, model.emf_of(-40), im3, emf)
        self.assertAlmostEqual(abs(rf["G3"] - g3) / abs(g3), 0, delta=0.01)
        self.assertEqual(model_char.core(small, 5e-3, model.emf_of(-40))["G3"], 0)
        flat = write_wrdata(self.work / "flat.dat", ["time", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)", "i(vsup)"],
                            [t, -1e-4 + ph(2e-3 * a, f1), -1e-4 - ph(2e-3 * a, f1), *cols[2:], 0 * t])
        with self.assertRaisesRegex(MeasureError, "no IM3"):
            model_char.core(small, 5e-3, model.emf_of(-40), flat, emf)

    def test_no_current_fails(self):
        path = core_data(self.work / "z.dat", 2e-3, [[1e-4, 0], [0, 1e-4]], -1e-6, model.emf_of(-40))
        with self.assertRaisesRegex(MeasureError, "not a positive current"):
            model_char.node_current(path)


class IfNodes(ModelRuns):
    """The IF nodes' terms: known answers for the common-mode path in the model and for the fits
    that give its parameters."""

    def line(self, nodes, a12=40e-3, a22=25e-3):
        path = params(self.work, g3=0.0, nodes=nodes)
        runs = model.run_model(self.runner, path, 8, 8, 3501, [(12e6, a12), (22e6, a22)], "nodes")
        pi, _ = model.steady(runs, 8, (F3, 12e6, 22e6), 1.5e-6, 3.5e-6)
        return abs(pi[F3])

    def test_common_mode_moves_the_transfer(self):
        # u at the 10 MHz beat, k2 a12 a22 / g_cm, times mu c_m g1 a12: (mu k2 / g_cm) c_m g1
        # a12^2 a22 at +2 MHz (the common mode's DC shift scales the tones, not this line)
        k2, gcm, mu, a12, a22 = -2e-3, 0.5e-3, -3.0, 40e-3, 25e-3
        expected = abs(mu * k2 / gcm) * G1 * CM * a12**2 * a22 * abs(transfer(F3))
        got = self.line({"k2": k2, "gcm": gcm, "mu_re": mu})
        self.assertAlmostEqual(20 * math.log10(got / expected), 0.0, delta=0.1)
        # a lag of the rectified current at the beat: 1/|1 + j w tau|
        tau = 1 / (2 * math.pi * 10e6)
        lagged = self.line({"k2": k2, "gcm": gcm, "mu_re": mu, "tau2": tau})
        self.assertAlmostEqual(20 * math.log10(lagged / expected), -10 * math.log10(2), delta=0.1)

    def test_common_mode_moves_the_pole(self):
        # -l_L u v with v the 12 MHz tone's node voltage (half the output): the beat times it, on
        # the pole whose g_L the common mode's DC shift has moved
        k2, gcm, lgl, a12, a22 = -2e-3, 0.5e-3, 4e-3, 40e-3, 25e-3
        gl = GL + lgl * k2 * (a12**2 + a22**2) / gcm
        v12 = G1 * CM * a12 * abs(transfer(12e6, gl)) / 2
        expected = abs(lgl * k2 / gcm) * a12 * a22 * v12 * abs(transfer(F3, gl))
        got = self.line({"k2": k2, "gcm": gcm, "lgl": lgl})
        self.assertAlmostEqual(20 * math.log10(got / expected), 0.0, delta=0.2)

    def test_core_cubic_adds_to_the_load(self):
        # the core's k_o is the load's k_L: the same IM3 from either
        one = self.line({"ko": 0.5})
        path = params(self.work, g3=0.0, kl=0.5)
        runs = model.run_model(self.runner, path, 8, 8, 3501, [(12e6, 40e-3), (22e6, 25e-3)], "kl")
        other = abs(model.steady(runs, 8, (F3, 12e6, 22e6), 1.5e-6, 3.5e-6)[0][F3])
        self.assertGreater(one, 0)
        self.assertAlmostEqual(one / other, 1.0, delta=1e-6)

    def test_bad_common_mode_stops_the_model(self):
        path = params(self.work, nodes={"gcm": 0.0})
        with self.assertRaisesRegex(MeasureError, "failed"):
            model.run_model(self.runner, path, 8, 8, 10, [(2e6, 1e-3)], "bad_gcm")

    def test_core_cubic_fit(self):
        go, ko, goc, koc = 1.2e-4, 2.4e-3, -0.75e-4, -1.5e-3
        lines = []
        for n in range(9):
            vd = -0.12 + 0.03 * n
            v = vd / 2
            sink_i, sink_q = go * v + ko * v**3 + 1e-3 * v**5, -goc * v - koc * v**3
            lines += [f"if_vd_{n} = {vd}", f"if_ip_{n} = {-1e-4 - sink_i}", f"if_in_{n} = {-1e-4 + sink_i}",
                      f"if_qp_{n} = {-1e-4 - sink_q + 1e-7 * v * v}", f"if_qn_{n} = {-1e-4 + sink_q + 1e-7 * v * v}"]
        got = model_char.core_cubic("\n".join(lines))
        self.assertAlmostEqual(got["go"], go, delta=1e-9)
        self.assertAlmostEqual(got["ko"], ko, delta=1e-6)
        self.assertAlmostEqual(got["goc"], goc, delta=1e-9)
        self.assertAlmostEqual(got["koc"], koc, delta=1e-6)
        with self.assertRaisesRegex(MeasureError, "no line"):
            model_char.core_cubic("\n".join(lines[:-5]))

    def test_rectified_current(self):
        from conftest import simulator_times, write_wrdata
        import numpy as np
        emf = model.emf_of(-25)
        big = emf / 2
        t = simulator_times(540e-9, 2e-12, 20e-12, seed=7)
        f1, f2 = model_char.F_IM
        w = 2 * math.pi * (f2 - f1)
        for k2, tau in ((-0.015, 6e-9), (0.01, 0.0)):
            line = 2 * k2 * big**2 / complex(1, w * tau)
            cm = -1e-4 + (line * np.exp(1j * w * t)).real + 30e-6 * np.sin(2 * math.pi * f1 * t)
            path = write_wrdata(self.work / "r.dat", ["time", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)", "i(vsup)"],
                                [t, cm + 1e-6 * np.cos(2 * math.pi * f2 * t), cm, cm, cm, 0 * t])
            got_k2, got_tau = model_char.rectified(path, emf)
            self.assertAlmostEqual(got_k2 / k2, 1.0, delta=0.01)
            self.assertAlmostEqual(got_tau, tau, delta=0.05e-9)
        lead = 2 * -0.015 * big**2 / complex(1, -1)
        path = write_wrdata(self.work / "l.dat", ["time", "i(vip)", "i(vin)", "i(vqp)", "i(vqn)", "i(vsup)"],
                            [t, *[-1e-4 + (lead * np.exp(1j * w * t)).real] * 4, 0 * t])
        with self.assertRaisesRegex(MeasureError, "not a rectified current"):
            model_char.rectified(path, emf)

    def test_load_cm_and_common_mode(self):
        w = 2 * math.pi * 10e6
        text = "\n".join(["ycm_re_ms = 0.41", f"ycm_im_ms = {w * 1.5e-12 * 1e3}", "vcm_lo = 0.640", "vcm_hi = 0.620",
                          "gl_ms_lo = 0.390", "gl_ms_hi = 0.410", "gc_ms_lo = 0.450", "gc_ms_hi = 0.449"])
        load = model_char.load_cm(text)
        self.assertAlmostEqual(load["gcm"], 0.41e-3)
        self.assertAlmostEqual(load["ccm"], 1.5e-12, delta=1e-18)
        self.assertAlmostEqual(load["dgl"], -1e-3)
        self.assertAlmostEqual(load["dgc"], 0.05e-3)
        with self.assertRaisesRegex(MeasureError, "move the common mode"):
            model_char.load_cm(text.replace("0.620", "0.640"))
        import numpy as np
        wi = (2 * math.pi * 40e6, 2 * math.pi * 60e6)

        def rf(g, go, gc):
            y = np.array([[complex(go, wi[0] * 1e-13), -gc], [gc, complex(go, wi[1] * 1e-13)]])
            return {"G": g, "y": y, "w": wi}
        mid, lo, hi = rf(2e-3 + 0j, 1.2e-4, -0.7e-4), rf(1.96e-3 + 0.02e-3j, 1.1e-4, -0.69e-4), rf(2.04e-3 - 0.02e-3j, 1.3e-4, -0.71e-4)
        terms = dict(model_char.common_mode(load, mid, lo, hi, 0.02, 99e-6, 101e-6))
        self.assertAlmostEqual(terms["mu_re"], 1.0)
        self.assertAlmostEqual(terms["mu_im"], -0.5)
        self.assertAlmostEqual(terms["gcm"], 0.41e-3 + 0.05e-3)
        self.assertAlmostEqual(terms["ccm"], 1.6e-12, delta=1e-18)
        # a negative C_cm (the diodes' lag) is a lead in the model's one lag, not an error
        lead = model_char.load_cm(text.replace(f"ycm_im_ms = {w * 1.5e-12 * 1e3}", f"ycm_im_ms = {-w * 0.2e-12 * 1e3}"))
        self.assertAlmostEqual(dict(model_char.common_mode(lead, mid, lo, hi, 0.02, 99e-6, 101e-6))["ccm"], -0.1e-12, delta=1e-18)
        self.assertAlmostEqual(model_char.common_mode_lag(6e-9, 0.5e-3, -0.1e-12), 5.8e-9, delta=1e-18)
        with self.assertRaisesRegex(MeasureError, "lag .* is negative"):
            model_char.common_mode_lag(0.1e-9, 0.5e-3, -0.1e-12)
        self.assertAlmostEqual(terms["lgl"], -1e-3 + 0.5e-3)
        self.assertAlmostEqual(terms["lgc"], 0.05e-3 + 0.05e-3)  # y_IQ - y_QI over 2: -gc

    def test_load_cubic_at_every_code(self):
        from conftest import write_wrdata
        import numpy as np
        v = np.arange(-0.12, 0.1201, 0.01)
        sweeps = {}
        for code in range(16):
            kl, kc = -1e-3 * (1 + 0.1 * code**2), -0.07 + 1e-4 * code
            x = v / 2
            sweeps[code] = write_wrdata(self.work / f"c{code}.dat", ["v-sweep", "i(vdi)", "i(vsq)"],
                                        [v, -(3e-4 * x + kl * x**3), (3e-4 * x + kc * x**3)])
        cubic = model_char.load_cubic(sweeps)
        self.assertAlmostEqual(cubic["kl"][3], -1e-3 * 1.9, delta=1e-7)
        self.assertAlmostEqual(cubic["kc"][3], -0.07 + 3e-4, delta=1e-7)
        ends = model_char.load_cubic({code: sweeps[code] for code in model_char.ENDS})
        self.assertAlmostEqual(ends["kl"][4], (-1e-3 + -1e-3 * 7.4) / 2, delta=1e-7)
        with self.assertRaisesRegex(MeasureError, "not 0, 8, 15"):
            model_char.load_cubic({code: sweeps[code] for code in (0, 8)})
