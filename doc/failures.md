# Design failures

Each entry: what failed, its cause, and the fix. Figures name the bench and corner that made them
(`signoff sim signoff/jamix.toml BENCH --corner C` unless said otherwise).

## cp_load (complex-pole load)

1. **No headroom for a diode-only load.** With the diodes carrying all of the node's ~70 uA,
   reaching g_L(15) = 0.55 mS needs g_m/I_D about 7.8, i.e. V_SG 0.645 to 0.67 V at ss_cold,
   leaving the outputs under the 0.49 V that the switches need (DR4).
   Fix: a 15 uA strong-inversion bleeder per node; the diodes run at g_m/I_D 8.7 and the outputs
   sit at 0.530 V at ss_cold (cp_ac, vout_min_v). The bleeder's bias branch adds about 11 uA.
2. **Trim ratio too small.** The first draft gave g_L(15)/g_L(0) = 1.59 against the plan's 2.1:
   67 uS of fixed conductance sat in g0 (the bench sink's output conductance, 100 kohm midpoint
   halves and the next stage). Fix: sink L 4u in the benches, midpoint halves 200 kohm, base cut
   from 14 to 12 units; the trim law is now g_L = g0 (1 + 0.071 code).
3. **Cross-pair tails near triode.** At g_m/I_D 20 the pair left the tail 0.17 V of V_SD at tt,
   with 24 uS of output conductance. Fix: pair W 160u (g_m/I_D 24), 51 uA tails; tail V_SD 0.19 V
   at ss_cold.
4. **Cross-loop phase margin too low.** 11 tail units gave g_c 0.665 mS and 47.6 deg at code 0
   (loop, tt). Fix: 10 units, g_c 0.617 mS, 52.6 deg.
5. **Pole centre low.** C_d = 25 pF put f_c at 1.92 MHz: devices and the next stage add 1.1 pF a
   node. Fix: C_d 24 pF, f_c 2.00 MHz at tt (cp_ac).
6. **No place to break the cross loop.** With the cross pairs inside cp_load and the planned
   ports, Tian's probe had no break point. Fix: two more ports, xq_p and xq_n (the Q->I pair's
   gates), tied to out_qp and out_qn at the level above.

## Measurement code (analysis/)

1. **cm_split bias.** A 10 ns end window is 24.4 LO periods; the opposite-phase LO ripple on CM_I
   and CM_Q left 0.49 mV of error (caught by a unit test). Fix: average over 24 whole LO periods.
2. **Settle blind to slow drift.** With the final value taken as the mean of the last 200 ns, a
   common mode still creeping with tau = 1.5 us reads as settled. Fix: a latched or drifting pair
   is judged by cm_split_mv as well; the unit test uses a persisting oscillation.
3. **Fit error from coarse steps.** Straight lines through 20 ps samples cut the peaks of 40 mV
   LO ripple, 1 % amplitude error where samples cluster (0.1 % at 10 ps). Fix: the decks keep a
   10 ps maximum step; the fit integrates the piecewise-linear waveform, weighting each step by
   its length.
4. **Unclear trim failure.** The first trim command reported only "ngspice exited with 1" for an
   unknown subcircuit. Fix: it quotes the first error line of the log.

## balun_lna, gain_boost, match_net, iq_mixer (front end)

