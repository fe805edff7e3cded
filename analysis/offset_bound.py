"""The largest t = 0 offset of the I pair that the fitted gain can bear.

In the stack's t = 0 state (all four LO phases high, R7-1) each pair starts from the offset
that mismatch leaves, V0 on the I pair (an offset on the Q pair turns the same way, a quarter
turn on, and is bounded alike). Once the LO runs, the complex pole turns that state at f_c and
lets it decay with tau = C/g_L: v_I = V0 exp(-t/tau) cos(w_c t), v_Q = V0 exp(-t/tau)
sin(w_c t). With f_c at the IF this is a tone to the gain fit (analysis.gainfit), which
adds it to the wanted tone at whatever phase the RF start gives. At the worst phase it
subtracts, so the bound is the V0 whose fitted residue in the 200 to 600 ns window equals
the tone amplitude times (1 - 10^(-loss/20)), on the worse of I and Q.

Defaults: a 10 mV tone (20 dB on the 1 mV incident wave, the trim's landing), 2 dB of
loss (down to the 18 dB gain limit), and the load's code-8 pole at tt from bench cp_ac
(cnode_pf_c8 28.81 pF, gl_ms_c8 0.2651 mS, fc_mhz_c8 1.999).
"""

import argparse
import math
import sys

import numpy as np

from analysis.gainfit import T0, T1, fit_tone
from analysis.waves import MeasureError, number, run_cli

TONE = 10e-3
LOSS_DB = 2.0
C_NODE = 28.81e-12
G_L = 0.2651e-3
F_C = 1.99871e6
STEP = 0.25e-9


def times(t1=T1, step=STEP):
    return np.linspace(0.0, t1, int(round(t1 / step)) + 1)


def offset_wave(t, v0, tau, f_c, quadrature=False):
    """The I (cos) or Q (sin) output of the pole started from v0 on the I pair."""
    turn = np.sin if quadrature else np.cos
    return v0 * np.exp(-t / tau) * turn(2 * math.pi * f_c * t)


def kept_fraction(tau, f_c, t0=T0, t1=T1):
    """Fitted IF amplitude of the offset's decay per volt of v0: the larger of I and Q."""
    if not (tau > 0 and f_c > 0):
        raise MeasureError(f"tau and f_c must be positive, not {tau!r} and {f_c!r}")
    t = times(t1)
    return max(fit_tone(t, offset_wave(t, 1.0, tau, f_c, quad), t0=t0, t1=t1)["amplitude"] for quad in (False, True))


def bound_v(tau, f_c, tone=TONE, loss_db=LOSS_DB, t0=T0, t1=T1):
    """The offset (V) whose residue costs loss_db of fitted gain at the worst start phase."""
    return tone * (1 - 10 ** (-loss_db / 20)) / kept_fraction(tau, f_c, t0, t1)


def worst_gain_db(v0, tau, f_c, tone=TONE, phases=360, t0=T0, t1=T1):
    """Least fitted gain over the tone's start phase, on I and Q, with the offset wave added: the
    tone alone reads 20 dB (the trim's landing), the offset's residue moves it."""
    t = times(t1)
    w = 2 * math.pi * 2e6
    worst = math.inf
    for phase in np.linspace(0, 2 * math.pi, phases, endpoint=False):
        for quad in (False, True):
            y = tone * np.cos(w * t + phase) + offset_wave(t, v0, tau, f_c, quad)
            worst = min(worst, 20 + 20 * math.log10(fit_tone(t, y, t0=t0, t1=t1)["amplitude"] / tone))
    return worst


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.offset_bound",
                                     description="Bound on the I pair's t = 0 offset from the fitted gain that it costs.")
    parser.add_argument("--c", default=str(C_NODE), help="load capacitance a node, F (cp_ac cnode_pf_c8)")
    parser.add_argument("--gl", default=str(G_L), help="load conductance a node, S (cp_ac gl_ms_c8)")
    parser.add_argument("--fc", default=str(F_C), help="pole centre, Hz (cp_ac fc_mhz_c8)")
    parser.add_argument("--tone", default=str(TONE), help="fitted IF tone, V (10 mV: 20 dB)")
    parser.add_argument("--loss", default=str(LOSS_DB), help="fitted gain that the offset may cost, dB")
    args = parser.parse_args(argv)
    c, gl, f_c, tone, loss = (number(getattr(args, key), f"--{key}") for key in ("c", "gl", "fc", "tone", "loss"))
    tau = c / gl
    bound = bound_v(tau, f_c, tone, loss)
    print(f"# tau {tau * 1e9:.2f} ns, f_c {f_c / 1e6:.4g} MHz, kept {100 * kept_fraction(tau, f_c):.2f} % of v0 in the fit")
    print(f"t0_offset_bound_mv = {bound * 1e3:.3f}")
    print(f"worst_gain_db_at_bound = {worst_gain_db(bound, tau, f_c, tone, phases=72):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_cli("offset_bound", _main))
