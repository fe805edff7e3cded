"""analysis.gainfit: known answers, the EMF/2 reference, the frequency, non-uniform steps,
and decaying tones at the plan's narrowest and widest IF bandwidths (DR11).

The expected fits of the decaying tones come from a separate calculation: Gauss-Legendre
quadrature of the analytic waveform over the whole window and the 4x4 normal equations,
not from the samples that the code under test reads.
"""

import math
import unittest

import numpy as np

from conftest import F_LO, W_IF, simulator_times
from analysis.gainfit import fit_tone, gain_db
from analysis.waves import MeasureError

T0, T1 = 200e-9, 600e-9


def expected_fit(signal, w=W_IF, t0=T0, t1=T1, panels=4000, order=16):
    """Continuous least squares of an analytic signal(t) on cos, sin, 1, t: normal equations
    from composite Gauss-Legendre quadrature. Returns (a, b)."""
    x, wx = np.polynomial.legendre.leggauss(order)
    edges = np.linspace(t0, t1, panels + 1)
    half = np.diff(edges)[:, None] / 2
    t = ((edges[:-1, None] + edges[1:, None]) / 2 + half * x[None, :]).ravel()
    weight = (half * wx[None, :]).ravel()
    s = (t - (t0 + t1) / 2) / ((t1 - t0) / 2)
    basis = [np.cos(w * t), np.sin(w * t), np.ones_like(t), s]
    gram = np.array([[np.sum(weight * p * q) for q in basis] for p in basis])
    right = np.array([np.sum(weight * p * signal(t)) for p in basis])
    a, b, _, _ = np.linalg.solve(gram, right)
    return a, b


def settling_tone(amplitude, bandwidth, phase):
    """The IF output of a complex pole centred on the tone, starting at rest: the tone
    times (1 - exp(-alpha t)), alpha = pi times the -3 dB bandwidth."""
    alpha = math.pi * bandwidth
    return lambda t: amplitude * (1 - np.exp(-alpha * t)) * np.cos(W_IF * t + phase)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.t = simulator_times(600e-9, 2e-12, 200e-12, seed=3)

    def test_coefficients_and_phase_sign(self):
        # 10 mV at 60 deg, on an offset and a drift: a = A cos(phi), b = -A sin(phi)
        y = 10e-3 * np.cos(W_IF * self.t + math.radians(60)) + 0.55 + 2e4 * self.t
        fit = fit_tone(self.t, y)
        self.assertAlmostEqual(fit["a"], 10e-3 * math.cos(math.radians(60)), delta=1e-7)
        self.assertAlmostEqual(fit["b"], -10e-3 * math.sin(math.radians(60)), delta=1e-7)
        self.assertAlmostEqual(fit["amplitude"], 10e-3, delta=1e-7)
        self.assertAlmostEqual(fit["phase_deg"], 60.0, delta=1e-3)
        self.assertAlmostEqual(fit["c"], 0.55, delta=1e-7)
        self.assertAlmostEqual(fit["d"], 2e4, delta=1e-1)

    def test_gain_is_referred_to_emf_over_two(self):
        # 10 mV differential for EMF 2 mV (incident 1 mV): exactly 20 dB, not 14 (EMF) nor 26 (EMF/4)
        y = 10e-3 * np.sin(W_IF * self.t + 1.0)
        self.assertAlmostEqual(gain_db(self.t, y, emf=2e-3), 20.0, delta=1e-4)
        with self.assertRaises(TypeError):
            gain_db(self.t, y)  # no default EMF: the deck's own copy is the only one
        # half the amplitude is 6.02 dB less: the fit is tight enough to see a factor of 2
        self.assertAlmostEqual(gain_db(self.t, y / 2, 2e-3), 20.0 - 20 * math.log10(2), delta=1e-4)

    def test_differential_sign_does_not_change_amplitude(self):
        plus = 0.6 + 5e-3 * np.cos(W_IF * self.t + 0.3)
        minus = 0.6 - 5e-3 * np.cos(W_IF * self.t + 0.3)
        self.assertAlmostEqual(gain_db(self.t, plus - minus, 2e-3), gain_db(self.t, minus - plus, 2e-3), delta=1e-9)
        self.assertAlmostEqual(gain_db(self.t, plus - minus, 2e-3), 20.0, delta=1e-4)
        with self.assertRaises(MeasureError):  # the sum of the legs holds no tone
            gain_db(self.t, (plus + minus) - 1.2, 2e-3)

    def test_wrong_frequency_is_seen(self):
        y = 10e-3 * np.cos(W_IF * self.t + 0.3)
        right = fit_tone(self.t, y)["amplitude"]
        self.assertAlmostEqual(right, 10e-3, delta=1e-7)
        # 5 % off either way, and 2e6 taken as rad/s
        for wrong in (1.9e6, 2.1e6, 2e6 / (2 * math.pi)):
            self.assertGreater(abs(fit_tone(self.t, y, f=wrong)["amplitude"] - 10e-3), 1e-4)

    def test_window_must_be_covered(self):
        y = np.cos(W_IF * self.t)
        short = self.t < 550e-9
        with self.assertRaisesRegex(MeasureError, "not covered"):
            fit_tone(self.t[short], y[short])
        late = self.t > 250e-9
        with self.assertRaisesRegex(MeasureError, "not covered"):
            fit_tone(self.t[late], y[late])

    def test_too_few_samples_fail(self):
        t = np.array([0.0, 100e-9, 700e-9])
        with self.assertRaisesRegex(MeasureError, "samples"):
            fit_tone(t, np.cos(W_IF * t))

    def test_bad_inputs_fail(self):
        y = np.cos(W_IF * self.t)
        with self.assertRaises(MeasureError):
            gain_db(self.t, y, emf=0)
        with self.assertRaises(MeasureError):
            fit_tone(self.t, y, t0=600e-9, t1=200e-9)
        with self.assertRaises(MeasureError):
            fit_tone(self.t, np.where(self.t > 300e-9, np.nan, y))


