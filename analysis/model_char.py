"""The model's parameters from the block benches of one corner and seed.

Every quantity is in SI units and in the model's terms (model/jamix_rx.sv): the complex envelope
about the LO, a the incident wave at rf_in (EMF/2), v the pairs' differential-mode node voltage
(half the pair's difference) and i the differential-mode current into them, as cp_ac reads them.
Phasors refer to cos; the decks' RF sources are SIN, whose envelope is amp e^(-j pi/2).

    load_ac     cp_ac's log: g_L per code, g_c and C at codes 0, 8 and 15, the load's I/Q ratio at
                code 8, the outputs' common mode at code 8
    node_current  model_rf's mean DC current a node: cp_ac and cp_dc run again with it as their
                sinks' current, so the load is biased as in the stack at this corner
    load_cubic  cp_dc's sweeps: the pair's cubic k_L and the cross pairs' k_c at codes 0, 8, 15
    lna_g1      mixer_in's log: g1, the branch current difference per incident volt, LO 0 held
    core        model_rf's run: the RF-to-IF transfer G = g1 c_m, the mixer's I/Q ratio, the IF
                output admittance (2 x 2) and the offset current; model_im3's: the cubic, from
                the IM3 line of the iip3 row's own tones
    t0_state    the stack deck's operating point at every code: v0 of each pair, and the EMF
    core_cubic  model_if's log: the core's own cubic in the pairs' voltage, k_o and k_oc
    rectified   model_im3's run: the core's common-mode current at the tones' beat, k_2 and tau_2
    load_cm     cp_ac with the common-mode control: the nodes' common-mode admittance at the beat,
                and g_L, g_c at two sink currents (their slope in the common mode)
    common_mode the common-mode terms of the model (mu, l_L, l_c with the core's share from
                model_rf at vcm +- a step)
    assemble    all of it as the model's parameter table
    chain_sections  bench/model_chain.sp's two sequences: each rail's coupling and biquad
                (rail_section) from the biquads' open copies, the buffers' gains, and the polyphase
                filter as a complex filter (complex_filter), least squares over the relative error

A missing, repeated or garbled figure raises MeasureError.
"""

import cmath
import math
import re

import numpy as np

from analysis import gainfit
from analysis.waves import MeasureError, read_wrdata, window_mean

