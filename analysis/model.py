"""The model command bench: jamix_rx's real-number model at one corner and seed.

    python3 -m analysis.model

signoff runs it once per corner and mismatch sample, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST (the listed cells, the core extracted), SIGNOFF_VDD and
SIGNOFF_SEED (empty for a corner's plain run).

1. characterise: the block benches at the corner and seed (cp_ac, cp_dc, mixer_in, model_rf,
   model_im3, model_if, the stack deck's operating point at every code, model_chain) give the
   model's parameters
   (analysis.model_char), written to model.params; no parameter is typed in. model_rf holds the
   core's outputs at the load's common mode, and cp_ac and cp_dc bias the load with the core's
   own node current, passed back and forth until the two agree within 5 mV, from a first guess
   of that current by a 20 ns model_rf with its tones off; the IF nodes' terms (if_nodes): cp_dc
   at every code, model_if for the core's own cubic, cp_ac's common-mode control and model_rf
   with the outputs CM_STEP either side of their common mode for the common-mode path;
2. the model's gain at every code from the stack's t = 0 state (tb/model_run.sv, 600 ns, the
   stack's tone and EMF, the stack's fit: analysis.gainfit);
3. the trim engine (rtl/trim_sar.sv) run on the model by a prompt tester (tb/model_trim.sv): its
   code, checked against successive approximation over the gains of step 2;
4. at that code: irr_db, the lesser over I and Q of the output for a tone at LO+2 MHz over that
   for LO-2 MHz, in steady state (1 to 3 us); iip3_dbm, tones at LO+12 and LO+22 MHz at -30 dBm
   each, IM3 at +2 MHz referred to the input through the +2 MHz gain, the lesser of I and Q
   (1.5 to 3.5 us), with the same at -25 dBm as a check of its slope;
5. the IF chain (its sections from bench/model_chain.sp in step 1), a corner's run alone:
   chain_irr_db, irr_db at the chain's outputs at that code in a steady window after the chain's
   coupling settles (5 to 8 us). The model's gain at the chain's output against the transistors'
   (model_chain_err_db) is the stack command's (analysis.stack), on its own stack run and these
   block benches.

A mismatch sample (SIGNOFF_SEED set) serves the irr rows alone: it characterises at its seed
without model_im3, model_if and the common-mode steps (the core's cubic g3, its own k_o, k_oc,
the rectified current k_2 and the common-mode slopes set to 0; the load's cubic kept at codes 0,
8 and 15) and prints no iip3_dbm and no chain_irr_db; the chain's deck (a few seconds) runs at
its seed, for the model's parameters.

The ngspice runs go side by side, WORKERS at a time, one thread each: each block bench as soon
as the runs it needs have ended (the core's node current first; then model_im3, model_if and the
rest). Each run's CPU is its own; a run that the run cache (analysis.decks) already holds is
copied, at no CPU. Any failed simulation or unread figure exits 1.
"""

import argparse
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis import decks, gainfit, model_char
from analysis.waves import MeasureError, run_cli

ROOT = Path(__file__).resolve().parents[1]
TARGET = 20.0
BITS = 4
STEP_NS = 0.1
EVERY = 5
RF_SMALL_DBM = -40.0
# model_im3's level a tone: IM3 34 dB under the tones at tt, in its cubic regime
RF_IM3_DBM = -25.0
VT = 5e-3
VCM_TOL = 5e-3
# model_rf's outputs either side of their common mode for the common-mode slopes: about the
# swing at the tones' beat at -25 dBm a tone
CM_STEP = 20e-3
IIP3_DBM = (-30.0, -25.0)
F_IM = (12e6, 22e6)
# the chain's steady window for its image rejection (s)
CHAIN_STEADY = (5e-6, 8e-6)
# the command's ngspice runs side by side, one thread each: model_im3 (the longest) beside the
# other block benches
WORKERS = 3
SV = {"model": ["model/jamix_rx.sv", "tb/rf_tone.sv", "tb/model_run.sv"],
      "trim": ["rtl/trim_sar.sv", "model/jamix_rx.sv", "tb/rf_tone.sv", "tb/gain_meter.sv", "tb/model_trim.sv"]}


