Design review of the plan: findings and their coverage
======================================================

The plan was reviewed once before design work (findings DR1 to DR13), a second time by
reading (cases R2-1 and R2-2); the first circuit was reviewed (R3-1 to R3-5) and the revised
plan once more (R4-1 to R4-5); the released design was reviewed (R5-1 to R5-5) and the plan of
its fourth stage, the repairs and the IF chain (R6-1 to R6-6); the fourth stage as built was
reviewed (R7-1 to R7-7) and the plan of the fifth and sixth stages (R8-1 to R8-6); each finding
was fixed in the plan or in the design. This table
keeps the failing case, its severity, the fix, the test or run that covers it, and its status.
Statuses name the run that was made; "pending" points at a row of ``signoff/pending``.
Figures marked *tt*, *3 corners* or *README run* come from the ``signoff run
signoff/jamix.toml`` that the README's table of results held in the stage where the status was
written (the first circuit's run, then the ``.ci/run`` of 67b61ab, 2f39bb3 and bfde9be; the
statuses of the fifth stage's power-down and model name their runs); the statuses of earlier
stages were not read again against the present README run. The DR and R2 statuses give the
figures of the first circuit's run where they say so, the R3 and R4 statuses those of the drawn
core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - blocker
     - Single-PMOS I/Q cross-coupling feeds each pair's common mode into the other's with the
       same sign: CM_I - CM_Q has negative conductance and latches one pair near vdd.
     - Tail-fed PMOS differential pairs for Q->I and I->Q (``cp_load``); each node's
       common-mode conductance positive at every code and corner.
     - ``loop`` prints ``cm_loop_gain`` (row ``cm_loop``, under 1) at codes 0, 8, 15;
       ``stack`` and ``startup`` print ``cm_split_mv`` (rows ``stack_cm_split``,
       ``startup_cm_split``, under 20 mV); ``cp_ac`` prints ``gcm_ms_min``.
     - held for the plan; fixed. cm_loop_gain 0.027 to 0.029, cm_split_mv at most 0.03 (stack) and 0.0 (startup), common-mode conductance at least 0.51 mS a node, three corners (README run).
   * - DR2
     - blocker
     - vin -> inverter -> M2 with M1's gate static: CG and CS currents in phase, the DBM
       converts only their difference (about 0 dB).
     - M2's gate AC-coupled straight from vin; the inverting A_GB drives M1's gate.
     - ``lna_pol`` (row ``lna_polarity``: phase of i(lna_p)/i(lna_n) within 15 deg of 180);
       ``stack`` gain at tt; planted fault ``m2_gate_from_boost`` (M2's coupling capacitor
       moved to the boost output) must fail ``lna_polarity``.
     - held for the plan; fixed. Phase error 4.9 to 5.5 deg at three corners, 4.3 and 6.0 deg at ss/70 C and ff/0 C; the planted fault is caught (118.9 deg); stack gain at tt 18.65 dB (README run).
   * - DR3
     - blocker
     - A self-biased inverter at ss_cold has V_Tn + abs(V_Tp) close to vdd: its current and
       the boost collapse; at ff_hot it draws about 3.9 times its typical current.
     - A_GB's NMOS self-biased through R_F; its PMOS gate AC-coupled and biased from
       ``bias_gen`` (ib_gb), so its current follows iref.
     - ``lna_boost`` at the three corners and at ss/70 C and ff/0 C (outside CI) prints
       ``inv_current_ua`` (row ``inverter_current``, at most 80 uA), ``boost_gain``,
       ``rin_ohm``; ``stack`` and ``nf`` at ss_cold.
     - held for the plan; fixed. Inverter 66 to 78 uA over the three corners and the two crossings, R_in 227 to 269 ohm; stack at ss_cold 18.64 dB, nf at ss_cold 5.80 dB (README run; crossings by signoff sim).
   * - DR4
     - blocker
     - The gain chain left out the LNA-drain loss and overstated the switch overdrive at
       ss_cold: code 8 gave 16.2 to 17.3 dB.
     - Chain restated with losses; switch sized for the headroom; LNA drain wire loads
       budgeted.
     - ``stack`` at every corner (``function_typ``, ``function_corners``); ``mixer_in``
       prints switch current over branch current at 2.44 GHz (row ``mixer_in_loss``, at
       least -2 dB).
     - held for the plan; fixed. Stack 18.62 to 18.65 dB at code 8 on three corners (17.70 dB at ss/1.14 V/70 C, signoff sim); LNA-drain loss -0.33 to -0.66 dB (-0.70 dB at ss/70 C). With LO 0 held the LNA drains sit at 0.235 V at ss_cold, under the plan's 0.25 V, M1 and M2 still saturated.
   * - DR5
     - major
     - Unselected trim segments on a low-passed copy of their node either still load the
       node at 2 MHz or are still off in the fit window.
     - Unselected segments' gates on the pair's rppd midpoint: current sources to the
       differential signal, diodes to common mode.
     - ``cp_ac`` prints g_L at all 16 codes and the trim steps (row ``trim_step``); ``stack``
       at codes 0, 8, 15 at tt (``make stack-codes``); ``startup`` at ss_cold.
     - held for the plan; fixed. Stack at tt: 21.33, 18.65 and 16.76 dB at codes 0, 8, 15 (make stack-codes); g_L 0.274 to 0.567 mS at tt (cp_ac); startup at ss_cold 792.7 ns (README run).
   * - DR6
     - major
     - Binary trim steps linear in conductance with +-3 dB cannot keep steps under 0.5 dB;
       at code 0 the cross-loop margin was 39 to 40 deg.
     - g_L = g0 (1 + 0.071 code) as built (plan 0.0733); g_c/g_L from 2.25 to 1.09.
     - ``loop`` at codes 0, 8, 15 at every corner (row ``stability``); ``cp_ac`` trim steps;
       the fitted model gain at codes 0, 8, 15 and ``sar_landing`` come with the model.
     - held for the plan; fixed. Cross-loop margin at code 0: 48.2 deg worst (ss_cold; loop, three corners) with the re-sized load; steps at most 0.53 dB (trim_step); the model's fitted gain at every code at each corner is printed by the trim bench, and the engine lands 0.04 to 0.26 dB from 20 dB on the model (sar_landing) and 20.30 to 20.60 dB on transistors (gain), in the README run.
   * - DR7
     - major
     - The engine's handshake could take several decisions from one held cmp_valid, take a
       late pulse after a restart, re-trim forever with start held, and consume a stale cmp
       at reset release.
     - req per trial after a settle count; first synchronised cmp_valid while req is high;
       start on its rising edge; reset code 8.
     - The ``sar`` bench cases and the Icarus reset test, with the engine.
     - fixed. ``rtl/trim_sar.sv`` to ``doc/trim_sar.md``; the ``sar`` bench runs every DR7 case around the model on two parameter sets: failures 0 (sar_bench), unknown outputs 0 after reset in Icarus (sar_reset); the planted slip ``sar_restart_drops_req`` is caught (README run).
   * - DR8
     - major
     - The noise budget priced the load without naming the node the bench reads.
     - The ``nf`` row reads the LNA differential output at 2.44 GHz with LO 0 held; the
       IF-referred receiver NF is a separate datasheet estimate.
     - ``nf`` prints per-device shares at every corner, ff_hot included.
     - held for the plan; fixed. nf 5.84 to 6.05 dB with shares at three corners (README run); the receiver estimate at the IF, labelled an estimate, is in the datasheet (``rx_noise`` with the nf and the trimmed gain at tt).
   * - DR9
     - major
     - The model's cubic on the complex envelope puts no IM3 at +2 MHz: the IIP3 row would
       pass for any g3.
     - Band-pass cubic (3/4) g3 abs(v)^2 v; the load's cubic on Re z and Im z.
     - A known-answer test of the model, then the ``iip3`` row.
     - fixed. ``model/jamix_rx.sv`` applies (3/4) g3 abs(a)^2 a to the envelope and the load's cubic to Re z and Im z; ``tests/test_model.py`` checks the +2 MHz line against (3/4) g3 a1^2 a2 times the +2 MHz transfer within 0.1 dB, tones in both orders and of unequal amplitude, and fails iip3 with g3 = 0; iip3 -9.43 dBm worst (ss_cold, model, README run). g3 comes from the extracted core's own IM3 line at the row's tones (``model_im3``): a cubic fitted to one tone's compression read the IM3 7.6 dB low (doc/failures.md).
   * - DR10
     - major
     - LNA devices in weak inversion limit IIP3 at about -15 dBm at the port.
     - M2 at g_m/I_D about 15; M1 linearised by the boost loop.
     - ``model`` iip3 at every corner; the transistor two-tone at tt against the model.
     - held: iip3 -9.43 to -5.20 dBm over three corners (model, README run); the transistor two-tone at tt (``make two-tone``, code 8) gives -10.42 dBm against the model's -7.49 dBm at the same code: the model is 2.9 dB optimistic, and the transistors keep 4.6 dB of margin. A likely cause, not tested: the core's IF output admittance depends on the outputs' voltage (0.076 to 0.114 mS for 41 mV of common mode at ss_cold, model_rf), a nonlinearity at the IF nodes that the model leaves out.
   * - DR11
     - minor
     - The gain fit's settling bias is not 0.5 dB: it depends on code (bandwidth) and on the
       tone's start phase.
     - Bias stated per code; the model reproduces the deck's start, window and fit.
     - ``tests/test_gainfit.py``: decaying tones at 1.7 and 3.6 MHz bandwidth and two start
       phases against an independent quadrature.
     - fixed. The unit tests of the fit pass (pytest); the model reproduces the deck's start (the stack's t = 0 state at every code), window and fit, and agrees with the transistors within 0.26 to 0.34 dB at the trimmed code at three corners (model_agreement, README run).
   * - DR12
     - minor
     - The start-up bench ramped over 2 us, and its settle figure could not see a latched
       load.
     - 100 ns ramp inside a 2 us run, settle from t = 0; the bench also prints cm_split_mv.
     - ``startup`` at every corner (row ``startup``); ``tests/test_settle.py`` on a synthetic
       exponential of known tau with LO ripple.
     - held for the plan; fixed. settle_ns 792.7 (ss_cold) and under at the three corners; the unit test passes. The first cut missed at ss_cold (1144 ns, doc/failures.md) and was mended.
   * - DR13
     - major
     - ngspice's operating point has every LO PULSE at 0 V: no switch conducts and every
       transient starts far from its operating state.
     - lo_0 high at t = 0 in every bench.
     - ``stack`` prints ``op_current_err_pct`` (row ``stack_op_current``, within 10 %).
     - held for the plan; fixed. op_current_err_pct at most 1.02 % at three corners (README run).
   * - R2-1
     - major
     - The stability bench's operating point takes the LO at t = 0: only the I nodes have a
       path to the LNA, the Q nodes sit at vdd, the Q->I pair is off, the cross-loop gain
       is about zero and the bench prints 180 deg; a real 45 deg miss at 0 C would ship.
     - ``loop`` biases each of the four outputs with a transistor sink of I_B/2 and measures
       their currents in the operating point of the .ac runs; over 10 % off, it prints a
       phase margin of 0 instead of a measured one.
     - ``loop`` prints ``load_bias_err_pct`` (row ``loop_bias``, at most 10) before any
       phase margin.
     - held for the plan; fixed. load_bias_err_pct 0.61 to 2.97 % at three corners; a copy of the bench with the Q sinks off printed 100 % and a margin of 0 (a check made while building the bench, not a planted fault).
   * - R2-2
     - major
     - A restart during a handshake takes the previous trial's cmp (a slow tester still
       holding cmp_valid) as the answer for 1000b: the search ends 1.5 dB or more high.
     - On restart, finish any open handshake and wait for cmp_valid low before applying
       1000b; never raise req while cmp_valid is high.
     - A ``sar`` bench case with a slow tester across a restart, and a start edge while req
       is high.
     - closed. The restart rule is built into ``rtl/trim_sar.sv``; the ``sar`` bench's slow tester holds cmp_valid across a restart and raises start while req is high, and the planted slip that drops req on a restart edge fails 16 checks (sar_bench).
   * - R3-1
     - major
     - The nf row read the LNA drains, where the held switch's channel noise counts in full
       although the drain feeds the switch as a current source; the 2.5 um switches were chosen
       on that node, at the cost of headroom and drain loss.
     - ``nf_db`` reads v(out_ip, out_in) at 2.44 GHz with LO 0 held, the noise of cp_load's
       devices and of the next stage left out by instance (``analysis/nf_post.py``, which fails
       on a missing group); the receiver estimate ``nf_rx_db`` printed beside it; switches
       re-sized to 8 um.
     - ``nf`` at three corners with shares by instance group; both nodes at both widths in
       ``doc/failures.md``.
     - fixed. Switches 8 um: 4.97 dB against 5.39 dB (2.5 um) at the load pair, 7.81 against
       6.16 dB at the LNA drains, drains 0.326 against 0.239 V at ss_cold (schematic, first
       load). On the extracted core nf is 5.89 to 6.06 dB at three corners (README run);
       nf_stretch is missed.
   * - R3-2
     - major
     - The trim was off centre: code 8 gave 18.6 dB, code 0 left about 0.4 dB of reach above
       20 dB at the ss/70 C crossing.
     - Code 8 brought to 21.1 dB at tt on the extracted core (R4-4's fix).
     - The stack at codes 0, 8 and 15 at every corner and crossing on the extracted core
       (``make stack-codes``), recorded in the README.
     - open in part (see R4-4): code 8 is centred at tt, but the reach misses at the extreme
       crossings (pending ``trim_reach``).
   * - R3-3
     - major
     - The 5-run transistor search of the trim would push the sign-off run past CI's time on a
       2-core machine once the core is extracted.
     - The trim predicts the code from one code-8 stack run and the load's own |Z(+2 MHz,
       code)| (cp_ac) at the same corner, then confirms it and its neighbour: at most 3 stack
       runs a corner.
     - The README's CPU table and the run's total core-minutes.
     - fixed: the trim takes 3 stack runs and cp_ac, 21 to 22 minutes of CPU a corner; the
       whole ``.ci/run`` 162 core-minutes (README's CPU table).
   * - R3-4
     - minor
     - The cells carried design history in long comment blocks.
     - Short reasons beside the devices, bare labels over groups; history in
       ``doc/failures.md``.
     - Read at the next review.
     - done in every cell; to be read at the next review.
   * - R3-5
     - major
     - Both LNA branches mirror one 2-finger diode, so its V_T draw moves them together: 30
       samples gave 164 to 290 uA a branch and about 830 uW in the worst sample.
     - MD six fingers at 25 uA (8.3:1); bias_gen's units with area for matching (W 3u L 6u,
       W 4u L 4u); M1 and M2 as five repeated units each, as drawn.
     - ``lna_boost`` at 30 samples: rows ``op_power`` (at most 720 uW at the t = 0 operating
       point, the power limit less the stack's 5.6 % above it), ``branch_balance_mm`` (3 %)
       and ``t0_offset``; the nominal ``branch_balance`` row at three corners.
     - fixed. Worst of 30 samples: 660 uW at t = 0 (about 697 uW with the stack's 5.6 %),
       branches 164 to 210 uA, imbalance 2.91 %, R_in 222 to 259 ohm; branch_balance 0.92 to
       1.00 % at three corners (README run).
   * - R4-1
     - blocker
     - A loose bound on the LNA drain nets (0.15 pF) costs about 6 dB; a floorplan with the
       boost between LNA and mixer adds 20 fF a drain.
     - Floorplan from the RF side to the LO side with the quads against the LNA drains; M1 and
       M2 interdigitated about MD; each drain net bounded by omega R_sw C <= 0.75.
     - ``signoff/blixer_core.toml``: rows ``drain_loss`` (omega R_sw C from the impedance into
       the outputs through the held switch, at most 0.75) and ``drain_balance`` (at most 5 %) on
       the extracted core at three corners; the extracted C of lna_p and lna_n recorded.
     - fixed. drain_loss 0.20 to 0.52, drain_balance at most 3.8 % (SIGNOFF PASS); wiring C of
       lna_p and lna_n 52.4 and 52.9 fF (extraction).
   * - R4-2
     - major
     - Benches that cut nets inside the core would still see the schematic, and the nf deck's
       device names vanish after extraction.
     - s11, nf, stack, startup and trim simulate the extracted core; lna_pol, lna_boost,
       mixer_in and the boost half of loop simulate the core's cells with its extracted wiring
       on the cut nets (``circuit/core_wires.sp``, held to the extraction within 5 % by
       ``tests/test_core_wires.py``); nf sums its shares by instance prefix outside the core.
     - Each bench's view named in the README; nf on the extracted core at three corners.
     - fixed (README run); the model's RF-to-IF transfer (g1 c_m), its cubic and the core's IF admittance come from the extracted core (``model_rf``, ``model_im3``).
   * - R4-3
     - major
     - The t = 0 state (LO 0 held) leaves the branch difference on the I pair, which the pole
       rotates into the fit window; under mismatch the worst of 30 costs 1.4 to 2.9 dB.
     - ``lna_boost`` prints the I pair's t = 0 offset (``t0_offset_mv``), the state that the
       model will start from; M1 and M2 in repeated units, so the kit's per-instance L draw
       averages.
     - Row ``t0_offset`` at 30 samples, bounded at 30 mV (2 dB of fitted gain at the worst
       start phase, ``analysis/offset_bound.py``); the nominal ``branch_balance`` row stays.
     - fixed: worst sample 19.5 mV (t0_offset, README run); the model starts from the stack's own t = 0 state at every code (a .op of the stack deck at the corner and seed), and agrees within 0.34 dB (model_agreement).
   * - R4-4
     - major
     - The window "code 8 within 1 dB of 20 dB" cannot leave 1.5 dB of reach at code 0, and
       g_L alone cannot pay for the gain at ss_cold.
     - Code 8 at 20.5 to 21.5 dB at tt on the extracted core: wider switches, and g_L, g_c and
       C_d scaled together with the diodes' current moved into the bleeders (the outputs keep
       their V_SG).
     - The stack at codes 0, 8 and 15 at every corner and crossing on the extracted core
       (``make stack-codes``).
     - open in part: the load was re-sized for the image row once the core's IF admittance was known, and the trim now lands at code 4 at tt, 7 at ss_cold and 0 at ff_hot (trim, .ci/run of 6e00af6), where code 0 is 0.21 dB above 20 dB on the model and 20.52 dB on transistors; the reach at each corner and crossing is in the README (pending ``trim_reach``, ``doc/failures.md``).
   * - R4-5
     - major
     - With extraction, samples, faults and the 5-run trim the sign-off run nears 180 to 235
       core-minutes, past CI's time on 2 cores.
     - The trim's 3-run predictor; start-up recorded as CPU; faults aimed at short benches.
     - The README's CPU table and the run's total core-minutes.
     - fixed: the trim is the engine on the model with one confirming stack run; the model-moving fault aims at iip3 (three model runs), not at irr's 30 samples; the model's node current is guessed by a short run and model_im3 runs at reltol 1e-3 (``doc/failures.md``, "Run time"). The whole ``.ci/run`` of 6e00af6 took 191 core-minutes against the plan's 200 (README's CPU table).
   * - R5-1
     - major
     - The gain boost buys nothing for its 72 uA (13 % of the power): R_in 240 against 283 ohm
       and nf 5.52 against 5.46 dB with the boost in and out at tt; its gain on vg1 is 0.3 at
       60 deg off inversion.
     - Less capacitance on vg1 or more g_m per uA; the boost's row is the nf that it buys.
     - Project row ``boost_nf`` (command bench ``boost_nf``: the boost bench with the boost in
       and out, nf out minus nf in, at least 0.3 dB) at the three corners; three attempts in
       ``doc/failures.md``.
     - open, pending ``jamix:spec:boost_nf``: -0.06, -0.01 and -0.11 dB at tt, ss_cold and ff_hot (boost_nf); three attempts (R_L from 65 ohm to open, MN at half width, C1 at 0.5 pF) reach -0.04 dB at best (``doc/failures.md``, "Fourth stage", item 1).
   * - R5-2
     - major
     - Image rejection at ff_hot: 5.65 dB on transistors and 5.39 dB on the model at the
       trimmed code 0; the weak-inversion cross pairs lose g_c as T rises on constant tails.
     - The cross pairs' tails partly proportional to absolute temperature from ``bias_gen``
       (``ib_ct``), the bleeders on the constant current (``ib_cp``).
     - Project row ``irr_corners`` (the model's irr at every corner without mismatch, at least
       6 dB); ``loop`` at every corner and crossing; ``make stack-codes``, ``make crossings``.
     - fixed: 60 % of the tails' current from a weak-inversion beta multiplier on an rppd in ``bias_gen``, 40 % constant, the diode base at 13 units; the model's irr 7.52, 8.83 and 6.12 dB at tt, ss_cold and ff_hot (irr_corners, README run), 6.21 dB worst of 30 samples (irr); g_c 0.519 mS at ff_hot against 0.501 at tt; the cross loop 45.9 deg worst at the corners and 48.2 deg at the crossings (loop); load_headroom 0.4965 V at ss_cold; start-up 695.7 ns worst, 717.8 ns at the crossings. Thin: 0.12 dB of image rejection and 0.9 deg of loop margin at ff_hot.
   * - R5-3
     - major
     - The model's IIP3 is optimistic against the transistors' two-tone (ss_cold code 7:
       -10.7 against -9.45 dBm; tt: -10.42 against -7.49 dBm).
     - The model takes the IF nodes' nonlinearity from its block benches (the plan's fifth stage).
     - The transistor two-tone at tt and ss_cold (``make two-tone``) with the model's iip3
       beside it, within 1 dB at both.
     - fixed: the model carries the IF nodes' common mode (the core's rectified current, the nodes' common-mode admittance, the slopes of the core's transfer and of g_L and g_c in it) with the core's own cubic and the load's at every code; the transistor two-tone at the model's codes reads -10.28 dBm at tt (code 3) and -11.28 dBm at ss_cold (code 5), the model -9.84 and -10.85 dBm: 0.44 and 0.43 dB (``make two-tone`` on 70926f3, the model in the ``.ci/run`` of 70926f3 and again of 3f305a2, whose model takes the nodes' own pole into the rectified current's lag; on 325ac5a and 6a6dd84 the same two-tone and -9.85 and -10.86 dBm).
   * - R5-4
     - minor
     - Power printed at tt alone; 794.7 uW at ff_hot at code 0.
     - The datasheet prints the trim's power at every corner beside the row, as a record.
     - ``analysis/results.py`` (the datasheet's records).
     - fixed: the datasheet's records print the trim's power at tt, ss_cold and ff_hot beside the row, and the receiver's power on both pins.
   * - R5-5
     - major
     - No image rejection to speak of for a low-IF receiver: 6.5 dB worst of 30 samples,
       5.4 dB at ff_hot.
     - The IF chain: a current-mode biquad a channel and a three-stage RC-CR polyphase filter
       outside the stack, on their own supply and current.
     - Rows ``if_irr`` (three corners), ``if_irr_mm`` (30 samples at tt), ``if_adjacent``,
       ``if_alternate`` (``if_ac``); ``make rx-chain`` (whole receiver at tt, steady window);
       planted fault ``ppf_phases_swapped`` caught by ``if_irr``.
     - fixed: the image rejection of load and chain over -1 to -3 MHz is 36.4 dB worst at the corners (if_ac, ff_hot), 30.6 dB worst of 30 samples at tt (if_irr_mm) and 34.4 dB worst at the crossings; the planted fault ``ppf_phases_swapped`` is caught by if_irr (README run); the whole-receiver record at tt is in the README (``make rx-chain``).
   * - R6-1
     - blocker
     - The chain on the macro's one supply lands in the locked power row (about 895 uW); in
       power-down every bench draws the 10 uA reference.
     - The chain on its own supply pin vdd_if in its own level (``if_chain`` in ``jamix_top``);
       ``jamix_rx``'s rows unchanged; both pins' power printed as a record.
     - ``power`` and ``op_power`` unchanged; ``if_power`` on vdd_if (tt); ``stack`` prints
       ``power_if_uw`` and ``rx_power_uw``; the power-down bench in the fifth stage.
     - fixed: ``jamix_top`` holds ``jamix_rx`` on vdd and ``if_chain`` on vdd_if; power and op_power measure the front end as before; the stack prints both pins. The power-down bench ``pd_current`` sums both pins with the bench reference a mirror that pd turns off: 0.26, 0.09 and 1.88 uA at tt, ss_cold and ff_hot (commit f9b8312; rows pd_current and pd_current_hot).
   * - R6-2
     - major
     - The 7 nV/sqrt(Hz) budget cannot be met at the budgeted current: the input pair alone is
       6.6 nV at 27 C and 7.5 nV at 70 C.
     - ``if_noise`` at most 12 nV/sqrt(Hz) at every corner, every contributor counted.
     - ``if_noise`` at three corners (shares by block, ``analysis/if_noise_post.py``).
     - fixed: 7.1 to 11.1 nV/sqrt(Hz) at the corners and 11.15 at the crossings (if_noise, README run; referred through the chain's gain for the wanted +IF signal; twice that referred to the I pair alone, a printed record).
   * - R6-3
     - blocker
     - Tails proportional to T through ib_cp move the bleeders too (headroom 0.484 V at
       ss_cold); g_c fully restored costs the cross loop (43.8 deg); the chain's AC-coupled
       input drops the benches' 150 kohm; the tails buy only about 0.4 dB of reach.
     - Only the tails take the temperature-proportional current; the chain's input presents
       about 150 kohm across each pair; trim reach from G_m or pending.
     - ``irr_corners``, ``load_headroom``, ``stability`` at every corner; ``make crossings``;
       ``if_ac`` prints the chain's input resistance and capacitance (row ``if_input_c``);
       trim_reach's third attempt in ``doc/failures.md``.
     - fixed in part: only the tails take the temperature-proportional share; load_headroom 0.4965 V at ss_cold, 0.5013 V at the crossings; the chain's input presents 139 to 176 kohm across a pair and at most 0.499 pF a node at the corners (if_ac), 0.5004 pF at the ff_lv_hot crossing (pending ``if_input_c_ff_lv_hot``); the cross loop as in R5-2. trim_reach's third attempt (G_m) reached +0.53 dB of 1.45 and is not kept (pending ``trim_reach``).
   * - R6-4
     - major
     - The AC-coupled chain cannot settle within 1 us, and on vdd it would move the locked
       start-up row's supply measure.
     - The chain's own settling row, at most 5 us from its supply ramp, coupling tau at least
       0.45 us, its supply outside the start-up measure.
     - ``if_settle`` on a chain-only deck at three corners.
     - fixed: coupling tau 1.0 to 1.2 us; the chain settles within 4.2 us of its supply ramp at the corners (if_settle) and, woken with the load's outputs from their power-down level, within 1.5, 2.6 and 1.1 us of pd's fall at tt, ss_cold and ff_hot (wake_chain, commit 30df28a).
   * - R6-5
     - major
     - The whole circuit must run in ngspice at every corner; a tt record does not do it for the
       chain, and the chain in every deck costs about 45 core-minutes.
     - The chain in the stack deck only (``rx_function``), its settling on a chain-only deck;
       each new bench's CPU measured.
     - ``rx_function`` at three corners; the README's CPU table.
     - open in part: the stack deck holds ``jamix_top`` at every corner; rx_function, 22.8 dB at ss_cold in that stage, is met at every corner from the four-phase start (R7-1); the CPU of each new bench is in the README; the whole ``.ci/run`` took 282 core-minutes, 74.9 minutes beside other runs; with the wake decks and the model's chain and IF nodes the whole ``.ci/run`` alone took 83.1 minutes and 412 core-minutes (rows 2,880 s, faults 1,989 s; ``.ci/run`` of 3f305a2); on a machine about 1.9 times slower, with the commands' run cache and the stack and startup commands, 85.0 minutes and 651 core-minutes (rows 4,862 s, faults 207 s; ``.ci/run`` of 28c17b3), above the 60 minutes asked (pending ``ci_time``).
   * - R6-6
     - major
     - A narrower M1 needs its own bias diode, which costs about 10 % of branch current a
       sigma; the other levers give about 1.2 times on R_in, not 1.4.
     - The boost's row is the nf that it buys (at least 0.3 dB at every corner); a narrower M1
       only with a bias that keeps branch_balance_mm and t0_offset.
     - ``boost_nf`` at three corners; ``branch_balance_mm`` and ``t0_offset`` at 30 samples.
     - open with R5-1: no narrower M1 was taken; branch_balance_mm and t0_offset keep their rows (2.91 % and 20.6 mV worst of 30, lna_boost).
   * - R7-1
     - major
     - rx_function read the chain recovering from the stack deck's start: with lo_0 held high at
       the operating point the load's pairs started at 0.42 and 1.20 V and stepped to 0.61 V;
       22.8 dB at ss_cold against about 36 dB steady.
     - The stack deck's first LO period with all four phases high (DR13's current path kept);
       every bench and command that reads the deck, and the model's start state, take it;
       t0_offset reads the offset of that start.
     - ``rx_function`` at every corner; the function rows, the trim's confirmation,
       ``model_agreement``, ``t0_offset`` (30 samples), stack-codes and two-tone on the new start.
     - fixed: rx_function and t0_offset met (README run; t0_offset was 20.6 mV worst of 30 with LO
       0 held); ``make two-tone`` and ``make rx-chain`` take the same start.
   * - R7-2
     - major
     - The receiver's image rejection on transistors (25.6 and 26.5 dB) was the same start, read
       in a window the filters' onset transients fill.
     - Image rejection read from the four-phase start in a steady window of at least two IF
       periods.
     - ``make rx-chain``: both tones, 1 to 2 us, the load's I/Q balance and the chain's supply
       current at the window's ends.
     - fixed: 47.4 dB (I) and 53.0 dB (Q) at tt, code 3, over 1 to 2 us; the load's I/Q balance
       -0.003 dB and -89.93 deg (``make rx-chain`` on commit bfde9be, README).
   * - R7-3
     - major
     - if_adjacent read 17.78 dB at the ff_cold crossing: f_0 on constant currents rises with fast
       devices and cold.
     - The plan's bias options were tried: a current proportional to T/R is 1.01 of typical at
       ff_cold (fast, cold and bcs), and a copy of the multiplier made the chain's current 1.15
       and 0.67 of typical at ff_cold and ss_cold; neither was taken (``doc/failures.md``, fifth
       stage, chain item 6). c1 about 10 % larger instead.
     - ``if_ac`` at every corner and the five crossings.
     - fixed: if_adjacent 21.34 dB at ff_cold and at least 24.4 dB elsewhere (if_ac, crossings,
       branch ``chain``'s runs); the corners in the README run.
   * - R7-4
     - major
     - Six rows within 7 % of their limits before drawing.
     - Margins of 3 deg, 0.5 dB, 1 dB, 10 uW, 0.05 pF and 1 nV/sqrt(Hz), or a failures note.
     - The rows at every corner; the crossings for the loop and the chain.
     - fixed at the corners: loop 48.08 deg at ff_hot, irr_corners 6.73 dB, if_irr_mm 32.7 dB,
       if_power 231.7 uW, if_input_c 0.439 pF, if_noise 10.53 nV/sqrt(Hz) (README run). At the
       crossings if_noise reads 11.80 at ss_hot (trades against if_adjacent) and the loop 49.65
       deg at ff_lv_hot; branch_balance_mm is left 2.99 % against 3 % by the load's change
       (``doc/failures.md``, fifth stage).
   * - R7-5
     - minor
     - bias_gen's temperature-proportional copy at 0.8 V against 0.2 V of V_DS: DIBL sets the
       ratio.
     - XMNo cascoded (XMNc on a diode stacked on XMNa); ib_ct re-centred.
     - ``loop`` prints ib_ct's and a tail's current at every corner; the crossings.
     - fixed: 4.40, 5.00, 6.00 uA at ss_cold, tt, ff_hot; 4.98 to 5.84 uA at the crossings
       (loop, branch ``bias``'s runs); ss_cold 1.1 % above the plan's 4.35 uA.
   * - R7-6
     - minor
     - The plots printed a path of the machine; if_biquad.sp.orig committed.
     - Captions name the command and the commit; the stray file removed; matplotlib with the
       datasheet in the sixth stage.
     - ``make plots`` and ``make model-plots``.
     - fixed in part: captions and file; the plots stay on the KLayout canvas until the sixth
       stage's datasheet.
   * - R7-7
     - major
     - The chain's supply current in the receiver moved for microseconds (219, 233, 213 uA) and
       ended above its chain-only figure.
     - Cause shown: the input pair's tail in triode gave the chain 1.1 uA a mV of its gates'
       common mode, and the 23 mV step of the load's common mode from the operating point relaxed
       with the coupling's tau (a chain-only replay of the load's recorded outputs reproduced it
       within 0.1 uA). Fix: a saturated tail from its own diode, the gates' and the coupling
       resistors' references on replicas of their own (0.13 uA a mV at tt).
     - ``make rx-long`` (6 us, each pin's current a microsecond at a time); ``if_settle_cm`` (a
       0.45 V common-mode step both ways, at most 5 us).
     - fixed: over 6 us at tt the chain draws 195.3 to 193.7 uA a microsecond (its operating point
       193.1 uA), 232.5 uW in the last microsecond against if_power's 231.7 uW (``make rx-long`` on
       commit f578da3, README); if_settle_cm at most 2.71 us (README run).
   * - R8-1
     - major
     - The couplings' charge moves on every power-down edge (about 30 uA on vdd, tau 1 us).
     - pd_current on jamix_top with its operating point taken in power-down; the entry charge as
       a record.
     - The power-down rows.
     - fixed in the benches: pd_current's operating point is taken in power-down on jamix_top; ``make pd-entry`` records the entry at tt and ff_hot (entry charge 20.2 and 21.6 pC; 3.2 and 5.8 uA 1 us after pd's rise). The tail falls as 1/t (the load's diodes recharge the couplings near zero current), not with tau 1 us: 1.87 uA at tt and 3.77 uA at ff_hot 5 us after pd's rise, so the time under 1 uA lies beyond the record (``doc/failures.md``).
   * - R8-2
     - major
     - The start-up deck grown for a pd pulse would take about 34 minutes alone.
     - The ramp deck and a wake deck side by side; faults aimed at short decks; the chain in the
       model characterised once a corner.
     - The whole ``.ci/run`` measured, rows and faults apart.
     - in part: the ramp deck (1.3 us, 858 to 990 s) and the wake deck (1.6 us, 1,106 to 1,447 s on a shared machine) run side by side; the power-down fault is aimed at the 25 ns pd_current deck and the multiplier's at bias_wake; the chain in the model is characterised once a corner (a mismatch sample adds about 2.4 s of ngspice). The whole ``.ci/run`` measured alone on a clean clone of 3f305a2 (``/usr/bin/time``): 4,985 s, 412 core-minutes, the rows 2,880 s and the faults 1,989 s (cd_width_slip runs the model command at three corners one after another, its ngspice runs three at a time). The two decks now run side by side in one command (startup), so that the wake starts with the first runs, and a fault reruns only the runs that use its cell (run cache): the ``.ci/run`` of 28c17b3 on a machine about 1.9 times slower, 5,097 s, the rows 4,862 s and the faults 207 s; above the plan's 60 minutes, pending ``ci_time``.
   * - R8-3
     - major
     - Drawing cp_load multiplies its devices and the long decks' CPU.
     - Fewer, wider fingers; the long decks' CPU measured on the extracted load first.
     - stack and startup at ss_cold on the extracted load and bias.
     - open: the sixth stage (pending ``drawn_load_bias_ppf``).
   * - R8-4
     - major
     - The multiplier's start-up is never shown: its dead state settles like a live one.
     - The tails' bias against an operating point at full supply in the start-up deck; a planted
       fault with the start-up device's gate on vss.
     - ``bias_start`` (start-up deck) and ``bias_wake`` (the multiplier released from its held
       dead state) at every corner; fault ``ptat_startup_off``.
     - fixed, with a change: the supply ramp starts the multiplier without its start-up device
       (its zero state is unstable), so the fault passes bias_start and is caught by bias_wake
       (50.2 mV at tt against 15 mV); bias_start and bias_wake met at every corner (README run).
       The chain's bias is not self-biased, so no vdd_if check is added.
   * - R8-5
     - minor
     - if_input_c left out the couplings' bottom plates (about 0.1 pF a gate).
     - The plates in if_biquad's wire loads, and the gate node's capacitance cut.
     - ``if_ac`` at every corner and the crossings.
     - fixed: the input pair at W/L 96 and L 0.5u; if_input_c 0.439 pF at ff_hot and 0.440 pF at
       ff_lv_hot, traded against if_noise (``doc/failures.md``).
   * - R8-6
     - minor
     - A resistor reference from vdd spreads the bias 0.66 to 1.37 times.
     - The benches' reference as a mirror that pd turns off.
     - The start-up deck's current against the stack's.
     - fixed: every power-down deck (pd_current, startup, wake, wake_chain) takes the bench reference as a mirror on vdd behind a switch that pd opens; the start-up deck's supply current at the end of its ramp is within 0.25, 0.58 and 0.24 % of the stack's at tt, ss_cold and ff_hot (commit 30df28a).