CODES = 16
ENDS = (0, 8, 15)
R_S = 50.0
# model_rf: the RF tone's offset from the LO and the IF test tones on the I and Q pairs
F_RF, F_I, F_Q = 20e6, 40e6, 60e6
WINDOW = (20e-9, 70e-9)
# model_im3: the iip3 row's tones and a window of whole periods of them and of the LO
F_IM = (12e6, 22e6)
WINDOW_IM3 = (40e-9, 540e-9)
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(text, names):
    """The values of 'name = number' lines for the given names, each exactly once."""
    wanted, found = set(names), {}
    for number_, line in enumerate(text.split("\n"), 1):
        match = _LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice (line {number_} again)")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"line {number_} is not a number: {line.strip()[:120]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number_} is not finite: {line.strip()[:120]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return found


def interpolate(ends, code):
    """The value at a code, linear between the values at codes 0, 8 and 15."""
    if code <= 8:
        return ends[0] + (ends[8] - ends[0]) * code / 8
    return ends[8] + (ends[15] - ends[8]) * (code - 8) / 7


def load_ac(text):
    """cp_ac's figures: {gl, gc, c: lists by code (S, S, F), iq: complex Q/(-j I) ratio at code 8,
    vcm: the outputs' common mode at code 8 (V)}."""
    names = [f"gl_ms_c{code}" for code in range(CODES)]
    names += [f"{key}_c{code}" for code in ENDS for key in ("gc_ms", "cnode_pf")]
    names += ["iq_ratio_db_c8", "iq_ratio_deg_c8", "vout_cm_v_c8"]
    got = printed(text, names)
    gc = {code: got[f"gc_ms_c{code}"] * 1e-3 for code in ENDS}
    c = {code: got[f"cnode_pf_c{code}"] * 1e-12 for code in ENDS}
    if min(c.values()) <= 0:
        raise MeasureError("cp_ac gives a node capacitance that is not positive")
    return {
        "gl": [got[f"gl_ms_c{code}"] * 1e-3 for code in range(CODES)],
        "gc": [interpolate(gc, code) for code in range(CODES)],
        "c": [interpolate(c, code) for code in range(CODES)],
        "iq": 10 ** (got["iq_ratio_db_c8"] / 20) * cmath.exp(1j * math.radians(got["iq_ratio_deg_c8"])),
        "vcm": got["vout_cm_v_c8"],
    }


def odd_fit(v, i):
    """(a1, a3) of i ~ a1 v + a3 v^3 + a5 v^5 + b0 + b2 v^2 over the sweep."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.size < 7 or v.shape != i.shape or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("a sweep of fewer than 7 finite points")
    basis = np.column_stack([v, v**3, v**5, np.ones_like(v), v**2])
    solution, _, rank, _ = np.linalg.lstsq(basis, i, rcond=None)
    if rank < 5:
        raise MeasureError("the sweep does not span enough voltages for a fifth-order fit")
    return float(solution[0]), float(solution[1])


def load_cubic(sweeps):
    """sweeps: {code: wrdata path} of cp_dc (v-sweep, i(vdi), i(vsq)) at codes 0, 8, 15 or at more,
    0 and 15 among them. The I pair's injected current -i(vdi) = g_L v + k_L v^3, the Q short's
    -i(vsq) = -g_c v - k_c v^3, v = V/2; linear between the codes swept (every code: none).
    Returns {kl, kc: lists by code (A/V^3), gl, gc: {code: S} for a cross-check}."""
    codes = sorted(sweeps)
    if not (set(ENDS) <= set(codes) and set(codes) <= set(range(CODES))):
        raise MeasureError(f"cp_dc's sweeps are for codes {codes}, not 0, 8, 15 or more of 0 to {CODES - 1}")
    kl, kc, gl, gc = {}, {}, {}, {}
    for code, path in sweeps.items():
        sweep = _dc_sweep(path)
        v = sweep[:, 0] / 2
        gl[code], kl[code] = odd_fit(v, -sweep[:, 1])
        a1, a3 = odd_fit(v, -sweep[:, 2])
        gc[code], kc[code] = -a1, -a3
        if not (gl[code] > 0 and gc[code] > 0):
            raise MeasureError(f"cp_dc at code {code}: g_L {gl[code]:.4g} S, g_c {gc[code]:.4g} S, not both positive")
    return {"kl": [float(np.interp(code, codes, [kl[c] for c in codes])) for code in range(CODES)],
            "kc": [float(np.interp(code, codes, [kc[c] for c in codes])) for code in range(CODES)], "gl": gl, "gc": gc}


def _dc_sweep(path, names=("v-sweep", "i(vdi)", "i(vsq)")):
    """A wrdata file of a .dc sweep: the columns named, as an array (rows: points)."""
    try:
        with open(path) as data:
            header = data.readline().split()
            rows = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the sweep {path}: {error}") from None
    if [name.lower() for name in header] != list(names) or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: the columns are {header}, not {list(names)}")
    return rows


def lna_g1(text):
    """g1 from mixer_in's 'g1_re_ms' and 'g1_im_ms' lines (S, complex)."""
    got = printed(text, ["g1_re_ms", "g1_im_ms"])
    g1 = complex(got["g1_re_ms"], got["g1_im_ms"]) * 1e-3
    if abs(g1) == 0:
        raise MeasureError("mixer_in gives g1 = 0")
    return g1


def fit_phasors(t, y, freqs, t0, t1):
    """analysis.gainfit.fit_lines as phasors: ({f: a - j b}, the constant at the window's middle)."""
    lines = gainfit.fit_lines(t, y, freqs, t0, t1)
    return {f: complex(lines[f]["a"], -lines[f]["b"]) for f in freqs}, lines["offset"]


def _dm_currents(path):
    waves = read_wrdata(path)
    cols = [waves.column(name) for name in ("i(vip)", "i(vin)", "i(vqp)", "i(vqn)")]
    return waves.scale, (cols[0] - cols[1]) / 2, (cols[2] - cols[3]) / 2


def node_current(path, window=WINDOW):
    """The core's mean DC current out of the four IF nodes over the window (A, positive when the
    core sinks it, as the mixer does): the load's node current at this corner."""
    waves = read_wrdata(path)
    total = sum(waves.column(name) for name in ("i(vip)", "i(vin)", "i(vqp)", "i(vqn)"))
    current = -window_mean(waves.scale, total, *window) / 4
    if not current > 0:
        raise MeasureError(f"{path}: the core sinks {current * 1e6:.4g} uA a node, not a positive current")
    return current


def core(small, vt, emf_small, im3=None, emf_im3=None):
    """model_rf's run (wrdata path) at source EMF emf_small (V peak) with IF test tones of vt (V,
    each node; the pair's differential-mode voltage is vt), and model_im3's run (None: no cubic,
    G3 = 0) at EMF emf_im3 a tone. Returns {G, G3, iq, y (2 x 2 complex admittance, S, at F_I for
    its I column and F_Q for its Q column), i0}.

    The core's IF current into a pair is i = G a + (3/4) G3 |a|^2 a - y v + i0: G from the RF
    tone on the I pair; iq = j i_Q/i_I for it, the mixer's own Q current against -j times its I
    current; y from the IF test tones (i = -y v); G3 from the IM3 line at 2 F_IM[0] - F_IM[1] on the
    I pair: (3/4) G3 a1^2 conj(a2) with both tones' envelopes amp e^(-j pi/2) at t = 0."""
    if not (emf_small > 0 and vt > 0 and (im3 is None or emf_im3 > 0)):
        raise MeasureError("model_rf's and model_im3's levels must be positive")
    t, i_i, i_q = _dm_currents(small)
    pi, mean_i = fit_phasors(t, i_i, (F_RF, F_I, F_Q), *WINDOW)
    pq, mean_q = fit_phasors(t, i_q, (F_RF, F_I, F_Q), *WINDOW)
    a_small = emf_small / 2 * cmath.exp(-0.5j * math.pi)
    g = pi[F_RF] / a_small
    if abs(g) == 0 or abs(pi[F_RF]) == 0:
        raise MeasureError("model_rf shows no IF current from the RF tone")
    g3 = 0j
    if im3 is not None:
        f3 = 2 * F_IM[0] - F_IM[1]
        ti, i_i3, _ = _dm_currents(im3)
        p3, _ = fit_phasors(ti, i_i3, (f3, *F_IM, 2 * F_IM[1] - F_IM[0]), *WINDOW_IM3)
        a = emf_im3 / 2 * cmath.exp(-0.5j * math.pi)
        g3 = p3[f3] / (0.75 * a * a * a.conjugate())
        if not abs(p3[f3]) > 1e-6 * abs(p3[F_IM[0]]):
            raise MeasureError("model_im3 shows no IM3 at the IF")
    v = -1j * vt  # the pair's differential-mode voltage vt sin: phasor -j vt
    y = np.array([[-pi[F_I] / v, -pi[F_Q] / v], [-pq[F_I] / v, -pq[F_Q] / v]])
    return {"G": g, "G3": g3, "iq": 1j * pq[F_RF] / pi[F_RF], "y": y, "i0": complex(mean_i, mean_q),
            "w": (2 * math.pi * F_I, 2 * math.pi * F_Q)}


def t0_state(text):
    """The stack deck's operating point: {v0i, v0q: lists by code (V), emf (V)} from lines
    v0i_cN, v0q_cN (each pair's differential-mode voltage) and emf."""
    names = [f"v0{pair}_c{code}" for code in range(CODES) for pair in "iq"] + ["emf"]
    got = printed(text, names)
    if not got["emf"] > 0:
        raise MeasureError(f"the stack deck's EMF is {got['emf']}, not positive")
    return {"v0i": [got[f"v0i_c{code}"] for code in range(CODES)],
            "v0q": [got[f"v0q_c{code}"] for code in range(CODES)], "emf": got["emf"]}


def core_admittance(rf):
    """The core's IF output admittance as the pole sees it, from core()'s result: its symmetric
    conductance (y_II + y_QQ)/2, its antisymmetric cross part (y_IQ - y_QI)/2 (the load's
    convention: y_IQ = +g_c) and its capacitance, each a half-circuit (S, S, F)."""
    y, (w_i, w_q) = rf["y"], rf["w"]
    return (0.5 * (y[0, 0].real + y[1, 1].real), 0.5 * (y[0, 1].real - y[1, 0].real),
            0.5 * (y[0, 0].imag / w_i + y[1, 1].imag / w_q))


def core_cubic(text, points=9):
    """model_if's lines if_vd_N, if_ip_N, if_in_N, if_qp_N, if_qn_N (the I pair's difference and
    the mean current into each output): the core's own IF current in the I pair's differential-mode
    voltage v = vd/2. The core sinks -i_I = g_o v + k_o v^3 from its pair and -i_Q = -g_oc v - k_oc v^3
    from the other, the load's convention (k_c). Returns {ko, koc, go, goc} (A/V^3, S)."""
    names = [f"if_{key}_{n}" for n in range(points) for key in ("vd", "ip", "in", "qp", "qn")]
    got = printed(text, names)
    v = np.array([got[f"if_vd_{n}"] for n in range(points)]) / 2
    i_i = np.array([got[f"if_ip_{n}"] - got[f"if_in_{n}"] for n in range(points)]) / 2
    i_q = np.array([got[f"if_qp_{n}"] - got[f"if_qn_{n}"] for n in range(points)]) / 2
    go, ko = odd_fit(v, -i_i)
    a1, a3 = odd_fit(v, -i_q)
    if not go > 0:
        raise MeasureError(f"model_if gives the core an IF conductance of {go:.4g} S, not positive")
    return {"ko": ko, "koc": -a3, "go": go, "goc": -a1}


def rectified(path, emf):
    """model_im3's run (wrdata path; two tones of EMF emf each at F_IM, outputs held): the core's
    common-mode current into a node, i_cm = k_2 |a|^2 through a lag tau_2. Its line at the beat
    F_IM[1] - F_IM[0] is 2 k_2 A^2 / (1 + j w tau_2) for tones of incident amplitude A, so
    tau_2 = -Im(h)/(w Re(h)) and k_2 = Re(h)(1 + (w tau_2)^2), h the line over 2 A^2. Returns
    (k_2 in A/V^2, tau_2 in s); a line that leads the beat raises MeasureError."""
    waves = read_wrdata(path)
    total = sum(waves.column(name) for name in ("i(vip)", "i(vin)", "i(vqp)", "i(vqn)")) / 4
    beat = F_IM[1] - F_IM[0]
    lines, _ = fit_phasors(waves.scale, total, (beat, *F_IM), *WINDOW_IM3)
    if not emf > 0:
        raise MeasureError("model_im3's level must be positive")
    h = lines[beat] / (2 * (emf / 2) ** 2)
    w = 2 * math.pi * beat
    if h.real == 0:
        raise MeasureError("model_im3 shows no common-mode current at the beat")
    tau = -h.imag / (w * h.real)
    # a lead of up to 1 deg is the fit's noise about no lag
    if not -0.02 < w * tau < 1:
        raise MeasureError(f"the core's common-mode current at the beat is {math.degrees(math.atan(w * tau)):.1f} deg "
                           "from a lag of 0 to 45 deg: not a rectified current through one pole")
    tau = max(tau, 0.0)
    return h.real * (1 + (w * tau) ** 2), tau


def load_cm(text):
    """cp_ac's lines under the common-mode control: ycm_re_ms, ycm_im_ms (a node's common-mode
    admittance at the beat), and vcm_V, gl_ms_V, gc_ms_V for V in lo, hi (two sink currents).
    Returns {gcm, ccm (S, F, a node; ccm is Im/omega and may be negative: the diodes' lag), dgl, dgc
    (S/V: g_L and g_c against the outputs' common mode)}."""
    names = ["ycm_re_ms", "ycm_im_ms"] + [f"{key}_{side}" for side in ("lo", "hi") for key in ("vcm", "gl_ms", "gc_ms")]
    got = printed(text, names)
    step = got["vcm_hi"] - got["vcm_lo"]
    if not abs(step) > 1e-4:
        raise MeasureError(f"cp_ac's two sink currents move the common mode by {step * 1e3:.3g} mV only")
    gcm, ccm = got["ycm_re_ms"] * 1e-3, got["ycm_im_ms"] * 1e-3 / (2 * math.pi * (F_IM[1] - F_IM[0]))
    if not gcm > 0:
        raise MeasureError(f"cp_ac gives a common-mode conductance of {gcm:.4g} S, not positive")
    return {"gcm": gcm, "ccm": ccm, "dgl": (got["gl_ms_hi"] - got["gl_ms_lo"]) * 1e-3 / step,
            "dgc": (got["gc_ms_hi"] - got["gc_ms_lo"]) * 1e-3 / step}


def common_mode(load, rf, rf_lo, rf_hi, step, i_lo, i_hi):
    """The model's common-mode terms from load_cm's result, core()'s results at the outputs'
    common mode and at -step and +step (V) from it, and the core's node current (A, sunk) at those
    two: mu = dG/du / G; l_L and l_c the slopes of the pole's g_L and g_c (load and core) in u;
    g_cm and C_cm the load's common-mode admittance with the core's (its sunk current's slope,
    and its IF output capacitance; C_cm may be negative, see load_cm). Returns [(name, value)] for
    gcm, ccm, mu_re, mu_im, lgl, lgc."""
    if not step > 0:
        raise MeasureError("the common-mode step must be positive")
    mu = (rf_hi["G"] - rf_lo["G"]) / (2 * step * rf["G"])
    lo, hi, mid = core_admittance(rf_lo), core_admittance(rf_hi), core_admittance(rf)
    gcm = load["gcm"] + (i_hi - i_lo) / (2 * step)
    ccm = load["ccm"] + mid[2]
    if not gcm > 0:
        raise MeasureError(f"the nodes' common-mode conductance {gcm:.4g} S is not positive")
    return [("gcm", gcm), ("ccm", ccm), ("mu_re", mu.real), ("mu_im", mu.imag),
            ("lgl", load["dgl"] + (hi[0] - lo[0]) / (2 * step)), ("lgc", load["dgc"] + (hi[1] - lo[1]) / (2 * step))]


def common_mode_lag(tau2, gcm, ccm):
    """The model's one lag of the common mode: the rectified current's tau_2 and the nodes' own
    pole C_cm/g_cm in series, to first order at the beat (their product 0.1 to 0.6 % of 1/w^2 at
    the corners in the .ci/run of e1dab37). C_cm may be negative (a lead: the diodes' lag); the sum
    may not."""
    lag = tau2 + ccm / gcm
    if not lag >= 0:
        raise MeasureError(f"the common mode's lag {lag * 1e9:.3g} ns (tau_2 {tau2 * 1e9:.3g} ns, the nodes' pole "
                           f"{ccm / gcm * 1e9:.3g} ns) is negative")
    return lag


def assemble(load, cubic, g1, rf, state):
    """The model's parameter table (an ordered list of (name, value)).

    g_L, g_c and C of the model's pole are the load's (cp_ac, next stage included) plus the core's
    IF output admittance: its symmetric conductance (y_II + y_QQ)/2, its antisymmetric cross part
    (y_IQ - y_QI)/2 as g_c (the load's convention: y_IQ = +g_c), its capacitance. c_m = G/g1 and
    g3 = G3/c_m, so that g1 c_m is the extracted core's transfer. e and t: the mixer's and the
    load's I/Q ratios together, (1 + e) e^(-j t) = iq_mixer iq_load."""
    g_o, gc_o, c_o = core_admittance(rf)
    cm = rf["G"] / g1
    g3 = rf["G3"] / cm
    ratio = rf["iq"] * load["iq"]
    table = [("g1_re", g1.real), ("g1_im", g1.imag), ("g3_re", g3.real), ("g3_im", g3.imag),
             ("cm_re", cm.real), ("cm_im", cm.imag), ("e", abs(ratio) - 1), ("t", -cmath.phase(ratio)),
             ("i0_re", rf["i0"].real), ("i0_im", rf["i0"].imag)]
    for code in range(CODES):
        c = load["c"][code] + c_o
        if not c > 0:
            raise MeasureError(f"the pole's capacitance at code {code} is not positive")
        table += [(f"gl_{code}", load["gl"][code] + g_o), (f"gc_{code}", load["gc"][code] + gc_o), (f"c_{code}", c),
                  (f"kl_{code}", cubic["kl"][code]), (f"kc_{code}", cubic["kc"][code]),
                  (f"v0i_{code}", state["v0i"][code]), (f"v0q_{code}", state["v0q"][code])]
    return table


def write_params(path, table, comment):
    """The parameter file that the model reads: comment lines, then 'name value' lines."""
    lines = [f"# {line}" for line in comment.split("\n")] + [f"{name} {value:.9e}" for name, value in table]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


# ---- the IF chain (bench/model_chain.sp): sections fitted by least squares
CHAIN_COLUMNS = ("ii", "iq", "ri", "rq", "bi", "bq", "fi", "fq", "oi", "oq")
# the fits' band (the coupling's corner to past the filter's poles), the filter's sections, the
# buffers' band and the fits' frequency unit
CHAIN_BAND = (10e3, 30e6)
PPF_SECTIONS = 4
BUF_BAND = (0.5e6, 5e6)
W_UNIT = 2 * math.pi * 1e6


def chain_ac(path):
    """One sequence's file of bench/model_chain.sp: (f, {name: complex array}) for CHAIN_COLUMNS."""
    names = ["frequency"] + [f"{name}_{part}" for name in CHAIN_COLUMNS for part in ("re", "im")]
    rows = _dc_sweep(path, names)
    f = rows[:, 0]
    if f.size < 20 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: not an increasing frequency sweep of finite values")
    return f, {name: rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k, name in enumerate(CHAIN_COLUMNS)}


def rational_fit(s, h, numerator, order, real, iterations=30):
    """Least squares of h(s) by N(s)/D(s), D monic of degree order, N = sum c_k numerator[k](s),
    relative error, by Sanathanan-Koerner iterations (each a linear least squares weighted by the
    last D). real: real coefficients (h given for s = j w, w > 0). Returns (c, D's coefficients
    from the highest power), both in s/W_UNIT."""
    x, h = np.asarray(s) / W_UNIT, np.asarray(h, dtype=complex)
    if x.shape != h.shape or x.size < 2 * (len(numerator) + order) or np.any(h == 0):
        raise MeasureError("a rational fit needs more points than unknowns, and a response without zeros on them")
    last = np.ones_like(x)
    for _ in range(iterations):
        basis = np.column_stack([term(x) for term in numerator] + [-h * x**k for k in range(order - 1, -1, -1)])
        weight = 1 / (np.abs(h) * np.abs(last))
        a, b = basis * weight[:, None], h * x**order * weight
        if real:
            a, b = np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag])
        solution, _, rank, _ = np.linalg.lstsq(a, b, rcond=None)
        if rank < a.shape[1]:
            raise MeasureError("a rational fit is singular")
        d = np.concatenate([[1.0], solution[len(numerator):]])
        last = np.polyval(d, x)
    return solution[:len(numerator)], d