def emf_of(dbm):
    """Peak EMF of a source of available power dbm into 50 ohm."""
    return math.sqrt(8 * model_char.R_S * 1e-3 * 10 ** (dbm / 10))


def sar_search(gain_of, target=TARGET, bits=BITS):
    """Successive approximation of a code whose gain falls as it rises: for bit 3 down to 0 set
    it, keep it if the gain at that trial code is above target. Returns (code, trials)."""
    code, trials = 0, []
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        gain = float(gain_of(trial))
        trials.append({"code": trial, "gain_db": gain, "cmp": gain > target})
        if gain > target:
            code = trial
    return code, trials


# model_rf cut to the core's node current: 20 ns, read over 10 to 20 ns (the tones are set off)
PROBE_CONTROL = """.control
save i(vip) i(vin) i(vqp) i(vqn)
tran 10p 20n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_rf.dat i(vip) i(vin) i(vqp) i(vqn)
.endc
"""
PROBE_WINDOW = (10e-9, 20e-9)

# every code on the code pins vc0 to vc3 at the deck's vdd (set vh first): a control loop's head
CODE_LOOP = """foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vb0 = $vh*($c - 2*floor($c/2))
  let vb1 = $vh*(floor($c/2) - 2*floor($c/4))
  let vb2 = $vh*(floor($c/4) - 2*floor($c/8))
  let vb3 = $vh*floor($c/8)
  alter vc0 dc = $&vb0
  alter vc1 dc = $&vb1
  alter vc2 dc = $&vb2
  alter vc3 dc = $&vb3
"""

OP_CONTROL = (""".control
* the stack's t = 0 state at every code: all four LO phases high for the first LO period, as
* the stack deck's sources start (R7-1)
op
let vhi = v(vdd)
set vh = "$&vhi"
echo "emf = $&emf_v"
""" + CODE_LOOP + """  op
  let v0i = (v(out_ip) - v(out_in))/2
  let v0q = (v(out_qp) - v(out_qn))/2
  echo "v0i_c$c = $&v0i"
  echo "v0q_c$c = $&v0q"
end
.endc""")


class Model:
    """The model's runs in Icarus, in work/sv."""

    def __init__(self, work, root=ROOT):
        self.work, self.root = Path(work), Path(root)
        self.work.mkdir(parents=True, exist_ok=True)

    def icarus(self, name, sources, plusargs):
        """Compile (once) and run a SystemVerilog top in Icarus; returns its output."""
        folder = self.work / "sv"
        folder.mkdir(exist_ok=True)
        binary = folder / f"{name}.vvp"
        if not binary.is_file():
            files = [str(self.root / source) for source in sources]
            for path in files:
                if not Path(path).is_file():
                    raise MeasureError(f"{path} does not exist")
            try:
                done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *files], capture_output=True, text=True)
            except FileNotFoundError:
                raise MeasureError("iverilog is not installed") from None
            if done.returncode != 0:
                raise MeasureError(f"iverilog failed on {name}: {(done.stderr or done.stdout).strip()[:300]}")
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                              cwd=folder)
        text = done.stdout + done.stderr
        if done.returncode != 0 or "error" in text.lower() or "FATAL" in text:
            raise MeasureError(f"the model's run {name} failed: {text.strip()[-300:]}")
        return text