1. **A plain self-biased inverter as the boost.** Its output pole (the inverter's own output
   resistance against M1's gate capacitance, which the loop multiplies) sat near 0.3 GHz, so
   the boost acted as an integrator: the CG current was 61 to 63 deg off antiphase and the input
   looked inductive. Fix: a series R-C load at vg1 (now about 130 ohm plus heads with 2 pF);
   the branch phase error is 4.9 to 5.5 deg (lna_pol, three corners).
2. **Mirror with unequal fingers.** A 0.9 um diode against 6 um fingers (narrow-width effect)
   gave 323 uA instead of 200. Fix: each mirror uses the diode's finger width, repeated.
3. **Inverter PMOS at L 0.13 um.** DIBL between its V_SD and its diode's gave 65 to 92 uA, over
   the 80 uA budget at ff_hot. Fix: L 0.2 um, 66 to 78 uA (lna_boost).
4. **NF reference temperature.** A resistor instance's temp= was added to the circuit's
   temperature in this ngspice, so the port resistor was not at 290 K and the first NF read
   about 0.3 dB optimistic. Fix: the nf deck rescales the port resistor's noise to 290 K and
   prints rs_temp_k as a check.
5. **Unequal branch currents (118/294 uA) broke the gain measurement.** The split had been
   chosen for NF; with lo_0 held at t = 0 (DR13) out_ip carried M1's DC current and out_in M2's,
   a 208 mV differential offset of the I pair that the complex pole rotated at its own 2 MHz and
   that decayed with tau about 115 ns: 17 mV still at 200 ns, on a 10 mV IF tone. The stack read
   I and Q 6.7 dB apart (stack, tt). Fix: equal branches by construction, as the plan and the
   reference have them: M1 and M2 the same device, both gates biased from one diode, M1
   AC-coupled from vg1; imbalance 1.0 to 1.2 % (lna_boost, row branch_balance), op offset
   under 1 mV, I and Q within 0.3 dB.
6. **NF over 7 dB with balanced branches.** With W 10u switches NF was 8.8 dB at tt: the held
   switch carries a whole branch and its channel noise at the LNA output dominated (59 %).
   Fix: switches W 2.5u, M1/M2 at 50 fingers, gate-bias resistors 20.6 kohm: 5.8 to 6.7 dB at the
   three corners, 6.86 dB at ss/1.14 V/70 C. The price is the LNA drains' headroom: 0.235 V at
   ss_cold with LO 0 held (M1 and M2 still saturated).
7. **Match detuned by the new LNA input.** C_in rose from 0.14 to 0.21 pF; ss_cold with a 0.5 nH
   bondwire fell to -10.35 dB. Fix: C_M 1.75 pF, C_p 1.25 pF; worst S11 -17.8 dB at 1.5 nH.
8. **The wanted tone on the image side of the load.** With lo_90 steering lna_p to out_qp, Q led
   I by 90 deg for a tone above the LO (lo_0's window is centred at T/8, lo_90's at 3T/8), so
   z = v_I + j v_Q turned at -2 MHz while cp_load's pole sits at +2 MHz: gain 16.9/23.6 dB (I/Q)
   in the first stack run, the tone about 10 dB down. Fix: the Q quad's outputs swapped in
   iq_mixer (lo_90 steers lna_p to out_qn); the sign convention is written in the cell.
9. **Start-up over 1 us at ss_cold.** The LNA's gate-bias network (C_D 1 pF, C1 1 pF, C2 3.5 pF)
   charged to V_GS from ib_lna's 5 uA alone: the supply current reached its final value only
   at 1144 ns (startup, ss_cold; 935 ns at tt). Fix: ib_lna 10 uA (bias_gen two output units,
   the diode two fingers: the same 25:1 current density), bias branches 35 uA.

## Benches and run time

1. **A 600 ns stack run took 8 minutes.** 128 PSP devices with reltol 1e-4 needed about 150,000
   time points, set by the LO's PULSE breakpoints rather than the step limit. Fix: reltol 1e-3 in
   the transient decks: 94,000 points, 4 minutes at tt; the fitted gain moved by 0.02 dB
   (18.633/18.929 dB at 1e-4 against 18.653/18.948 dB at 1e-3, I/Q, same cells, tt).
2. **A negligible cm_split read as a unit error.** signoff took 0.026 mV against a 20 mV bar for a
   missing prefix. Fix: the stack and startup benches name cm_split_mv in as_printed.
3. **`ac lin 2 f1 f2` gives one point** in ngspice, and indexing it fails. Fix: `lin 3`, whose first
   point is f1.
4. **cp_ac took 17 s a run**, about 8 minutes for 30 samples: alterparam and reset for every code
   rebuild every device. Fix: `alter` on the source values without reset, and every figure read
   at 2 MHz from a three-point sweep (the pole's centre and bandwidth from its admittance there):
   2.7 s.
5. **Vectors belong to the plot that made them** in a .control block: a `let` from the op plot is
   gone after an ac run. Fix: values carried in `set` variables.

## Second stage: noise node, switch size, bias area and gain centring

1. **NF read at the wrong node.** The nf row read v(lna_p, lna_n), where the held switch's channel
   noise appears in full although the LNA drain feeds the switch as a current source; that figure
   rewarded narrow switches. Fix: nf_db reads v(out_ip, out_in) with the load's and the next
   stage's own noise left out by instance (analysis/nf_post.py), the receiver estimate printed
   beside it. Both nodes at both widths, circuits of the first stage (nf, lna_boost, tt / ss_cold):

   | switch | nf at the load pair | nf at the LNA drains | LNA drains (LO 0 held) |
   |---|---|---|---|
   | W 2.5 um | 5.39 / 5.39 dB | 6.16 / 5.80 dB | 0.310 / 0.239 V |
   | W 8 um | 4.97 / 4.87 dB | 7.81 / 7.23 dB | 0.399 / 0.326 V |

   The load-pair figure falls by 0.08 dB more from 8 to 12 um (4.92 dB at tt); the switches are
   8 um (4 fingers of 2 um, plan 8 to 12 um).
2. **Branch current up with the wider switches.** The higher LNA drains cut the DIBL shortfall
   of M1 and M2 against their diode (V_DS 0.40 V against the diode's 0.47 V at tt): 218 and 223 uA
   at tt instead of 196 and 200. Fix: the new bias ratio below sets 196 and 200 uA again.
3. **LNA bias diode too small for its job (R3-5).** MD was two fingers (0.23 um^2) at 25:1, so its
   V_T draw (sigma 8 mV, g_m/I_D 15) moved both branches by 12 % sigma together. Fix: MD six
   fingers (0.70 um^2, sigma 4.7 mV) at 25 uA, 8.3:1; bias_gen's ib_lna output 10 units over a
   two-unit diode. The price is 15 uA of bias current (18 uW).
4. **Gain off centre (R3-2, R4-4).** Code 8 gave 18.65 dB at tt. Lowering g_L alone would raise the
   diodes' V_SG by about 70 mV against 40 mV of headroom at ss_cold. Fix: g_L, g_c and C_d scaled
   together (same f_c and cross-loop margin), the diodes' current moved into the bleeders at the
   same V_SG. The first step (0.75) gave 20.79 dB at tt on the schematic, but only 19.37 dB on the
   extracted core with 8 um switches (stack, tt): the drawn drain and input nets and the LNA's own
   output conductance at the IF, which shunts the higher load, took 1.4 dB. Two more steps (to
   0.60 of the first circuit's g_L, g_c and C_d; bleeders 45 to 50 uA, diodes about 35 uA a node)
   give 21.13 dB at tt extracted, with the outputs at 0.527 V at ss_cold (cp_ac).
5. **g_c/g_L(15) near 1 at ff_hot.** With the bleeders' output conductance in g0 and the cross
   pairs' g_m falling with temperature, g_c/g_L(15) fell to 0.98 at ff_hot after the second
   scaling step: the +IF response at code 15 had no lower -3 dB point and cp_ac's bandwidth measure
   failed. Fix: the tails kept 8 % above the straight scaling, C_d with them (f_c 2.0 MHz at tt);
   g_c/g_L(15) 1.01 at ff_hot, load IRR at code 15 at least 7.06 dB (cp_ac, three corners).
6. **Branch currents under mismatch (R3-5, second part).** With MD at six fingers, 30 samples of
   lna_boost still gave 767 uW at the t = 0 operating point in one sample: bias_gen's ib_lna was
   11 % high there (one W 1u L 2u NMOS set the PMOS leg) and MD's V_T draw added the rest. Fix:
   bias_gen's units W 3u L 6u (NMOS) and W 4u L 4u (PMOS) at the same current density; worst
   sample 660 uW (lna_boost, 30 samples, tt).
7. **t = 0 offset under mismatch.** One L draw for a 50-finger device: the kit draws dl once an
   instance (2 nm, 1.5 % of 0.13 um), and a sample with M1 and M2 4 nm apart gave a 28 mV offset
   of the I pair. Fix: M1 and M2 as five repeated 10-finger units each, as drawn; worst sample
   21.5 mV against the 30 mV bound (lna_boost, 30 samples, tt).
8. **Match detuned by the drawn core.** The extracted vin net holds 89 fF of wiring and bottom
   plates (the schematic's estimate was 66 fF). Fix: C_M 1.75 to 1.5 pF; S11 at most -17.7 dB at
   1.5 nH on three corners (s11, extracted core).
9. **NF up by 1 dB once drawn.** nf at tt: 4.99 dB on the schematic core, 5.60 dB with the
   extracted wiring as grounded capacitance, 5.99 dB extracted (lna_p couples 15 fF to vin and
   15 fF to lna_n). Not mended: the row holds (at most 7 dB); nf_stretch (5.5 dB) is missed.
10. **Trim reach at the corners (R3-2, R4-4), open.** With code 8 at 21.13 dB at tt on the
    extracted core, the stack at codes 0, 8 and 15 over the corners and crossings (make
    stack-codes) gives code 0 at 21.11 dB at ff_hot_wcs (1.11 dB of reach above 20 dB, the
    target 1.5 dB) and code 15 at 20.80 and 20.94 dB at ss_cold and ss_cold_bcs (target below
    20 dB). Cause: code 8 spreads 3.1 dB from ff_hot_wcs (cold mobility and bcs/wcs C_d move the
    gain and the pole) while the trim spans 3.6 to 3.7 dB, because the drain nets' switched
    capacitance and the LNA's output conductance add about 13 diode units of fixed conductance
    at the IF. The span cannot grow enough inside the cross loop's margin: g_c/g_L(0) at most
    about 2.45 (48 deg) gives 4.7 dB at best, against about 5 dB needed. Attempts so far: the
    load scaled in three steps with the diodes' current moved into the bleeders (centres code 8,
    does not widen the span). Next: a C_d or g_c trim that follows the corner, or a bias that
    tracks temperature.

## Layout (layout/blixer_core.tcl)

1. **Nothing placed on the first device.** In batch Magic, `magic::gencell` needs an existing box.
   Fix: the script sets the box before each device, then moves it into place.
2. **Contact rules where two substrate rings shared a segment.** Overlapping psc paint put contacts
   too close to the active and pSD edges (Cnt.c, Cnt.g2). Fix: rings 0.6 um apart, joined in Metal1.
3. **TopVia1 enclosure (TV1.d, 42 places).** Magic cuts TopVia1 0.1 um inside the via area, so a
   1.8 um area left too little TopMetal1 round the cut. Fix: a 1.0 um via area inside 1.8 um of
   Metal5 and TopMetal1.
4. **LVS found no resistors.** Magic writes no EXTBlock (111/0) over the generated rppd, and covering
   the heads alone still failed. Fix: layout/extblock.py adds EXTBlock over heads and body.
5. **Drain balance 4.2 % at first.** M2's drain collectors passed under the lna_p bus to reach the
   outer lna_n bus; M1's did not. Fix: M1's collectors drawn to the same length (52.4 and 52.9 fF).
6. **Drain C from the impedance drifts threefold over corners** (core_rc, 26 to 82 fF extracted):
   the LNA devices' output conductance is comparable to omega C there, so the deck's C is an
   effective value; the extracted netlist's sum gives the wiring. The row is on omega R_sw C itself.

## Trim command

1. **The prediction runs high below code 8.** G8 plus the load's steady |Z(+2 MHz)| ignores the
   start-up transient in the fit window, which grows as the code falls (narrower pole): 0.5 to
   0.7 dB high at codes 3 and 4 on the first circuit (trim, tt). Fix: the confirming runs take the
   neighbour across 20 dB, which catches a one-code miss; a larger miss is reported as not
   confirmed.
2. **The prediction overstates the gain's change with the code.** cp_ac's load leaves out the
   LNA's output conductance at the IF, which the stack has in parallel with the load: on the
   extracted core the measured change from code 8 is 0.62 to 0.68 of the predicted one at tt,
   ss_cold and ff_hot (trim, the `.ci/run` of commit 9ddfbab). At ff_hot the neighbour run
   caught a one-code miss (code 6, 20.21 dB); at tt codes 11 and 12 both read above 20 dB, so
   code 12 (20.20 dB) is reported as not confirmed. Not mended: the engine on the model, which
   carries the stack's own conductances, replaces the prediction with the next stage.

## Model and image rejection

1. **The core's IF output admittance moves the pole.** With the LO running, the drain nets'
   switched capacitance gives the core an IF output admittance of its own: 0.099 mS of
   conductance and -0.063 mS of cross coupling (against g_c) a half-circuit at tt (model bench,
   model_rf). The first load (g_c 0.36 mS, C 28.8 pF) then had f_c 1.65 MHz and g_c/g_L 0.75 at
   the tt landing: the model gave irr 5.62 dB at code 11, and two stack runs at code 11 with the
   tone at LO+2 and LO-2 MHz gave 20.43 and 14.75 dB (5.7 dB in the fit window; the model 5.4 dB),
   under the 6 dB bar. This is the first recorded attempt of the irr row.
   Fix (second attempt): g_c 0.36 to 0.50 mS (tails 6.5 to 8.3 units, pair devices 88 to 120 um),
   C_d 15 to 17.5 pF so that the pole with the core sits at 2.06 MHz, and the diode base raised
   from 12 to 11 larger units (g_L(0) 0.175 to 0.215 mS, 0.016 mS a code) to keep the cross loop's
   margin at code 0 (50.0 deg worst at ss_cold, loop); bleeders 45 to 30 uA a node to make room for
   the tails' current. irr 7.58 dB at tt (model, code 4).
2. **The trim lands low once the pole is right.** The wider conductance range moves the tt
   landing from code 11 to code 4 (model, tt): code 8 is no longer centred (R3-2, R4-4), and code
   0 leaves about 1.3 dB of reach at tt. The image row binds g_c/g_L at the landing, the cross loop
   binds g_c/g_L(0), and the core's fixed conductance sits in both: the reach above the landing
   is what is left between them (trim_reach, open).
3. **Branch balance under mismatch past 3 % with the wider diode units.** The 0.83 um units of
   the re-sized load raised g_L at the t = 0 state (LO 0 held, the whole branch current on the
   I pair), which weakens the LNA drains' DIBL feedback that evens out M1 and M2: sample 10 of
   lna_boost gave 3.04 % (row branch_balance_mm, `.ci/run` of commit f29966e), against 2.91 % with
   the first load. Bleeders at 35 uA did not move it (3.04 %). Fix: units of 0.65 um, base 12:
   2.95 % at tt, with the load's headroom at 0.497 V at ss_cold (0.61 um units gave 2.92 % but
   0.490 V; 0.70 um gave 2.99 % and 0.505 V) and the cross loop at 48.2 deg at ss_cold.
4. **The model's IIP3 was 7 dB optimistic.** g3 from the compression of one tone at LO+20 MHz
   (-40 and -25 dBm) gave iip3 -3.4 dBm at tt (model), while the transistor two-tone gave
   -10.3 dBm (make two-tone, first load). The extracted core alone with its outputs held, two
   tones at LO+12 and LO+22 MHz at -25 dBm, gave 0.71 uA of IM3 at +2 MHz against 0.30 uA from
   the compression's g3, and 0.39 uA at +32 MHz: the core's IM3 has memory (the lower line is
   2.4 times the upper), which a cubic fitted to one tone cannot see. Fix: model_im3, the core
   with the row's own two tones, gives g3 from the +2 MHz line: iip3 -7.5 dBm at tt (model).
   What is left between model and transistors is recorded in the README (two-tone at tt).
5. **Image rejection at ff_hot under 6 dB (irr_ff_hot), open.** At ff_hot the trim lands on code 0
   and the model gives irr 5.39 dB: the core's IF output admittance grows to 0.21 mS of
   conductance and -0.14 mS of cross coupling (0.14 and -0.09 mS at tt), and the weak-inversion
   cross pairs lose g_c with temperature (0.458 mS against 0.500 mS at tt). Attempts, each run
   with `signoff sim` on a copy of commit 7eef4cb with only cp_load changed:
   - first: the load re-sized for the image row with the core's admittance at tt (item 1): 7.53 dB
     at tt, 5.39 dB at ff_hot (model, release run of 7eef4cb);
   - second: g_c up 9 % (tails 9 units, pairs 130 um) with C_d 54.8 um a unit to keep the pole:
     6.06 dB at ff_hot (model, code 1), but the cross loop's margin at code 0 fell to 43.3 deg at
     ss_cold and 44.1 deg at tt (loop), under the 45 deg row;
   - third: the second with the diode base at 13 units, so that g_c/g_L(0) stays where it was:
     6.29 dB at ff_hot (model, code 0, 20.20 dB there, as before), loop 45.7 deg at ss_cold, 46.5
     at tt, 45.3 deg at the ff_cold crossing; at tt with 30 samples load_irr 8.05 dB,
     branch_balance_mm 2.98 %, op_power 657 uW, load_headroom 0.506 V at ss_cold. It meets every
     row run, with 0.3 deg of loop margin at a crossing and 0.02 % of branch balance; the whole
     sign-off (trim, start-up, stack on the extracted core, the 30-sample irr row) has not been
     run on it, so the load in the repository is still the first.
6. **Trim reach, second attempt.** The diode base cut from 12 to 10 units, to lift the gain at
   every code (g_L(0) 0.186 mS against 0.208 mS, +0.84 dB of load impedance at code 0, cp_ac at
   tt): the cross loop's margin at code 0 fell to 42.6 deg at ss_cold and 43.4 deg at tt (loop),
   and the load's headroom to 0.488 V at ss_cold (cp_ac), both under their rows. Not taken. The
   gain's centre is held between the loop's margin (g_c/g_L(0)), the image row (g_c over g_L plus
   the core's conductance at the landing) and the power rows (a higher LNA g_m costs current:
   about 80 uW for 1.5 dB, past op_power's 720 uW under mismatch).

## Run time

1. **Two passes of model_rf in most mismatch samples.** The first guess of the load's node current
   (the plan's 100 uA) sat 5 % under the core's, so 23 of 30 samples ran model_rf twice (about 46
   s each). Fix: a 20 ns model_rf with its tones off gives the node current first (16 s); the
   pass that follows lands within 5 mV. Samples 1 and 2 at tt: 74.6 and 77.7 s of ngspice CPU
   against 97.0 and 96.0 s (release run of 7eef4cb); the tt corner's code moved from 3 to 4, its
   gain at code 4 reading 20.003 dB against 19.989 dB (the engine's step at 20 dB).
2. **model_im3 at reltol 1e-4, 330 s a run.** At reltol 1e-3 the same deck at tt took 228 s and
   gave |g3| 1.4 % lower, its phase 1.6 deg apart: 0.03 dB of iip3. Taken.
3. **A longer time step in model_im3.** 20 ps in place of 10 ps took 338 s (more rejected
   steps at the LO edges) and moved |g3| by 2.9 %. Not taken.

With the first two the whole `.ci/run` of commit 6e00af6 took 191 core-minutes (`/usr/bin/time`,
alone on 8 cores), inside the plan's 200.

4. **The fault cd_width_slip past signoff's 60 minutes.** In CI on d6bf3a9 the fault's run (one
   job, iip3 at three corners) stopped at signoff's 60 minutes. The model command ran its decks
   one after another, about 21 minutes a corner at tt: the stack run with the chain 10.6 minutes,
   model_im3 4.2, model_if 3.0 and the common-mode model_rf runs 1.8, after the node current's
   80 s (the fault's run in the `.ci/run` of 70926f3). Fix: the command runs its decks three at a
   time, the stack run with the chain from the start and each block bench once the node current
   is known. `signoff sim signoff/jamix.toml model --corner tt --samples 0`: 10.8 minutes, the
   block benches done in 6.5, every figure as before (iip3 -9.8438 dBm, irr 8.0247 dB,
   model_chain 0.2963 dB).
5. **The wake decks started last.** Runs start in the order of the rows, the locked ones first.
   In the `.ci/run` of 70926f3 the wake rows came last, so their three decks (about 1,100 to
   1,220 s each) started 2,960 s in and ran alone with five cores idle for the last 1,220 s of
   the rows. Fix: the wake rows first of the project's rows.
6. **The `.ci/run` past CI's 120 minutes.** On a405ac9 the machine ran about 1.9 times slower
   than before (the loop bench 16.6 s against 8.9 s), and the `.ci/run` of a clean clone took 182
   minutes: the rows 115, then cd_width_slip stopped at signoff's 60 minutes; the wake deck at
   ff_hot had stopped at its bench's 45. Causes: runs made twice (the model command's stack run
   with the chain was the stack bench's own run, 2,339 s at tt; if_ac and trim repeated the
   model's model_rf runs at every corner and sample, about 200 s each of if_ac's 33); the wake
   decks started 71 minutes in, behind the locked rows' runs; and the fault's model command
   carried that stack run at the three corners. Fix: a run cache for the commands' ngspice runs,
   keyed by the contents of all that a run reads (`analysis/decks.py`), so that a run at a corner
   and seed is made once for stack, trim, model and if_ac, and a planted fault reruns only what it
   changed; the stack bench a command that holds model_chain beside its own run; the start-up
   and wake decks side by side in the startup command; chain_irr_db at the corners alone.
   The `.ci/run` of 28c17b3 on the same machine: 85.0 minutes and 651 core-minutes (rows 4,862 s,
   faults 207 s), every row at its former figure.
7. **The stock flow broken under make -j2.** With the unit tests beside the sign-off runs (`make
   test` runs `$(MAKE) -j2 unit signoff`), the flow's own make inherited -j2 and stopped at once
   (no rule for 2_1_floorplan.sdc; the `.ci/run` of 60e3740), so flow_route, flow_setup and
   flow_hold gave no value. Fix: `flow/run.sh` runs the flow's make without the calling make's
   flags; `MAKEFLAGS=-j2 bash flow/run.sh`: setup slack 14.58 ns, hold 0.124 ns, as before.
8. **A planted fault reran every run.** The run cache keyed a run by the whole netlist, whose
   cells include the load, so under cd_width_slip the core's runs keyed apart and ran again, about
   8 minutes a corner (the `.ci/run` of 60e3740). Fix: a deck keys by the cells that its instances
   reach; in the `.ci/run` of 28c17b3 the faults took 207 s.

## Fourth stage: gain boost, tails and the IF chain

1. **The gain boost costs noise (boost_nf, pending).** With the boost in, the balun-LNA's nf is
   0.06 dB higher than with it out at tt (5.52 against 5.46 dB), 0.01 dB at ss_cold and 0.11 dB
   at ff_hot (boost_nf, the core's cells as schematics with its extracted wiring), against the
   0.3 dB that the row asks it to buy. Cause: the boost's gain on vg1 is 0.3 at 60 deg off
   inversion, since the inverter's g_m (about 2.2 mS at 73 uA) against vg1's capacitance (M1's
   C_gs through C1, the inverter's drains, 31 fF of wiring) has its unity gain near 2 GHz; so the
   boost lowers the LNA's own share only from 1.44 to 1.35 of the source's noise (boost_post's
   shares at tt) while its own noise on M1's gate adds 0.18. Attempts, each with `signoff sim
   signoff/jamix.toml boost_nf` on a copy with one cell changed:
   - first: R_L, the boost's phase-restoring resistor, from 130 ohm to 65, 260, 520 and 1040 ohm
     and open: -0.04, -0.13, -0.29, -0.50 and -0.99 dB at tt. A larger R_L raises the boost's
     gain but turns it towards a capacitive load and puts R_L's own noise on M1's gate; a smaller
     one gives less boost and less noise, and approaches the boost taken out;
   - second: MN at half its width (7 um, one finger), less drain capacitance on vg1: -0.087,
     -0.041 and -0.133 dB at tt, ss_cold and ff_hot (R_in ratio 1.16, 1.17, 1.14);
   - third: C1 at 0.5 pF, less of M1's gate on vg1: -0.045, +0.005 and -0.092 dB.
   Best: -0.04 dB (R_L 65 ohm, tt), far from +0.3 dB; the cell is unchanged. What is left (the
   plan's levers): a narrower M1 on a bias diode of its own, which costs branch balance under
   mismatch (R6-6), or more inverter current, which the power rows do not leave.
2. **Polyphase filter: stage order.** The lowest pole first (0.8, 1.79, 4 MHz from the input)
   lost 8.1 dB from a 20 kohm source in an RC model, because the 30.6 kohm stage at the end loaded
   the others. Fix: the 4 MHz stage (lowest R) next to the source and the 153 kohm stage into the
   buffer: 3.5 dB in the model, 3.66 dB simulated (ppf_ac, tt).
3. **Buffer: device choice.** A PMOS follower with its body on its source gives -0.9 dB, but its
   output sits 0.41 to 0.47 V above its input: 1.31 to 1.37 V for a 0.9 V input, above the supply,
   so its current source leaves saturation. An NMOS follower in an isolated p-well (the kit's
   isolbox, body on source) gave -1.09 dB, but the specification builds the circuits from
   sg13_lv MOS, cap_cmim and rppd alone, and the isolbox model is marked initial, reverse bias
   only, without statistics. Fix: NMOS followers with the body on vss: -1.82 dB at tt, output
   common mode 0.41 to 0.55 V over the corners (ppf_ac).
4. **Polyphase filter: the noise deck.** The first noise run of ppf_ac's scratch copy was void:
   its .save list left out the noise vectors; once saved, the spectrum plot was noise8, not
   noise1 (ngspice numbers plots after the earlier analyses). Fix: the noise vectors saved by
   name, the plot chosen with setplot previous.
5. **Polyphase filter at the RC corner's edge.** With every R at 0.75 of its value on top of
   ff_hot (whose RC is already 18 % low), the filter alone rejects the image by 24.8 dB: 39 % of
   RC is outside the +-25 % that a 5:1 pole spread covers (a 12:1 spread would cover it with a
   floor near 24 dB). Within the window: 32.1 to 32.6 dB nominal, 31.5 dB worst of 30 samples
   (ppf_ac). Kept: the kit's RC moves +20.5 % at ss_cold and -18.4 % at ff_hot.
6. **Cross-pair tails: the mirror at L 2 um.** Moving the tails' diode and the tails from L 1 to
   L 2 um (four times the diode's area, for the pole centre under mismatch, which read 2.457 MHz
   at one of 30 samples once the tails had a bias branch of their own) at the same 8.25 ratio gave
   40.7 uA tails instead of 44 and g_c 0.486 mS at tt: the tails' low V_SD (0.23 V) against the
   diode's acts differently at the two lengths. Fix: 69 fingers (W 276 um), g_c 0.501 mS at tt;
   pole centre 2.311 to 2.431 MHz over 30 samples (cp_ac).
7. **Tails proportional to T alone cannot hold both rows at ff_hot.** With a 38 to 48 % share of
   the tails' current proportional to T and the diode base at 12 units, ff_hot gave irr 6.00 dB
   (model, code 1) and a cross-loop margin of 44.75 deg at code 0 (g_c/g_L(0) 2.62): the tails
   take diode current at hot, the gain rises, the trim lands a code higher and the added g_L eats
   the image rejection; C_d 5.8 % larger left the margin where it was. Fix: a 60 % share with the
   diode base at 13 units: irr 6.12 dB at ff_hot (model, code 1), loop 45.9 deg there, headroom
   0.4965 V at ss_cold (cp_ac). The rppd's +-10 % corners set the share: a tail current wholly
   proportional to T would raise g_c 19 % at ff_hot (bcs) and cost the loop its margin.
8. **The tails' generator started slowly.** Its first start-up device let go at about 40 nA,
   leaving the beta multiplier's 6 pF of weak-inversion gate capacitance to charge on its own
   current: start-up at ss_cold rose from 690 to 860 ns. Fix: the sensing device at 0.08 of the
   multiplier unit's W/L, so it lets go near 0.5 uA: 696 ns (startup, ss_cold).
9. **Trim reach, third attempt (G_m; not kept).** ib_lna from 10 to 11 units (+10 % branch
   current) with the bleeders from 6 to 8 fingers (+10 uA a node, so the diodes' current and the
   load's headroom stay): code 0 at the ff_hot_wcs crossing 20.46 dB (+0.53 dB, against 21.5 dB
   needed), code 8 at tt 19.71 dB at 700.9 uW; op_power 712.7 uW worst of 30 samples, branch
   balance 2.90 %, t0 offset 21.5 mV; headroom 0.4966 V at ss_cold; loop 43.7 deg at the ff_cold
   crossing, under 45. G_m buys about 0.5 dB for 10 % of current; 1.45 dB would take about 30 %,
   past op_power's 720 uW. With the tails alone code 0 at ff_hot_wcs gives 19.94 dB (stack on the
   extracted core, `signoff sim crossings/jamix.toml stack --at code=0`): trim_reach stays open.
10. **Biquad: first-order roll-off.** The first regulated common-gate biquad fell at 6 dB an
   octave past about 2.6 MHz: m1's body effect fed g_mb1 v_a to the output, and node a swings by
   volts near f_0, so a zero sat near f_0. Fix: m3 (g_m3 about g_mb1, gate on node a) draws the same
   current from the same output; m2's g_m raised to about g_ds(a) + g_mb1.
11. **Biquad noise 10.6 nV/sqrt(Hz) at tt, 11.7 at ff_hot (the biquad alone).** The input pair at
   L 0.5 um put 35 uS on node a, so c1 had to be large, which let the noise at node b (m2 and its
   loads) through at 2 MHz, and m1 carried flicker noise. Fix: the pair at L 0.75 um and 30 uA,
   m1 at gm/ID 9 and L 2 um, longer pmos loads: 8.5 and 10.3 nV/sqrt(Hz).
12. **Biquad I/Q mismatch 0.74 dB and 3.4 deg, worst of 30.** The tail runs in triode at 0.05 to
   0.07 V, so a replica's V_T offset moves the pair's sources and is amplified into tail current.
   Fix: replica and tail units and m2 at 12 x 3 um (nine times the area): 0.23 dB and 1.3 deg. A
   saturated tail from a replica stack left the pair 0.05 V of V_DS at ff_hot (gain 10 dB, Q
   0.26): not taken. m2's pmos loads were in triode at ss_cold at 1.5 x 6 um: widened to 3 um.
13. **A comment read as a subcircuit.** A `*` comment after a device line made signoff read its
   word "matched" as a subcircuit name. Fix: reasons beside devices after `$`, which signoff and
   ngspice both strip.
14. **The chain cut off in the whole-receiver deck (rx_function, pending at ss_cold).** The stack
   deck's operating point holds one LO phase high (DR13), so the load's I pair starts at 0.42 V
   and its Q pair at 1.20 V; once the LO runs both go to 0.61 V in about 20 ns. Through the
   coupling (tau 1 us) the Q biquad's gates fall to about -0.3 V and its pair is off for
   microseconds. The same step comes with every supply ramp. Attempts, each with `signoff sim
   signoff/jamix.toml stack` (rx_gain_db, the chain's output over 200 to 600 ns; the row is 27 dB,
   the steady figure about 34 to 36 dB):
   - first, the biquad as designed (no common-mode path but the coupling's resistors): 18.7 dB at
     tt, 10.1 dB at ss_cold, 16.8 dB at ff_hot;
   - second, a common-mode servo on the coupled gates (a pmos pair senses their mean against the
     bias node; each side's current beyond a sink, 0.55 of the servo's tail, drives 1:16
     pull-downs or 1:10 pull-ups onto both gates, off at rest inside a dead band): 32.6 dB at tt
     and 30.9 dB at ss_cold (commit d5d9b8e, before the tails' change), but at ff_hot the sinks
     fall to 0.50 of the tail and the pulls meet at 2.7 uA at rest: the chain's noise 13.8
     nV/sqrt(Hz) (if_noise, 12), its input 0.518 pF a node (if_input_c, 0.5) and 251.6 uW at tt
     (if_power, 250);
   - third, the sinks at L 2.6 um and the pull-downs 1:12, so that the pulls rest off at every
     corner (noise 11.1 at ff_hot, 0.499 pF, 248.4 uW with the buffers' sinks at L 2.5 um): 30.2
     dB at tt, 28.4 dB at ff_hot, 22.8 dB at ss_cold, where the wider dead band leaves the I
     biquad's gates (stepped up by 0.2 V) about 30 mV high through the window; a chain-only step
     deck gives the chain's output 3.6 dB under its steady gain at ss_cold with the sinks at
     L 3.0 um too.
   Cause left: the servo's tail comes from the pmos bias and its sinks from the nmos bias node ib,
   which track differently over the corners, and ib is also the node that the coupling's
   resistors return to, so a large step drags the servo's reference. Next: the sinks mirrored
   from a copy of the servo's own tail (a fixed dead band at every corner), and the resistors'
   common node on a bias of its own. The third is the design in the repository.
15. **Adjacent channel at ff_hot.** With f_0 at 3.6 MHz the chain's +7 MHz rejection at ff_hot
   read 19.6 dB (if_ac, the row 20 dB). Fix: c1 and c2 a sixth larger (f_0 about 3.1 MHz, Q
   kept): 21.1 dB at ff_hot, 0.24 dB less gain at 2 MHz.
16. **The chain's power with the servo.** The servo's tails and a 2 mV gate offset at rest took
   the chain to 251.6 uW at tt (if_power, 250). Fix: the buffers' sinks at L 2.5 um (4.3 uA a
   follower, -1.9 dB): 248.4 uW.
17. **stack-codes on the front end alone.** With the stack deck's chain = 0 the post found no
   chain.dat and failed after printing the front end's figures, so the 24 runs of `make
   stack-codes` (README) count their rows as not measured, and `make rx-chain` first met the
   stack bench's 45-minute limit with its 2 us runs under the load of the CI run. Fix: stack-codes
   and two-tone run the stack as the bench does (the chain costs little: 450 s against 470 s at
   tt); the crossings' configuration carries patience = 3 for the long records.

## Fifth stage: the IF chain's bias, input capacitance and f_0

1. **The chain's current followed its input's common mode (R7-7).** In the whole receiver at tt
   (stack, code 8, 2 us, chain = 1) the chain drew 206.96 uA at the operating point, the same as
   if_ac's, then 224.96, 233.40, 220.34 and 212.75 uA at 50 ns, 0.2, 1 and 1.95 us. The load's
   common mode is 594.3 mV at the operating point (all four LO phases high) and 617.6 mV running,
   a 23 mV step through the coupling onto the biquads' gates. A chain-only deck with a 5 mV common
   step at its inputs gave +5.5 uA (-5.4 uA for -5 mV), relaxing with the coupling's tau of about
   1 us: the tail in triode at 0.05 V (about 1.2 mS) lets the pair's sources follow the gates, and
   the servo's dead band (about 10 mV) leaves a step of that size to the coupling's resistors.
   Replaying the load's recorded outputs (all four, 5 ps steps) into the chain alone gave 225.04,
   233.47 and 212.85 uA at 50 ns, 0.2 and 1.95 us, the receiver's figures within 0.1 uA, and the
   same inputs with the LO ripple averaged out (5.7 mV rms a node, in phase on each pair, 1.2 mV
   rms in the four-node mean) the same 1.1 uA a mV of the gates' offset: the ripple, rectified,
   adds nothing measurable. At ff_hot the gates also rested 12.6 mV above their bias node
   (the servo's pulls leaking), which the triode tail turned into current.
   Fix: the tail twelve units in saturation (W 40u L 2u each, weak inversion) from a diode on ib,
   the pair's gates referred to vg, a replica of an input device over 119 kohm, so the tail keeps
   0.096 to 0.110 V of V_DS over the corners, and m2 at L 6u (node a 20 to 40 mV higher) so the
   pair keeps 0.10 to 0.22 V: 0.13 uA a mV of the inputs' common mode at tt, 0.12 at ss_cold and
   -0.04 at ff_hot, against 1.09, 1.19 and 0.58 with the triode tail. The replay then gives 193.06, 195.95, 195.60 and 194.68 uA at 0, 50 ns, 0.2
   and 1.95 us (if_ac: 193.06 uA).
2. **A cascode on the pmos bias copy latched the biquad off.** With the copy XMTC cascoded by a
   device on vg (so that it sees the tail's V_DS), if_loop's servo run with 0.5 uA pulled from each
   gate drove vg to -0.15 V: vg lower turned the cascode and pb off, pb off turned vg's replica
   current off. Fix: no cascode; XMTC at 0.8 of a unit for its 0.3 V higher V_DS.
3. **The servo's reference on the coupling's node recovered slowly.** With the coupling's
   resistors on vg, a 0.45 V fall at the inputs pulled vg down with the gates (its replica sinks,
   it cannot source), so the servo saw no error and the gates came back on vg's 1.25 uA. Fix: the
   resistors on vr, a copy of vg's replica; vg, the servo's reference, stays put.
4. **The pulls' leakage at ff_hot was noise.** At ff_hot the pull-ups (1:10 from a 1 um diode)
   and pull-downs rested on, fighting: about a fifth of the chain's output noise (if_noise 11.96
   nV/sqrt(Hz) at ff_hot with the new tail). XMKB's drain at about 1 V leaked by DIBL into pu;
   an nmos of W 12u at V_GS 0.03 V carries 158 nA at ff_hot whatever its L (2u: 125 nA), so
   longer devices do not help (XMKB at L 1.5u: 13.7 nV/sqrt(Hz)). Fix: XMKB cascoded (XMKC, gate
   on vg) and a 0.1 uA bleed from pb into pu (a 200 kohm bleed instead starved the pull-ups at
   ss_cold: if_settle 5.97 us); the pull-downs still leak at ff_hot (164 nA each) and the gates
   rest 12 mV under vg there, inside the dead band.
5. **Input capacitance with the coupling's plates (R8-5), trading against if_noise.** The
   plates, 97 fF a gate (64 fF of area and 33 fF of fringe), put if_input_c at 0.599 pF at ff_hot
   with the pair at 72u/0.75u. The pair's gate is most of the rest: 48u/0.5u (the same W/L)
   gives 0.444 pF at ff_hot for +0.27 nV/sqrt(Hz) (12.23), 40u/0.5u 0.418 pF for +0.58, 36u/0.75u
   0.459 pF for +1.41. Taken: 48u/0.5u, with the output resistors from 14.1 to 18.8 kohm (the
   filter's noise referred through more gain: 11.48 nV/sqrt(Hz) at ff_hot) and the pulls held off
   (item 4): 10.53 nV/sqrt(Hz) at ff_hot, 11.80 at ss_hot, 0.439 pF at ff_hot and 0.440 at
   ff_lv_hot (with item 6's c1). 21 kohm (l 84u) puts m1 in triode at ss_hot and ff_hot_wcs (gain -4.4 dB).
6. **f_0 over corners (R7-3): neither bias option moves the worst corner.** The biquad alone
   (output over a +IF input, 2 against 7 MHz) reads 15.3 dB at ff_cold against 19.0 at tt and
   20.7 at ss_hot. ff_cold is fast, cold and bcs (rppd and cap_cmim both 10 % low): a current
   proportional to T/R is (273/300)/0.9 = 1.01 of typical there, and a g_m of 1/R makes f_0
   follow 1/RC, 23 % high. Tried: ib_if from a copy of the multiplier's XMNa (XMN5 on nb): the
   chain's current at ff_cold 1.15 and at ss_cold 0.67 of tt (DIBL on the copy adds to the
   multiplier's T/R); with c2 at 7 units the biquad read 17.1 dB at ff_cold against 16.3 on the
   constant bias, but at 165 uA (0.85 of the chain's current at tt) and with its 2 MHz gain at
   ss_hot 11.5 against 13.5 dB: not taken (bias_gen unchanged). c2 back to 7 units: +1.0 dB at ff_cold for -1.3 dB of 2 MHz gain at ss_hot. Taken:
   c1 about 10 % larger (two 10 x 10 um units), +0.8 dB at ff_cold for 0.22 nV/sqrt(Hz) at ss_hot
   (17 %: +1.5 dB for 0.46 nV/sqrt(Hz), ss_hot at 12.04, over its row).

## Fifth stage: the start, bias_gen and the load's margins

1. **The stack deck's start was not the receiver's (R7-1).** With lo_0 held high at the operating
   point (DR13) the load's I pair started at 0.42 V and its Q pair at 1.20 V, and the AC-coupled
   chain spent microseconds recovering from the step: rx_function read 22.8 dB at ss_cold.
   Fix: all four LO phases high for the first LO period in the stack and two-tone decks (each load
   output carries its running mean current; the model's t = 0 state follows): rx_function 34.6,
   35.2 and 31.9 dB at tt, ss_cold and ff_hot on the chain of the fourth stage (stack, commit
   ec0d611). t0_offset now reads the offset of that start: 5.28 mV worst of 30 at tt (lna_boost),
   against 20.6 mV with LO 0 held. The first version of the deck's second operating point read
   the supply from a vector that the ac run had left behind, and every run failed; the value is
   kept in a shell variable.
2. **The start-up deck cannot show the multiplier's start-up device (R8-4).** With XMS2's gate on
   vss the supply ramp still starts the temperature-proportional multiplier: at low current its
   eight XMNb units sink eight times XMNa's current (loop gain 8), so the zero state is unstable
   and the ramp's displacement currents leave it, at 100 ns, 1 us and 10 us ramps alike (bias_gen
   alone, scratch decks). The patched copy at tt read settle 724 ns, cm_split 0.66 mV and
   bias_start 0.003 mV, all passing. Fix: bias_start stays in the start-up deck as the issue
   plans, and bias_wake releases the dead state that power-down will hold (pb at vdd, nb and ncg
   at vss in the transient's operating point): the slip reads 50.2 mV at tt and 38.3 mV at
   ss_cold against 15 mV; at ff_hot leakage starts the slipped copy within 2 us (0.002 mV). The
   planted fault ptat_startup_off is aimed at bias_wake (3.6 s a run).
3. **DIBL set the temperature-proportional copy's ratio (R7-5).** XMNo copied XMNa at a V_DS of
   about 0.8 V against 0.2 V: ratio 1.26, 1.32 and 1.35 at ss_cold, tt and ff_hot. Fix: XMNo
   cascoded by XMNc on ncg, a diode XMNd stacked on XMNa, so the two drains sit within 4 to 17 mV;
   the rppd from 64 to 47 um and XMN4 at L 20u re-centre ib_ct at 4.40, 5.00 and 6.00 uA (loop).
   ss_cold stays 0.05 uA (1.1 %) above its 4.35 uA: two sizes cannot fit three corners.
4. **irr_corners at ff_hot fell under 6 dB with the four-phase start, and the cross loop kept no
   margin (R7-4).** At ec0d611 the model's gain at ff_hot rose about 0.17 dB, the engine landed a
   code higher (2) and irr read 5.91 dB; the loop read 45.8 deg at ff_hot. Attempts on copies of
   cp_load (loop and cp_ac at three corners, model at ff_hot, the stack at code 0 at ff_hot):
   - first: diode base 14 units: loop 59.15, 54.13, 48.08 deg (ss_cold, tt, ff_hot), irr 6.11 dB
     at ff_hot (code 1), code 0 20.53 dB on the model; not kept (irr short of 6.5 dB);
   - second: base 15, tails 72 fingers, C_d 53.1 um units: 48.07 deg at ff_hot, irr 6.44 dB,
     code 0 20.93 dB on the stack; not kept;
   - third, kept: the second with C_d 55.3 um units: loop 59.39, 54.26, 48.08 deg and 49.65 deg
     at the ff_lv_hot crossing, irr 6.73 dB at ff_hot (code 1), 8.03 and 9.28 dB at tt and
     ss_cold; code 0 at ff_hot 20.85 dB on the stack (0.20 dB of trim reach spent);
     load_headroom 0.5067 V at ss_cold. The pole now sits under the IF (1.86 MHz at tt with the
     core's admittance): image rejection peaks where omega C = sqrt(g_c^2 + g_L^2), so the larger
     C_d raises irr at every corner and costs gain that the trim takes back with a lower code.
     It trades against branch_balance_mm: 2.992 % worst of 30 against 3 % (2.936 % before), since
     the higher g_L at t = 0 weakens the balance's feedback; and op_power rises about 6 uW
     (676.4 uW worst of 30).

## Fifth stage: power-down

1. **The chain leaked 5.5 uA at ff_hot in power-down.** With only the chain's bias mirror and each
   block's bias diode switched (ib_if to vdd_if, ib_bi, ib_bq and ib_bf to vss), pd_current read
   6.35 uA at ff_hot at the operating point (0.83 uA on vdd, 5.53 uA on vdd_if; 0.37 uA in all at
   tt): each biquad drew 2.72 uA, 1.22 uA through its output resistors and 1.50 uA through its
   pmos devices. Left to leakage, the pmos diode pb settles a little under vdd and every pmos copy
   conducts its share of the tail copy's leakage, and node b floats up until m1 and m3 conduct
   from the output resistors (a scratch deck with each biquad's supply split). Fix: if_biquad
   takes pd and pdb; pb and pu go to vdd and both b nodes to vss in power-down, so m1 is off and
   no pmos copy conducts. pd_current 1.91 uA at ff_hot and 0.33 uA at tt (pd_current, commit
   325ac5a).

## Fifth stage: the chain and the IF nodes in the model

1. **The model's iip3 2 to 3 dB optimistic: the IF nodes' common mode left out (R5-3), fixed.** At
   the model's landing codes the transistor two-tone gave -10.28 dBm at tt (code 3) and -11.28 dBm at
   ss_cold (code 5), from -30 dBm a tone, against the model's -7.60 and -9.45 dBm. Cause: model_im3
   holds the core's outputs, so it cannot see what their voltage does. The core's rectified current
   (9 uA a node at -25 dBm, with the tones' 10 MHz beat) swings the outputs' common mode by 23.5 mV
   at tt, on the load diodes' 0.41 mS; that moves the core's transfer (mu -0.23 - 0.35j per V at tt)
   and the pole's g_L (-2.5 mS/V: the diodes' current, and the core's own output conductance), and
   the product with the 12 MHz tone falls at 2 MHz. Attempts, each judged by `signoff sim
   signoff/jamix.toml model` at tt and ss_cold on this branch against `make two-tone` at the
   model's code:
   - first: the core's IF current against the pairs' differential voltage held at nine offsets
     (model_if: k_o 2.4e-3, k_oc -1.4e-3 A/V^3 at tt, against the load's k_c of -69e-3) and the
     load's cubic from cp_dc at every code: -7.62 dBm at tt, -9.46 dBm at ss_cold (parameters of
     the first pass, the model in Icarus); the gap stays 2.7 and 1.8 dB. The IF voltages at 12 and
     22 MHz are 9 and 4 mV a pair at -30 dBm (the pole rejects them 16 and 22 dB), where a cubic of
     that size makes almost nothing;
   - second: the common-mode path above (k_2, tau_2, g_cm, C_cm, mu, l_L, l_c, all from block
     benches at the run's corner): -9.85 dBm at tt (model bench, commit 6a6dd84) and -10.86 dBm
     at ss_cold, within 0.43 dB of the transistors at both (0.49 and 0.44 dB from -25 dBm a tone). At tt the two halves of it give
     -8.53 dBm with mu alone and -9.30 dBm with l_L and l_c alone. Taken.
   What is left (model a few tenths of a dB optimistic at both corners): the model's common mode at
   10 MHz is 0.8 to 1.4 dB under the transistors' (the rectified current is measured with the
   outputs held), and the transistors' IM3 slope is 2.8 dB/dB, not 3.
2. **The biquad's section fitted on its node in the chain missed by 0.7 dB.** The polyphase
   filter's input admittance moves that node's load from 18.8 kohm at DC to about 11.6 kohm above
   its poles, so the coupling-and-biquad form missed by up to 0.7 dB and 5 deg, and the filter
   referred to it could not be fitted with its own poles (0.3 dB left with three sections). Cause:
   the split between the blocks was taken at a node that both set. Fix: bench/model_chain.sp holds
   an open copy of each biquad on the same inputs and bias (its section fits within 0.002 dB to
   30 MHz), and the filter's transfer is taken from the chain's own filter outputs referred to
   that section; it then fits with four sections (the biquads' output impedance and the three
   stages) within 0.05 dB at +-2 MHz.
3. **The chain's image rejection read in irr's window came out 0.6 to 1.6 dB low.** The
   coupling's 1 us time constant leaves the start's step on the outputs from 1 to 3 us, and its
   curvature leaks into the 2 MHz line of the image run. Fix: chain_irr_db is read from 5 to 8 us
   (five time constants, six IF periods), within 0.1 dB of the known answer.
4. **A mismatch sample stopped the model on a negative node capacitance.** In the `.ci/run` of
   commit e1dab37, irr gave no value at tt sample 21: the IF nodes' common-mode admittance at the
   10 MHz beat read 0.440 mS with -0.0019 mS of susceptance (the load diodes' lag), so C_cm
   came out -0.024 pF with the core's part in, and the model's node pole C_cm du/dt = -g_cm u + r
   would have grown. The nominal corners read 0.025 to 0.098 pF, a small difference of two
   parts. Fix: the model takes the nodes' pole into the rectified current's lag, tau_2 + C_cm/g_cm
   (0.05 to 0.24 ns against tau_2's 5.2 to 8.1 ns, so the dropped product is 0.1 to 0.6 % of
   1/w^2 at the beat), and u = r/g_cm; only the sum must not be negative. The sar bench's
   typed-in parameter sets (`tests/cases/model_*.params`) still named ccm, so in the `.ci/run` of
   70926f3 sar_bench and sar_reset gave no value; the sets were mended in 041d97d (the sar bench
   at tt: failures 0, unknown outputs 0).

## Fifth stage: wake-up and the entry into power-down

1. **The receiver's current after pd rises has a long tail.** `make pd-entry` (commit f9b8312, 5
   us, pd rising at 50 ns from the running state) reads 9.6 uA 0.25 us after pd's rise at tt,
   3.2 uA at 1 us and 1.87 uA at 5 us, against 0.26 uA in power-down's own operating point
   (pd_current); at ff_hot 5.8 uA at 1 us and 3.77 uA at 5 us against 1.88 uA. The entry charge
   above the last 200 ns is 20.2 pC at tt and 21.6 pC at ff_hot. Cause: the load's outputs rise
   from about 0.6 V to about 1.19 V and recharge the couplings' 13.5 pF through the load's pmos
   diodes, whose current falls exponentially with their V_SG as the nodes approach vdd; the
   charge comes as C n U_T / t, a tail in 1/t, not the exponential of tau 1 us that R8-1
   estimated. The row pd_current reads the settled state and is met; the time under 1 uA is
   longer than the 5 us record. Not changed here: a switch that pulls the load's outputs up in
   power-down would end the tail in about R_sw C, but puts a device on each IF node; it waits
   for the load's drawing (cp_load's ports).
2. **The tails' bias comes back from power-down in about 0.8 us.** After pd falls, the
   multiplier starts from its held dead state through its start-up device alone, and v(vdd) -
   v(ib_ct) climbs at about 60 mV per 100 ns: within 5 mV of its operating point 743, 798 and
   828 ns after pd's fall (tt, ss_cold, ff_hot). wake_front's measure (supply current and common
   modes) settles at 539 to 631 ns and does not see it (the dead state moves the supply current by
   about 1.4 %, R8-4); bias_start_wake, read 0.9 to 1.1 us after the fall, is met (0.53 to 1.03
   mV). With ptat_startup_off applied, the wake deck reads bias_start_wake 55.2 mV at tt while
   wake_front still passes.
3. **The ramp deck cut to 1.3 us.** bias_start at tt reads 2.17 mV (0.015 mV at 2 us): the tails'
   bias is still coming in over 1.1 to 1.3 us. startup at ss_cold reads 821 ns (702 ns before):
   the bench reference starts 60 ns into the ramp, where the bench diode can carry it, and the
   final value is taken 700 ns earlier.