def rail_section(f, h):
    """The coupling and the biquad of one rail from its transfer h at f (Hz): h ~ s/(s + w_c) *
    (n2 s^2 + n1 s + n0)/(s^2 + (w_0/q) s + w_0^2), least squares over CHAIN_BAND. Returns
    {wc, w0, q, n0, n1, n2} (SI)."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    band = (f >= CHAIN_BAND[0]) & (f <= CHAIN_BAND[1])
    c, d = rational_fit(2j * math.pi * f[band], h[band], [lambda x: x**3, lambda x: x**2, lambda x: x], 3, True)
    roots = np.roots(d)
    first = int(np.argmin(np.abs(roots.imag)))
    real = roots[first]
    pair = [root for n, root in enumerate(roots) if n != first and abs(root.imag) > 0]
    if not (abs(real.imag) < 1e-9 * abs(real) and real.real < 0) or len(pair) != 2 or max(p.real for p in pair) >= 0:
        raise MeasureError(f"the biquad's fit has poles {roots * W_UNIT / (2 * math.pi)} Hz, not the coupling's real "
                           "pole and a stable complex pair")
    w0 = abs(pair[0]) * W_UNIT
    a1 = -2 * pair[0].real * W_UNIT
    return {"wc": -real.real * W_UNIT, "w0": w0, "q": w0 / a1,
            "n0": c[2] * W_UNIT**2, "n1": c[1] * W_UNIT, "n2": c[0]}


def rail_response(section, s):
    """A rail section's transfer at s (rad/s, complex)."""
    s = np.asarray(s, dtype=complex)
    return (s / (s + section["wc"]) * (section["n2"] * s**2 + section["n1"] * s + section["n0"])
            / (s**2 + section["w0"] / section["q"] * s + section["w0"]**2))