class NonUniformSteps(unittest.TestCase):
    def test_lo_ripple_on_clustered_steps(self):
        # 40 mV of LO ripple, sampled every 10 ps and densely (1 ps) only where both it and the
        # IF tone are high: a fit that counted samples would see a tone twice as large; the
        # time-weighted fit does not. What is left (1e-5 V) is the straight lines between
        # the 10 ps samples, cutting the ripple's peaks.
        coarse = np.arange(0, 600e-9 + 1e-15, 10e-12)
        dense = np.arange(0, 600e-9, 1e-12)
        ripple_high = np.sin(2 * np.pi * F_LO * dense) > 0.5
        tone_high = np.cos(W_IF * dense) > 0
        t = np.union1d(coarse, dense[ripple_high & tone_high])

        def signal(t):
            return 8e-3 * np.cos(W_IF * t + 0.7) + 0.5 + 40e-3 * np.sin(2 * np.pi * F_LO * t)

        y = signal(t)
        a, b = expected_fit(signal)
        fit = fit_tone(t, y)
        self.assertAlmostEqual(fit["amplitude"], math.hypot(a, b), delta=2e-5)
        self.assertAlmostEqual(math.hypot(a, b), 8e-3, delta=1e-4)  # the ripple's own share of the window
        # the same data fitted by counting samples is far off: the test can tell the two apart
        inside = (t >= T0) & (t <= T1)
        basis = np.column_stack([np.cos(W_IF * t), np.sin(W_IF * t), np.ones_like(t), t * 1e6])[inside]
        naive = np.linalg.lstsq(basis, y[inside], rcond=None)[0]
        self.assertGreater(abs(math.hypot(naive[0], naive[1]) - math.hypot(a, b)), 100 * 2e-5)


class DecayingTones(unittest.TestCase):
    """DR11: the run starts at rest, so the IF pole leaves a settling bias in the window,
    larger at the narrow bandwidth (code 0, 1.7 MHz) than at the wide one (code 15, 3.6 MHz),
    and depending on the tone's start phase."""

    def test_two_bandwidths_two_phases(self):
        t = simulator_times(600e-9, 5e-12, 200e-12, seed=11)
        loss = {}
        for bandwidth in (1.7e6, 3.6e6):
            for phase in (0.0, math.pi / 2):
                signal = settling_tone(10e-3, bandwidth, phase)
                a, b = expected_fit(signal)
                expected = 20 * math.log10(math.hypot(a, b) / 1e-3)
                measured = gain_db(t, signal(t), emf=2e-3)
                self.assertAlmostEqual(measured, expected, delta=2e-3, msg=f"{bandwidth:g} Hz, phase {phase:g}")
                loss[bandwidth, phase] = 20.0 - measured
        for phase in (0.0, math.pi / 2):
            self.assertGreater(loss[1.7e6, phase], loss[3.6e6, phase] + 0.5)
        # the start phase matters (0.8 of an IF cycle in the window)
        self.assertGreater(abs(loss[1.7e6, 0.0] - loss[1.7e6, math.pi / 2]), 0.3)
        # the narrow pole loses more than half a dB at either phase, the wide one less than 0.3 dB
        self.assertTrue(all(loss[1.7e6, p] > 0.5 for p in (0.0, math.pi / 2)))
        self.assertTrue(all(abs(loss[3.6e6, p]) < 0.3 for p in (0.0, math.pi / 2)))


if __name__ == "__main__":
    unittest.main()