class Runner(Model):
    """The command's runs at one corner: decks through SIGNOFF_HEADER and SIGNOFF_NETLIST, and the
    model in Icarus, each in its own folder under work."""

    def __init__(self, work, root=ROOT):
        super().__init__(work, root)
        self.header = Path(decks.environment("SIGNOFF_HEADER"))
        self.netlist = Path(decks.environment("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        self.cells = decks.cell_names(self.netlist.read_text())
        self.held = decks.header_params(self.header.read_text()) or {"vdd"}
        self.spiceinit = decks.spiceinit_text(decks.environment("PDK_ROOT"))
        self.cache = self.root / "build" / "spice-cache"
        self.cpu = 0.0
        self.cpu_of = {}
        self.cached = 0
        self._lock = threading.Lock()

    def folder(self, name, params=None, tag=""):
        """The run folder of deck(name, params=params, tag=tag)."""
        return self.work / (name + tag + "".join(f"_{key}{value}" for key, value in (params or {}).items()))

    def deck(self, name, code=8, control=None, params=None, tag=""):
        """Run bench/NAME.sp (its .control swapped for control, .param lines replaced by params)
        in work/NAME[tag]..., returning (folder, log text)."""
        text = (self.root / "bench" / f"{name}.sp").read_text()
        if control is not None:
            text = decks.with_control(text, control)
        for key, value in (params or {}).items():
            count = len([line for line in text.split("\n") if line.strip().lower().startswith(f".param {key} =")])
            if count != 1:
                raise MeasureError(f"bench/{name}.sp sets {key} on {count} '.param {key} =' lines, not one")
            text = "\n".join(f".param {key} = {value}" if line.strip().lower().startswith(f".param {key} =") else line
                             for line in text.split("\n"))
        built = decks.build_deck(text, code, self.header, self.netlist, self.cells, self.root, self.held,
                                 what=f"bench/{name}.sp")
        folder = self.folder(name, params, tag)
        log, cpu = decks.run_deck(folder, built, self.spiceinit, cache=self.cache)
        with self._lock:
            self.cpu += cpu
            self.cpu_of[folder.name] = cpu
            self.cached += (folder / "cached.txt").is_file()
        return folder, log


# cp_dc at every code: the load's cubic at the landing code
CP_DC_CONTROL = (""".control
op
let vhi = v(vdd)
set vh = "$&vhi"
""" + CODE_LOOP + """  dc vdi -0.12 0.12 0.01
  set wr_singlescale
  set wr_vecnames
  wrdata cp_dc_c{$c}.dat i(vdi) i(vsq)
end
.endc""")

# cp_ac at code 8: a node's common-mode admittance at the tones' beat (all four nodes driven
# alike), then the outputs' common mode, g_L and g_c at 2 MHz with the sinks 5 % under and over
_SINK_STEP = """let isks = {scale}*$isk0
alter isk dc = $&isks
op
let vcm = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn))/4
echo "vcm_{tag} = $&vcm"
alter @ii_p[acmag] = 1
alter @ii_n[acmag] = 1
alter @ii_n[acphase] = 180
alter @iq_p[acmag] = 0
alter @iq_n[acmag] = 0
ac lin 3 2meg 4meg
set pI = $curplot
alter @ii_p[acmag] = 0
alter @ii_n[acmag] = 0
alter @iq_p[acmag] = 1
alter @iq_n[acmag] = 1
alter @iq_n[acphase] = 180
ac lin 3 2meg 4meg
set pQ = $curplot
let zii = ({$pI}.v(out_ip) - {$pI}.v(out_in))/2
let zqi = ({$pI}.v(out_qp) - {$pI}.v(out_qn))/2
let ziq = ({$pQ}.v(out_ip) - {$pQ}.v(out_in))/2
let zqq = ({$pQ}.v(out_qp) - {$pQ}.v(out_qn))/2
let det = zii*zqq - ziq*zqi
let gl = 1e3*real(zqq[0]/det[0])
let gc = 1e3*real(-ziq[0]/det[0])
echo "gl_ms_{tag} = $&gl"
echo "gc_ms_{tag} = $&gc"
"""

CM_CONTROL = (""".control
op
alter @ii_p[acmag] = 1
alter @ii_n[acmag] = 1
alter @ii_n[acphase] = 0
alter @iq_p[acmag] = 1
alter @iq_n[acmag] = 1
alter @iq_n[acphase] = 0
ac lin 3 10meg 20meg
let ycm = 4/(v(out_ip) + v(out_in) + v(out_qp) + v(out_qn))
let yre = 1e3*real(ycm[0])
let yim = 1e3*imag(ycm[0])
echo "ycm_re_ms = $&yre"
echo "ycm_im_ms = $&yim"
let isk0 = @isk[dc]
set isk0 = "$&isk0"
"""
              + "".join(_SINK_STEP.replace("{scale}", scale).replace("{tag}", tag) for scale, tag in (("0.95", "lo"), ("1.05", "hi")))
              + ".endc")


def if_node_runs(runner, pool, isink, vcm, large=True):
    """The IF nodes' block runs put on pool: cp_ac's common-mode control, and for a corner's run
    model_if and model_rf at vcm +- CM_STEP. Returns {name: future of (folder, log)}."""
    runs = {"cm": pool.submit(runner.deck, "cp_ac", params=isink, control=CM_CONTROL, tag="_cm")}
    if large:
        runs["if"] = pool.submit(runner.deck, "model_if", params={"vcm": f"{vcm:.6f}"})
        for side, step in (("lo", -CM_STEP), ("hi", CM_STEP)):
            runs[side] = pool.submit(runner.deck, "model_rf", params={"vcm": f"{vcm + step:.6f}", "vt": f"{VT:g}",
                                                                      "rf_dbm": f"{RF_SMALL_DBM:g}"})
    return runs


def if_nodes(rf, runs, im3):
    """The IF nodes' terms of the model (see analysis.model_char) from if_node_runs' runs: the
    core's own cubic in the pairs' voltage (model_if), its rectified common-mode current
    (model_im3's run, im3; None for a sample, which sets the terms that need the large runs to 0),
    the nodes' common-mode admittance and the pole's slopes in it (cp_ac's common-mode control,
    model_rf at vcm +- CM_STEP). Returns ([(name, value)], a note)."""
    load = model_char.load_cm(runs["cm"].result()[1])
    if im3 is None:
        still = dict(model_char.common_mode(load, rf, rf, rf, CM_STEP, 0.0, 0.0))
        return [("ko", 0.0), ("koc", 0.0), ("k2", 0.0), ("tau2", 0.0), ("gcm", still["gcm"]),
                ("mu_re", 0.0), ("mu_im", 0.0), ("lgl", 0.0), ("lgc", 0.0)], "the IF nodes' terms are not characterised in this run (0)"
    cubic = model_char.core_cubic(runs["if"].result()[1])
    k2, tau2 = model_char.rectified(im3, emf_of(RF_IM3_DBM))
    sides = []
    for side in ("lo", "hi"):
        folder, _ = runs[side].result()
        sides.append((model_char.core(folder / "model_rf.dat", VT, emf_of(RF_SMALL_DBM)), model_char.node_current(folder / "model_rf.dat")))
    terms = model_char.common_mode(load, rf, sides[0][0], sides[1][0], CM_STEP, sides[0][1], sides[1][1])
    values = dict(terms)
    lag = model_char.common_mode_lag(tau2, values["gcm"], values["ccm"])
    note = (f"IF nodes: core's cubic k_o {cubic['ko']:.4g}, k_oc {cubic['koc']:.4g} A/V^3 (g_o {cubic['go'] * 1e3:.4f} mS DC); "
            f"rectified k_2 {k2:.4g} A/V^2, tau_2 {tau2 * 1e9:.2f} ns; common mode g_cm {values['gcm'] * 1e3:.4f} mS, "
            f"C_cm {values['ccm'] * 1e12:.3f} pF (the model's lag {lag * 1e9:.2f} ns); "
            f"mu {complex(values['mu_re'], values['mu_im']):.4g} /V, l_L {values['lgl'] * 1e3:.4g} mS/V, l_c {values['lgc'] * 1e3:.4g} mS/V")
    return [("ko", cubic["ko"]), ("koc", cubic["koc"]), ("k2", k2), ("tau2", lag)] + [t for t in terms if t[0] != "ccm"], note


def core_at_load(runner):
    """The extracted core with its outputs held at the load's common mode, and the load biased
    with the core's own node current: first guessed by the probe at the load's common mode for
    the plan's 100 uA, then until the two agree within VCM_TOL (at most 3 passes). Returns
    (model_rf's small-signal run folder, the cp_ac sink parameter, the load, the held level)."""
    vcm = model_char.load_ac(runner.deck("cp_ac")[1])["vcm"]
    probe, _ = runner.deck("model_rf", control=PROBE_CONTROL, params={"vcm": f"{vcm:.6f}", "vt": "0", "rf_dbm": "-200"})
    guess = model_char.node_current(probe / "model_rf.dat", PROBE_WINDOW)
    vcm = model_char.load_ac(runner.deck("cp_ac", params={"isink": f"{guess:.6e}"})[1])["vcm"]
    for _ in range(3):
        params = {"vcm": f"{vcm:.6f}", "vt": f"{VT:g}"}
        small, _ = runner.deck("model_rf", params=params | {"rf_dbm": f"{RF_SMALL_DBM:g}"})
        isink = {"isink": f"{model_char.node_current(small / 'model_rf.dat'):.6e}"}
        load = model_char.load_ac(runner.deck("cp_ac", params=isink)[1])
        if abs(load["vcm"] - vcm) <= VCM_TOL:
            break
        vcm = load["vcm"]
    else:
        raise MeasureError(f"the load's common mode ({load['vcm']:.4f} V) and the core's held outputs ({vcm:.4f} V) "
                           "still differ after 3 passes")
    return small, isink, load, vcm


def characterise(runner, large=True, pool=None):
    """The model's parameters at the runner's corner and seed (see analysis.model_char), the block
    benches side by side on pool (WORKERS of them when none is given). Returns (table, emf of the
    stack's source, notes)."""
    if pool is None:
        with ThreadPoolExecutor(WORKERS) as own:
            return characterise(runner, large, own)
    at_load = pool.submit(core_at_load, runner)
    op_run = pool.submit(runner.deck, "stack", control=OP_CONTROL, params={"chain": "0"})
    mixer_run = pool.submit(runner.deck, "mixer_in")
    small, isink, load, vcm = at_load.result()
    # the longest runs first: model_im3, then model_if
    im3_run = pool.submit(runner.deck, "model_im3", params={"vcm": f"{vcm:.6f}", "rf_dbm": f"{RF_IM3_DBM:g}"}) if large else None
    node_runs = if_node_runs(runner, pool, isink, vcm, large)
    dc_run = pool.submit(runner.deck, "cp_dc", params=isink, control=CP_DC_CONTROL if large else None)
    chain_run = pool.submit(chain_sections, runner, load["vcm"])
    folder, _ = dc_run.result()
    swept = range(model_char.CODES) if large else model_char.ENDS
    cubic = model_char.load_cubic({code: folder / f"cp_dc_c{code}.dat" for code in swept})
    g1 = model_char.lna_g1(mixer_run.result()[1])
    im3 = im3_run.result()[0] / "model_im3.dat" if large else None
    rf = model_char.core(small / "model_rf.dat", VT, emf_of(RF_SMALL_DBM), im3, emf_of(RF_IM3_DBM))
    state = model_char.t0_state(op_run.result()[1])
    table = model_char.assemble(load, cubic, g1, rf, state)
    terms, if_note = if_nodes(rf, node_runs, im3)
    table += terms
    chain, chain_notes = chain_run.result()
    table += chain
    y = rf["y"]
    notes = [f"core: G = {abs(rf['G']) * 1e3:.4f} mS at {math.degrees(np.angle(rf['G'])):.2f} deg, "
             f"IF output admittance (mS) II {y[0, 0].real * 1e3:.4f} IQ {y[0, 1].real * 1e3:.4f} "
             f"QI {y[1, 0].real * 1e3:.4f} QQ {y[1, 1].real * 1e3:.4f}, outputs held at {vcm:.4f} V, "
             f"{float(isink['isink']) * 1e6:.2f} uA a node (the load then at {load['vcm']:.4f} V)",
             f"load at code 8: g_L {load['gl'][8] * 1e3:.4f} mS, g_c {load['gc'][8] * 1e3:.4f} mS, C {load['c'][8] * 1e12:.3f} pF; "
             f"cubic k_L {cubic['kl'][8]:.4g}, k_c {cubic['kc'][8]:.4g} A/V^3; g1 {abs(g1) * 1e3:.3f} mS",
             f"t = 0 state at code 8: I {state['v0i'][8] * 1e3:.4f} mV, Q {state['v0q'][8] * 1e3:.4f} mV (half each pair)"]
    notes.append(if_note)
    if not large:
        notes.append("the core's cubic is not characterised in this run (g3 = 0): no iip3 from it")
    return table, state["emf"], notes + chain_notes


def _waves(path, chain=False):
    """model_run's file: {code: (t, out_i, out_q)}, or with chain {code: (t, if_i, if_q)}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the model's run {path}: {error}") from None
    if data.shape[1] != 6 or data.shape[0] == 0:
        raise MeasureError(f"{path} is not 'code t out_i out_q if_i if_q' lines")
    first = 4 if chain else 2
    runs = {}
    for code in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == code]
        runs[int(code)] = (rows[:, 1] * 1e-9, rows[:, first], rows[:, first + 1])
    return runs


def run_model(runner, params, first, last, t_end_ns, tones, name):
    """The model from the t = 0 state at codes first..last with up to two tones [(f, amp)]."""
    tones = list(tones) + [(0.0, 0.0)] * (2 - len(tones))
    out = runner.work / "sv" / f"{name}.dat"
    plusargs = [f"+jamix_params={Path(params).resolve()}", f"+code_first={first}", f"+code_last={last}", f"+t_end_ns={t_end_ns:g}",
                f"+f1_hz={tones[0][0]:.9e}", f"+amp1={tones[0][1]:.9e}", f"+f2_hz={tones[1][0]:.9e}",
                f"+amp2={tones[1][1]:.9e}", f"+every={EVERY}", f"+out={out}"]
    runner.icarus("model_run", SV["model"], plusargs)
    runs = _waves(out)
    if sorted(runs) != list(range(first, last + 1)):
        raise MeasureError(f"the model's run {name} has codes {sorted(runs)}")
    return runs


def gains(runner, params, emf):
    """The model's fitted gain (lesser of I and Q) at every code, as the stack's fit reads it."""
    runs = run_model(runner, params, 0, (1 << BITS) - 1, gainfit.T1 * 1e9 + 1, [(gainfit.F_IF, emf / 2)], "gains")
    table = []
    for code in range(1 << BITS):
        t, out_i, out_q = runs[code]
        table.append((gainfit.gain_db(t, out_i, emf), gainfit.gain_db(t, out_q, emf)))
    return table


def engine(runner, params, emf):
    """The trim engine on the model: (code, [(trial code, gain, cmp)]) from tb/model_trim.sv."""
    text = runner.icarus("model_trim", SV["trim"], [f"+jamix_params={Path(params).resolve()}", f"+amp={emf / 2:.9e}"])
    trials, code = [], None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["trial"] and len(words) == 4:
            trials.append((int(words[1]), float(words[2]), int(words[3])))
        elif words[:1] == ["code"] and len(words) == 2:
            if code is not None:
                raise MeasureError("the engine's bench printed its code twice")
            code = int(words[1])
    if code is None or len(trials) != BITS:
        raise MeasureError(f"the engine's bench printed {len(trials)} trials and {'no' if code is None else 'a'} code")
    return code, trials


def steady(runs, code, freqs, t0=1e-6, t1=3e-6):
    """Phasors of out_i and out_q at freqs over [t0, t1]."""
    t, out_i, out_q = runs[code]
    return (model_char.fit_phasors(t, out_i, freqs, t0, t1)[0], model_char.fit_phasors(t, out_q, freqs, t0, t1)[0])


def irr(runner, params, code, emf):
    """(irr_db, +2 MHz steady gain per incident volt for I and Q)."""
    f = gainfit.F_IF
    plus = run_model(runner, params, code, code, 3001, [(f, emf / 2)], "irr_plus")
    minus = run_model(runner, params, code, code, 3001, [(-f, emf / 2)], "irr_minus")
    pi, pq = steady(plus, code, (f,))
    mi, mq = steady(minus, code, (f,))
    if min(abs(mi[f]), abs(mq[f])) == 0:
        raise MeasureError("the model passes no image at all: a model without I/Q paths")
    ratio_i, ratio_q = abs(pi[f]) / abs(mi[f]), abs(pq[f]) / abs(mq[f])
    return 20 * math.log10(min(ratio_i, ratio_q)), (abs(pi[f]) / (emf / 2), abs(pq[f]) / (emf / 2))


def iip3(runner, params, code, dbm, gain_lin):
    """IIP3 in dBm from two tones at F_IM of dbm each (incident power): the lesser of I and Q."""
    amp = math.sqrt(2 * model_char.R_S * 1e-3 * 10 ** (dbm / 10))
    runs = run_model(runner, params, code, code, 3501, [(F_IM[0], amp), (F_IM[1], amp)], f"iip3_{-dbm:g}")
    f3 = 2 * F_IM[0] - F_IM[1]
    pi, pq = steady(runs, code, (f3, *F_IM), 1.5e-6, 3.5e-6)
    figures = []
    for phasors, gain in zip((pi, pq), gain_lin):
        a3 = abs(phasors[f3]) / gain
        # a linear model leaves only the fit's numerical floor at +2 MHz, far under the tones
        if not abs(phasors[f3]) > 1e-9 * max(abs(phasors[f]) for f in F_IM):
            raise MeasureError("the model makes no IM3 at +2 MHz: a model without its cubic")
        p3 = 10 * math.log10(a3**2 / (2 * model_char.R_S) / 1e-3)
        figures.append(dbm + (dbm - p3) / 2)
    return min(figures)


def chain_sections(runner, vcm):
    """The IF chain's sections at the runner's corner and seed: bench/model_chain.sp (the chain
    alone, its inputs at the load's common mode vcm) fitted by analysis.model_char.chain_sections.
    Returns (table, notes)."""
    folder, _ = runner.deck("model_chain", params={"vcm": f"{vcm:.6f}"})
    table, got = model_char.chain_sections(folder / "model_chain_p.dat", folder / "model_chain_m.dat")
    rails = ", ".join(f"{name} f_c {rail['wc'] / (2 * math.pi) * 1e-3:.1f} kHz, f_0 {rail['w0'] / (2 * math.pi) * 1e-6:.4f} MHz, "
                      f"q {rail['q']:.4f}" for name, rail in zip("IQ", got["rails"]))
    poles = " ".join(f"{p.real / (2 * math.pi) * 1e-6:.3f}{p.imag / (2 * math.pi) * 1e-6:+.3f}j" for p in got["poles"])
    zeros = " ".join(f"{z.real / (2 * math.pi) * 1e-6:.3f}{z.imag / (2 * math.pi) * 1e-6:+.3f}j" for z in got["zeros"])
    return table, [f"chain: coupling and biquad {rails}; buffers {got['gains'][0]:.4f} and {got['gains'][1]:.4f} "
                   f"({got['buf_deg']:.2f} deg at 2 MHz, left out)",
                   f"chain: the filter's poles (MHz) {poles}, zeros {zeros}",
                   f"chain: the sections' product at +-{got['f_hz'] * 1e-6:.4f} MHz {got['model_db'][0]:.3f} / {got['model_db'][1]:.3f} dB, "
                   f"the bench's {got['bench_db'][0]:.3f} / {got['bench_db'][1]:.3f} dB"]


def chain_runs(runner, name):
    """The chain's outputs of the model's run name (run_model's file): {code: (t, if_i, if_q)}."""
    return _waves(runner.work / "sv" / f"{name}.dat", chain=True)


def chain_gain(runner, emf, code=8):
    """The model's gain at the chain's output at code from the gains run (the stack's t = 0 state,
    tone, EMF and fit): (I, Q) in dB."""
    runs = chain_runs(runner, "gains")
    if code not in runs:
        raise MeasureError(f"the model's gains run has no code {code}")
    t, if_i, if_q = runs[code]
    return gainfit.gain_db(t, if_i, emf), gainfit.gain_db(t, if_q, emf)


def chain_irr(runner, params, code, emf):
    """The model's image rejection at the chain's output at code, as irr's: the lesser over if_i
    and if_q of the +2 MHz line for the tone at LO+2 MHz over that for LO-2 MHz, in a steady
    window after the chain's coupling has settled (CHAIN_STEADY: five of its 1 us time constants,
    then six IF periods)."""
    f = gainfit.F_IF
    end = CHAIN_STEADY[1] * 1e9 + 1
    run_model(runner, params, code, code, end, [(f, emf / 2)], "chain_irr_plus")
    run_model(runner, params, code, code, end, [(-f, emf / 2)], "chain_irr_minus")
    plus, minus = chain_runs(runner, "chain_irr_plus"), chain_runs(runner, "chain_irr_minus")
    pi, pq = steady(plus, code, (f,), *CHAIN_STEADY)
    mi, mq = steady(minus, code, (f,), *CHAIN_STEADY)
    if min(abs(mi[f]), abs(mq[f])) == 0:
        raise MeasureError("the chain passes no image at all")
    return 20 * math.log10(min(abs(pi[f]) / abs(mi[f]), abs(pq[f]) / abs(mq[f])))


def _main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.model", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    runner = Runner(Path(decks.environment("SIGNOFF_DIR")).resolve())
    corner = os.environ.get("SIGNOFF_CORNER", "?") + (f" sample {os.environ['SIGNOFF_SEED']}" if sample else "")
    table, emf, notes = characterise(runner, not sample)
    _model(runner, sample, corner, table, emf, notes)
    return 0


def write_params(runner, table, notes, corner, script):
    """The characterised table written to work/model.params (its heading naming script), and
    characterise's notes printed as comment lines. Returns the file's path."""
    params = runner.work / "model.params"
    model_char.write_params(params, table, f"jamix_rx model parameters at {corner}: written by {script} from "
                            "the block benches of this run (analysis/model_char.py)")
    for note in notes:
        print(f"# {note}")
    return params


def _model(runner, sample, corner, table, emf, notes):
    """Steps 2 to 5 on the characterised parameters."""
    params = write_params(runner, table, notes, corner, "analysis/model.py")
    print(f"# block benches at {corner}: ngspice CPU {runner.cpu:.1f} s ({runner.cached} runs copied from the run cache); "
          f"parameters in {params}")
    table_gain = gains(runner, params, emf)
    print("# model gain by code (lesser of I and Q), dB: " + " ".join(f"{min(g):.3f}" for g in table_gain))
    code, trials = engine(runner, params, emf)
    expected, _ = sar_search(lambda trial: min(table_gain[trial]))
    print("# engine on the model: " + ", ".join(f"code {c} {g:.3f} dB cmp {k}" for c, g, k in trials) + f"; code {code}")
    # the engine's tester fits in SystemVerilog, the table in Python: they may differ only where a
    # trial's gain lies within 0.01 dB of the target
    close = [c for c, _, _ in trials if abs(min(table_gain[c]) - TARGET) < 0.01]
    if code != expected and not close:
        raise MeasureError(f"the engine chose code {code}, successive approximation over the model's gains {expected}")
    for c, g, _ in trials:
        if abs(g - min(table_gain[c])) > 0.01:
            raise MeasureError(f"the engine's tester read {g:.4f} dB at code {c}, the stack's fit {min(table_gain[c]):.4f} dB")
    irr_db, gain_lin = irr(runner, params, code, emf)
    print(f"# at code {code}: +2 MHz steady gain I {20 * math.log10(gain_lin[0]):.3f} dB, Q {20 * math.log10(gain_lin[1]):.3f} dB")
    print(f"model_code = {code}")
    print(f"irr_db = {irr_db:.4f}")
    if not sample:
        print(f"chain_irr_db = {chain_irr(runner, params, code, emf):.4f}")
        levels = [iip3(runner, params, code, dbm, gain_lin) for dbm in IIP3_DBM]
        print(f"# iip3 from {IIP3_DBM[1]:g} dBm a tone: {levels[1]:.3f} dBm (slope check against {IIP3_DBM[0]:g} dBm)")
        print(f"iip3_dbm = {levels[0]:.4f}")
    print(f"# ngspice CPU of this run: {runner.cpu:.1f} s; {runner.cached} runs copied from the run cache")


if __name__ == "__main__":
    sys.exit(run_cli("model", _main))