def complex_filter(s, a, sections=PPF_SECTIONS):
    """A complex-coefficient filter k prod_n (s - z_n)/(s - p_n) fitted to a at s (both signs of
    w) by least squares over the relative error. Returns (k, zeros, poles), rad/s; the poles are
    sorted by magnitude and each zero paired with the nearest unpaired pole in that order."""
    c, d = rational_fit(s, a, [(lambda k: lambda x: x**k)(k) for k in range(sections, -1, -1)], sections, False)
    poles = np.roots(d) * W_UNIT
    zeros = list(np.roots(c) * W_UNIT)
    if np.any(poles.real >= 0):
        raise MeasureError(f"the filter's fit has a pole off the left half-plane: {poles / (2 * math.pi)} Hz")
    poles = poles[np.argsort(np.abs(poles))]
    paired = []
    for pole in poles:
        zero = min(zeros, key=lambda z: abs(z - pole))
        zeros.remove(zero)
        paired.append(zero)
    return complex(c[0]), np.array(paired), poles


def complex_response(k, zeros, poles, s):
    """k prod_n (s - z_n)/(s - p_n) at s (rad/s)."""
    s = np.asarray(s, dtype=complex)
    out = k * np.ones_like(s)
    for zero, pole in zip(zeros, poles):
        out = out * (s - zero) / (s - pole)
    return out


def sequences(x_i, x_q):
    """The +w and -w parts of the complex signal x_i + j x_q from the pairs' phasors at w."""
    return (np.asarray(x_i) + 1j * np.asarray(x_q)) / 2, np.conj(np.asarray(x_i) - 1j * np.asarray(x_q)) / 2


def chain_sections(plus, minus):
    """The model's chain from bench/model_chain.sp's two files (+IF and -IF sequences). Returns
    (table, figures): the rail sections from the biquads' open copies (I and Q), the buffers'
    gains (|output over gate| averaged over BUF_BAND), and the filter as a complex filter from
    the chain's own filter outputs referred to the rails' mean section, so that the product of the
    sections is the bench's chain: A(+w) from the +IF run, A(-w) from the -IF run."""
    f, p = chain_ac(plus)
    f_m, m = chain_ac(minus)
    if f.shape != f_m.shape or np.any(f != f_m):
        raise MeasureError("bench/model_chain.sp's two sequences are on different frequencies")
    s = 2j * math.pi * f
    rails = [rail_section(f, p["ri"] / p["ii"]), rail_section(f, p["rq"] / p["iq"])]
    mean = (rail_response(rails[0], s) + rail_response(rails[1], s)) / 2
    in_p, _ = sequences(p["ii"], p["iq"])
    _, in_m = sequences(m["ii"], m["iq"])
    out_p, _ = sequences(p["fi"], p["fq"])
    _, out_m = sequences(m["fi"], m["fq"])
    band = (f >= CHAIN_BAND[0]) & (f <= CHAIN_BAND[1])
    a_plus = out_p / (mean * in_p)
    a_minus = out_m / (np.conj(mean) * in_m)
    k, zeros, poles = complex_filter(np.concatenate([-s[band][::-1], s[band]]),
                                     np.concatenate([a_minus[band][::-1], a_plus[band]]))
    buf = (f >= BUF_BAND[0]) & (f <= BUF_BAND[1])
    if not np.any(buf):
        raise MeasureError("bench/model_chain.sp has no point in the buffers' band")
    gains = [float(np.mean(np.abs(p["oi"][buf] / p["fi"][buf]))), float(np.mean(np.abs(p["oq"][buf] / p["fq"][buf])))]
    table = []
    for rail, name in zip(rails, "iq"):
        table += [(f"cc_wc_{name}", rail["wc"]), (f"bq_w0_{name}", rail["w0"]), (f"bq_q_{name}", rail["q"]),
                  (f"bq_n0_{name}", rail["n0"]), (f"bq_n1_{name}", rail["n1"]), (f"bq_n2_{name}", rail["n2"])]
    table += [("buf_g_i", gains[0]), ("buf_g_q", gains[1]), ("ppf_k_re", k.real), ("ppf_k_im", k.imag)]
    for n, (zero, pole) in enumerate(zip(zeros, poles), 1):
        table += [(f"ppf_p{n}_re", pole.real), (f"ppf_p{n}_im", pole.imag), (f"ppf_z{n}_re", zero.real),
                  (f"ppf_z{n}_im", zero.imag)]
    # the sections' product against the bench's chain output at +-2 MHz (I output, and Q), a check
    two = np.argmin(np.abs(f - gainfit.F_IF))
    s2 = s[two]
    gain = (gains[0] + gains[1]) / 2
    model = [mean[two] * complex_response(k, zeros, poles, s2) * gain,
             np.conj(mean[two]) * complex_response(k, zeros, poles, -s2) * gain]
    bench = [sequences(p["oi"], p["oq"])[0][two] / in_p[two], sequences(m["oi"], m["oq"])[1][two] / in_m[two]]
    figures = {"f_hz": float(f[two]), "rails": rails, "gains": gains, "k": k, "zeros": zeros, "poles": poles,
               "model_db": [20 * math.log10(abs(x)) for x in model], "bench_db": [20 * math.log10(abs(x)) for x in bench],
               "buf_deg": float(np.degrees(np.angle(p["oi"][two] / p["fi"][two])))}
    return table, figures
