# jamix

jamix is a 2.44 GHz IEEE 802.15.4 receiver for a wearable biosignal patch: a hard macro on IHP
SG13G2 (sg13_lv MOS, cap_cmim, rppd; 1.14 to 1.26 V, 0 to 70 C). A single-ended 50 ohm antenna
port goes to differential I and Q outputs at a 2 MHz low IF. The receiver (`jamix_top`) has two
parts on two supply pins. The front end (`jamix_rx`, on vdd) is a current-reuse stack: a
common-gate/common-source balun-LNA with an AC-coupled gain-boost inverter, I/Q double-balanced
passive mixers on a 4-phase 25 % LO, and a complex-pole load (trimmed diode segments and I/Q
cross-coupled PMOS pairs) that filters blockers while they are still currents; it gives at least
18 dB of conversion gain after a 4-bit production gain trim for at most 760 uW at typical. The IF
chain (`if_chain`, on vdd_if) takes the load's two pairs through a current-mode biquad a channel
and a three-stage RC-CR polyphase filter to output buffers: it adds gain, third-order channel
selection and the image rejection that a low-IF receiver needs. The technique follows "A 2.4 GHz
ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm
CMOS" (IEEE Journal of Solid-State Circuits, 2014), sections II and III.

The whole receiver is transistors in ngspice and converts at all three corners. The
balun-LNA, gain boost and mixer quads are drawn as one core (`layout/blixer_core.tcl`, Magic on
the kit's generators, 173 x 82 um) that passes DRC and LVS; every bench that instantiates the
core simulates its extracted netlist (capacitance). A real-number SystemVerilog model of the front
end (`model/jamix_rx.sv`) takes its parameters from block benches simulated at the run's corner
and seed; the 4-bit trim engine (`rtl/trim_sar.sv`) runs on that model, its code is confirmed on
transistors, and the engine goes through the kit's stock OpenROAD flow. The datasheet
(`doc/datasheet.md`) lists every figure with its corner, trim state and source. `signoff` is the
project's sign-off command; only SIGNOFF PASS is signed off, and what is not met yet stands in
`signoff/pending`.

![blixer_core layout](doc/blixer_core_layout.png)

## Block diagram

```
 bench: 50R port -- Lbond 1.5n -- rf_in               LO 0/90/180/270 (bench: 50R, 25 %, 30 ps edges)
                                   |                                   |
 rf_in --+-- C_M --+-- vin --+--------------> M1 CG (source) -- lna_p --+   +------------+  out_ip/out_in
         |         |         |                 ^ gate (AC-coupled)      +-->| iq_mixer   |-> out_qp/out_qn --+
        C_p     coil_lm      +-> gain_boost ---+ (inverting: gm-boost)      | 8 NMOS DBM |        |          |
         |     4.16n, Q=8    |                                          +-->|            |     cp_load: diode segments (code),
        vss        |         +-- C2 --> M2 CS (gate) ------- lna_n -----+   +------------+     C_d across each pair, tail-fed
                  vss                                                                          PMOS pairs Q->I and I->Q
 iref --> bias_gen --> ib_lna, ib_gb, ib_cp (bleeders), ib_ct (cross-pair tails), ib_if (the chain)
 code[3:0] --> cp_load (default 8) <-- trim_sar (req / cmp_valid / cmp from the tester)
 ........................................................................ jamix_rx on vdd | if_chain on vdd_if
 out_ip/in --AC--> if_biquad (I) --+                                                       |
                                   +--> ppf: 3 stages RC-CR, 4 phases --> if_buf --> if_ip/in, if_qp/qn --> next stage
 out_qp/qn --AC--> if_biquad (Q) --+                                                 (0.5 pF a pin, 150 kohm a pair)
```

Cells, one file each in `circuit/`: `coil_lm`, `match_net`, `balun_lna`, `gain_boost`,
`iq_mixer`, `cp_load`, `bias_gen`, `if_biquad`, `ppf`, `if_buf`; levels `blixer_core` (the drawn
core: balun_lna, gain_boost, iq_mixer), `jamix_rx` (the front end and its pins), `if_chain` (two
if_biquads, the ppf, the buffers and their bias mirror) and `jamix_top` (the receiver);
`core_wires`, the drawn core's extracted wiring on its inner nets for benches that cut them.

## Ports

The receiver, `jamix_top`:

| port | dir | what |
|---|---|---|
| rf_in | in | antenna port, single-ended 50 ohm, through the bondpad (bench: 1.5 nH bondwire) |
| lo_0, lo_90, lo_180, lo_270 | in | 4-phase 25 % LO at 2.44 GHz, 0 to vdd (bench: 50 ohm sources, 30 ps edges) |
| if_ip, if_in, if_qp, if_qn | out | IF outputs, differential I and Q at 2 MHz, each loaded by the next stage (0.5 pF to vss a pin, 150 kohm across each pair) |
| out_ip, out_in, out_qp, out_qn | out | the load's pairs, the chain's inputs, brought out for test |
| code0..code3 | in | load trim code, CMOS levels; default 8 (1000b), set by trim_sar |
| iref | in | bias reference, 10 uA into the pin; the source must stop in power-down (the pin is then held at vss) |
| pd | in | power-down, CMOS levels: high turns bias_gen, the gain boost and the IF chain off; low wakes them |
| vdd | supply | the front end, 1.14 to 1.26 V |
| vdd_if | supply | the IF chain, 1.14 to 1.26 V |
| vss | supply | ground |

In power-down (pd high; the LO may keep running and the trim code keeps its value) the outputs
rest at these levels (operating point with pd high, pd_current deck, commit f9b8312):

| port | tt | ss_cold | ff_hot | drive |
|---|---|---|---|---|
| out_ip, out_in, out_qp, out_qn | 1.191 V | 1.135 V | 1.243 V | the load's pmos diodes with no current, near vdd |
| if_ip, if_in, if_qp, if_qn | 1.107 V | 1.036 V | 1.174 V | the buffers' followers with their sinks off: high impedance, about 0.1 V under vdd_if |
| iref | 0.3 uV | 0.04 uV | 4.3 uV | held at vss by bias_gen |

Power-down holds every mirror gate at its rail through switches of W 1 um, L 0.5 um driven by pd
and a minimum inverter on each supply: bias_gen pulls iref, the LNA's bias diode, the
temperature-proportional multiplier's nb and ncg and its start-up node to vss, and its pmos
mirror's gate, the multiplier's pb and the bias lines of the boost, the tails and the bleeders to
vdd; the chain pulls its mirror's gate to vdd_if and each block's bias diode to vss, and each
biquad holds its pmos gates at vdd_if and m1's gates at vss (without these, node b floats up at
ff_hot and m1 conducts from the output resistors: `doc/failures.md`). The benches' reference is a
bench mirror on vdd that pd switches off (R6-1, R8-6). The supply current in power-down is the
row pd_current (both pins summed, LO running: 0.26 uA at tt, 0.09 uA at ss_cold and 1.88 uA at
ff_hot, pd_current, commit f9b8312).

The front end, `jamix_rx`, has the same pins less the IF outputs and vdd_if, plus `ib_if`, a
5 uA sink from bias_gen that biases the chain (open where a bench holds the front end alone).
Its benches are those of the specification's rows; with the chain absent, each output pair is
loaded by the next stage that the chain's input presents (0.5 pF a node, 150 kohm a pair).

trim_sar (`rtl/trim_sar.sv`, `doc/trim_sar.md`): clk, rst_n, start, cmp_valid, cmp (1 = gain above
20 dB, from the production tester), code[3:0], req, busy, done.

## Results

The drawn core alone (`signoff run signoff/blixer_core.toml`, in the same `.ci/run`): SIGNOFF
PASS, DRC clean, LVS match (38 devices, 13 ports), drain_loss (omega R_sw C of the LNA drain
nets) 0.20 to 0.52 against 0.75, drain_balance 3.8 % against 5 %, the planted layout fault
caught by LVS. Extracted wiring: lna_p 52.4 fF, lna_n 52.9 fF, vin 88.8 fF, vg1 31.4 fF.

<!-- results:begin -->
Generated by `python3 -m analysis.results` from the run `signoff run signoff/jamix.toml` of 2026-12-24 inside `.ci/run` on a clean clone of commit 3f305a2, alone on this 8-core machine (rows 2,880 s, faults 1,989 s, the whole `.ci/run` 4,985 s); the datasheet's records (make two-tone, make pd-entry, make boost, make rx-noise) were made on commit 70926f3, whose circuits, benches and model are those of 3f305a2 (verdict: OPEN). Do not edit by hand.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| startup | <= 1000 ns | 821.1 ns | ss_cold | extracted layout | pass |
| stability | >= 45 deg | 48.2 deg | ff_hot | schematic | pass |
| function_corners | >= 15 dB | 18.78 dB | ff_hot | extracted layout | pass |
| function_typ | >= 18 dB | 19.22 dB | tt | extracted layout | pass |
| s11 | <= -10 dB | -17.75 dB | ff_hot | extracted layout | pass |
| gain | >= 18 dB | 20.3 dB | ss_cold | extracted layout | pass |
| nf | <= 7 dB | 6.076 dB | ff_hot | extracted layout | pass |
| iip3 | >= -15 dBm | -10.85 dBm | ss_cold | model (block benches, core extracted) | pass |
| irr | >= 6 dB | 6.982 dB | tt sample 21 | model (block benches, core extracted) | pass |
| power | <= 760 uW | 659.2 uW | tt; vdd alone (jamix_rx); both pins 893.3 uW at code 8 | extracted layout | pass |
| s11_bondwire | <= -10 dB | -11.35 dB | ff_hot lbond=2.5n | extracted layout | stretch: met |
| nf_stretch | <= 5.5 dB | 6.076 dB | ff_hot | extracted layout | stretch: missed |
| model_agreement | <= 1 dB | 0.4125 dB | ff_hot | model against extracted layout | pass |
| sar_landing | <= 1.5 dB | 0.1567 dB | ff_hot | model | pass |
| sar_bench | <= 0 | 0 | tt | RTL and model (Icarus) | pass |
| sar_reset | <= 0 | 0 | tt | RTL (Icarus) | pass |
| flow_route | <= 0 | 0 | tt | routed trim_sar (stock OpenROAD flow) | pass |
| flow_setup | >= 0 ns | 14.58 ns | tt | routed trim_sar (stock OpenROAD flow) | pass |
| flow_hold | >= 0 ns | 0.124 ns | tt | routed trim_sar (stock OpenROAD flow) | pass |
| wake_front | <= 1000 ns | 631.4 ns | ss_cold | extracted layout | pass |
| bias_start_wake | <= 15 mV | 1.034 mV | ff_hot | extracted layout | pass |
| wake_chain | <= 5000 ns | 2584 ns | ss_cold | schematic | pass |
| lna_polarity | <= 15 deg | 4.931 deg | ss_cold | schematic | pass |
| inverter_current | <= 80 uA | 77.35 uA | ff_hot | schematic | pass |
| branch_balance | <= 3 % | 1.053 % | ff_hot | schematic | pass |
| mixer_in_loss | >= -2 dB | -0.5684 dB | ss_cold | schematic | pass |
| load_headroom | >= 0.49 V | 0.5067 V | ss_cold | schematic | pass |
| trim_step | <= 0.75 dB | 0.4752 dB | ss_cold | schematic | pass |
| cm_conductance | >= 0 mS | 0.3695 mS | ff_hot | schematic | pass |
| cm_loop | <= 1 | 0.02264 | ff_hot | schematic | pass |
| loop_bias | <= 10 % | 2.925 % | ff_hot | schematic | pass |
| stack_op_current | <= 10 % | 7.81 % | ss_cold | extracted layout | pass |
| stack_cm_split | <= 20 mV | 0.9744 mV | tt | extracted layout | pass |
| startup_cm_split | <= 20 mV | 0.7314 mV | ss_cold | extracted layout | pass |
| bias_start | <= 15 mV | 2.173 mV | tt | extracted layout | pass |
| bias_wake | <= 15 mV | 5.772e-05 mV | tt | schematic | pass |
| load_irr | >= 6 dB | 7.801 dB | tt sample 18 | schematic | pass |
| load_iq_gain | <= 5 % | 0.2627 % | tt sample 12 | schematic | pass |
| load_iq_phase | <= 3 deg | 0.1434 deg | tt sample 26 | schematic | pass |
| load_pole_centre | >= 1.6 and <= 2.45 MHz | 2.211 MHz | tt sample 4 | schematic | pass |
| op_power | <= 714 uW | 676.7 uW | tt sample 9 | schematic | pass |
| branch_balance_mm | <= 3 % | 2.991 % | tt sample 10 | schematic | pass |
| t0_offset | >= -30 and <= 30 mV | 6.091 mV | tt sample 30 | schematic | pass |
| mixer_quad_balance | <= 0.4 dB | 0.1825 dB | tt sample 4 | schematic | pass |
| irr_corners | >= 6 dB | 6.714 dB | ff_hot | model (block benches, core extracted) | pass |
| model_chain | <= 1 dB | 0.2963 dB | tt | extracted layout | pass |
| boost_nf | >= 0.3 dB | -0.112 dB | ff_hot | schematic | pending |
| rx_function | >= 27 dB | 31.66 dB | ff_hot | extracted layout | pass |
| if_gain | >= 12 dB | 14.74 dB | ff_hot | schematic (load and chain; the core's IF admittance from the extracted core) | pass |
| if_irr | >= 30 dB | 36.55 dB | ff_hot | schematic (load and chain; the core's IF admittance from the extracted core) | pass |
| if_irr_mm | >= 30 dB | 30.87 dB | tt sample 3 | schematic (load and chain; the core's IF admittance from the extracted core) | pass |
| if_adjacent | >= 20 dB | 25.37 dB | ff_hot | schematic (load and chain; the core's IF admittance from the extracted core) | pass |
| if_alternate | >= 30 dB | 40.87 dB | ff_hot | schematic (load and chain; the core's IF admittance from the extracted core) | pass |
| if_power | <= 250 uW | 231.7 uW | tt | schematic | pass |
| if_input_c | <= 0.5 pF | 0.4387 pF | ff_hot | schematic | pass |
| if_noise | <= 12 nV/sqrt(Hz) | 10.54 nV/sqrt(Hz) | ff_hot | schematic | pass |
| if_settle | <= 5000 ns | 3189 ns | ss_cold | schematic | pass |
| if_settle_cm | <= 5000 ns | 2709 ns | ss_cold dv=0.45 | schematic | pass |
| if_stability | >= 45 deg | 53.45 deg | tt | schematic (biquad alone) | pass |
| pd_current | <= 1 uA | 0.2564 uA | tt | extracted layout | pass |
| pd_current_hot | <= 5 uA | 1.881 uA | ff_hot | extracted layout | pass |
<!-- results:end -->

The datasheet (`doc/datasheet.md`, generated with the table above from the same run and the
records below) gives every row at each corner with its trim state and source, and its plots.

The IF chain in the README run (if_ac, if_noise, if_loop, if_settle, if_settle_cm at the three
corners, the load and the core's IF admittance before it): gain 14.7 to 16.5 dB (chain alone at
+2 MHz), image rejection of load and chain over -1 to -3 MHz 36.5 dB worst at the corners and
30.9 dB worst of 30 samples at tt (sample 3), adjacent channel 25.4 dB worst (+7 MHz at ff_hot), alternate
40.9 dB worst, input-referred noise 7.8 to 10.5 nV/sqrt(Hz), 231.7 uW on vdd_if at tt, its
biquad's loops at 53.4 deg or more, settled from its supply ramp within 3.2 us and from a 0.45 V
common-mode step at its inputs within 2.7 us. Its input presents 140 to 169 kohm across a pair
and at most 0.439 pF a node, the couplings' bottom plates included (if_ac; the front end's
benches load each pair with 150 kohm and 0.5 pF). The whole receiver in the stack deck from its
four-phase start (rx_function, 200 to 600 ns): 33.0, 32.8 and 31.7 dB at tt, ss_cold and ff_hot at
the chain's output. The receiver draws 893 uW on both pins at tt (658.9 uW on vdd, 234.4 uW on
vdd_if; stack, code 8). The gain boost buys -0.11 to -0.01 dB of nf (boost_nf, out of reach with
three recorded attempts).

![IF response of load and chain](doc/if_chain_response.png)

The whole receiver at tt in a steady window (`make rx-chain` in a clean worktree of commit
bfde9be, the circuits of that commit's `.ci/run`; its post read with the window's end mended in the next
commit): the trim at tt gave code 3; the stack with the IF chain from the deck's four-phase
start, 2 us, tones at LO+2 and LO-2 MHz, fitted at 2 MHz over 1 to 2 us (two IF periods),
extracted core. Gain against EMF/2 and image rejection (the LO+2 MHz tone's gain over the LO-2 MHz
tone's):

| output | tone at LO+2 MHz | tone at LO-2 MHz | image rejection |
|---|---|---|---|
| load, I pair | 20.82 dB | 12.58 dB | 8.25 dB |
| load, Q pair | 20.82 dB | 12.54 dB | 8.29 dB |
| chain, I output | 37.01 dB | -10.40 dB | 47.41 dB |
| chain, Q output | 37.02 dB | -15.99 dB | 53.01 dB |

The load's I/Q balance there is -0.003 dB and -89.93 deg, and the chain's supply current reads
194.9 uA at the window's start and 194.6 uA at its end. The receiver rejects the image by 47.4 dB
on transistors at tt, over if_irr's 30 dB (rx_irr_transistors closed); the 25.6 dB of the
previous stage was the deck's start.

The receiver for 6 us at tt (`make rx-long`, R7-7, on commit f578da3: the chain as in the `.ci/run` of bfde9be
without its junction areas, bias_gen with its cascode, the load before its last change):
the chain's supply current a microsecond at a time is 195.3, 194.7, 194.4, 194.1, 193.9 and
193.7 uA (if_ac's operating point 193.1 uA), and the front end's 548.2 uA within 0.1 uA
throughout; over the last microsecond vdd draws 657.8 uW, vdd_if 232.5 uW (if_power: 231.7 uW)
and the chain gives 35.7 dB. The chain's output common modes rise 6 mV over the run (0.391 to
0.397 V) and its current still falls 0.17 uA in the last microsecond, a tail of about 3.5 us
that leaves if_power 0.8 uW from its settled value. Before the repair the same current moved
207, 225, 233, 220 and 213 uA at 0, 50 ns, 0.2, 1 and 1.95 us (`doc/failures.md`, fifth stage).

Wake-up from power-down (startup, wake and wake_chain at the three corners in the `.ci/run` of 3f305a2;
the same figures in that of 70926f3 and the decks' runs on commit 30df28a). The ramp deck, the supply ramp alone in
a 1.3 us run with the bench reference (R8-2, R8-6): startup 753, 821 and 656 ns at tt, ss_cold
and ff_hot, bias_start 2.17, 0.10 and 0.08 mV, and vdd's current at the end 547.7, 468.4 and
646.7 uA, within 0.6 % of the stack's (549.1, 471.1 and 648.0 uA). The front end woken from a
running operating point, pd high from 50 to 500 ns: wake_front 581, 631 and 539 ns after pd's
fall, bias_start_wake 0.53, 0.66 and 1.03 mV (a 1.6 us run); vdd draws 0.25, 0.14 and 1.02 uA in
power-down (the front end alone, LO running; read on commit 30df28a). The tails' bias itself
comes within 5 mV of its operating point 743 to 828 ns after pd's fall (the multiplier's start
from its held state), which the supply-current measure does not see. The chain woken with the
load's outputs falling from their power-down level (1.05, 0.97 and 1.14 V) to their running level
(0.63, 0.51 and 0.77 V): wake_chain 1527, 2584 and 1061 ns; vdd_if's current at 6 us 0.5 %,
2.0 % and 0.0 % under the running operating point (the chain's common-mode tail at ss_cold).

Entering power-down (`make pd-entry`, `build/pd-entry/record.txt`, on commit 70926f3 as on f9b8312,
the same figures: jamix_top from
the running state, pd rising at 50 ns, 5 us, LO running, vdd and vdd_if summed over 4 LO periods):

| after pd's rise | 0.25 us | 0.5 us | 1 us | 2 us | 3 us | 4.75 us | entry charge above the last 200 ns |
|---|---|---|---|---|---|---|---|
| tt | 9.59 uA | 4.69 uA | 3.23 uA | 2.74 uA | 2.37 uA | 1.89 uA | 20.2 pC |
| ff_hot | 8.94 uA | 6.63 uA | 5.80 uA | 5.04 uA | 4.48 uA | 3.80 uA | 21.6 pC |

The current falls under 5 uA 0.47 us (tt) and 2.06 us (ff_hot) after pd's rise; it does not fall
under 1 uA within the 5 us record at either corner. The settled power-down current is pd_current's
(0.26 uA at tt, 1.88 uA at ff_hot): the tail is the couplings' 13.5 pF recharging through the
load's diodes near zero current, a 1/t decay rather than R8-1's exponential (`doc/failures.md`).

## Model and trim

The model (`model/jamix_rx.sv`) is the receiver on the complex envelope about the LO: the
balun-LNA's branch-current difference d = g1 a + (3/4) g3 |a|^2 a for the incident wave a, the
mixer's c_m with the I/Q errors e and t, and the complex-pole load C dv/dt = -(g_L(code) - j g_c) v
- (k_L - j k_c)(Re(v)^3 + j Im(v)^3) + i, started from the stack's own t = 0 state at each code.
Its parameters come from block benches at the run's corner and seed (`analysis/model_char.py`):
cp_ac and cp_dc for the load (biased with the core's own node current), mixer_in for g1, and the
extracted core with its outputs held (model_rf: the RF-to-IF transfer g1 c_m and the core's own IF
output admittance, folded into the pole; model_im3: the IM3 line of the row's two tones). No
parameter is typed in.

The model also carries the IF chain after the load (`if_i`, `if_q`, the chain's differential
outputs): on each rail the coupling s/(s + w_c) and the biquad (n2 s^2 + n1 s + n0)/(s^2 +
(w_0/q) s + w_0^2) as it drives its own output resistors, the polyphase filter as a
complex-coefficient filter k prod (s - z_n)/(s - p_n) on b_i + j b_q (four first-order sections:
the biquads' output impedance into the filter's three stages; its -IF side from the bench), and
each buffer's gain. Every section is updated exactly over a step for a held drive, as the load's
pole, and the chain starts at rest on the load's t = 0 state. The parameters come from
`bench/model_chain.sp` at the run's corner and seed (about 1.5 s of ngspice; 2.4 s with the
mismatch models): the chain alone with bias_gen, its inputs from ideal sources in either sequence,
the stack's next stage on its outputs, and an open copy of each biquad for its own section;
`analysis/model_char.py` fits them by least squares over the relative error (10 kHz to 30 MHz),
so that the sections' product is the bench's chain within 0.05 dB at +-2 MHz at the three
corners. The model bench prints chain_irr_db (the image rejection at the chain's outputs at the
landing code, 5 to 8 us, after the coupling's 1 us has settled) at every corner. The stack bench
(`analysis/stack.py`) prints the model's gain at the chain's outputs at code 8 beside its own run
with the chain (rx_function's): the row model_chain holds the difference to 1 dB. The model's
parameters there are the model command's block benches at the corner, which both commands share
through the run cache (`analysis/decks.py`: a run keyed by the contents of all that it reads is
made once and copied where it is asked again). The commands run their ngspice decks three at a
time, one thread each, each block bench as soon as the core's node current is known.

| corner | model at the chain's output, code 8 (I / Q) | stack with the chain (I / Q) | model_chain_err_db | chain_irr_db (landing code) |
|---|---|---|---|---|
| tt | 33.78 / 32.70 dB | 34.11 / 32.99 dB | 0.30 dB | 44.67 dB (code 3) |
| ss_cold | 34.22 / 32.56 dB | 34.44 / 32.79 dB | 0.23 dB | 43.23 dB (code 5) |
| ff_hot | 31.60 / 32.05 dB | 31.66 / 32.06 dB | 0.06 dB | 41.74 dB (code 1) |

(The model bench at the three corners in the `.ci/run` of 3f305a2, as in that of 70926f3.) A
mismatch sample at tt (seed 7, the command run by hand) gives chain_irr_db 36.19 dB at its code
4: the rails' biquads and buffers differ and the load's I/Q error passes the filter. The filter's
own mismatch enters only through its complex transfer (what the bench's two sequences give); its
I/Q-asymmetric part is left out. The chain's noise is not in the model.

The trim bench runs those benches, runs `rtl/trim_sar.sv` on the model with a prompt tester, and
confirms the chosen code with one stack run on transistors (the front end alone). In the
`.ci/run` of 3f305a2 (the same figures as in that of 70926f3):

| corner | model, code 0 / 8 / 15 (dB) | engine's code | model at it | stack at it (transistors) | agreement | power at it |
|---|---|---|---|---|---|---|
| tt | 20.87 / 18.85 / 17.37 | 3 | 20.06 dB | 20.46 dB | 0.39 dB | 659.2 uW |
| ss_cold | 21.30 / 19.34 / 17.87 | 5 | 20.03 dB | 20.30 dB | 0.28 dB | 537.4 uW |
| ff_hot | 20.43 / 18.46 / 17.02 | 1 | 20.16 dB | 20.57 dB | 0.41 dB | 815.8 uW |

The engine lands on the same codes as in the `.ci/run` of bfde9be, where the model and the stack
agreed within 0.05 dB at the landing (model 20.18, 20.21 and 20.18 dB; stack 20.24, 20.20 and
20.15 dB); in this run the stack reads 0.10 to 0.42 dB higher at the same codes and the model up
to 0.18 dB lower. The cause was not traced here; model_agreement (at most 1 dB) and sar_landing
hold. The gain before trim (code 8, transistors, the stack with the IF chain) spreads 0.83 dB
over the three corners (19.22, 19.61 and 18.78 dB). The model's image rejection at each corner's
code, without mismatch: 8.02, 9.28 and 6.71 dB (irr_corners); its iip3 -9.84, -10.85 and -8.85
dBm.

Two-tone on transistors (`make two-tone TT_CORNER=C TT_CODE=N`, record in
`build/two-tone/C_cN/record.txt`), each at the model's own landing code at that corner: tones at
LO+12 and LO+22 MHz, four start phases a level, the whole stack, extracted core, on commit
70926f3; the model's figures from the `.ci/run` of 3f305a2 (the same as in that of 70926f3):

| corner, code | transistors, IIP3 from -30 / -25 dBm a tone | IM3 slope (I, Q) | model iip3 from -30 / -25 dBm | model less transistors |
|---|---|---|---|---|
| tt, 3 | -10.28 / -9.85 dBm | 2.83, 2.84 dB/dB | -9.84 / -9.35 dBm | 0.44 dB |
| ss_cold, 5 | -11.28 / -10.68 dBm | 2.76, 2.78 dB/dB | -10.85 / -10.24 dBm | 0.43 dB |

Before the IF nodes' terms the model gave -7.60 and -9.45 dBm (2.7 and 1.8 dB optimistic, R5-3).
What it left out was the outputs' common mode, not their cubic: the core rectifies the tones (its
node current rises 9 uA at -25 dBm a tone and carries the tones' 10 MHz beat); C_d sits across
each pair, so the common mode sees only the load diodes' conductance (0.41 mS a node at tt), and
the outputs' common mode swings 23.5 mV at 10 MHz on transistors at tt (-25 dBm a tone). That
swing moves the core's transfer and the pole's g_L, and with the 12 MHz tone lands at 2 MHz. The
model carries it (the equations head `model/jamix_rx.sv`): the rectified current k_2 |a|^2
through a lag tau_2 (model_im3's beat line), the nodes' common-mode admittance (cp_ac with a
common-mode control), and the slopes of the core's transfer (mu) and of g_L and g_c in the common
mode (model_rf with the outputs 20 mV either side, cp_ac at its sinks' current +-5 %). It predicts
21.5 mV at tt (transistors 23.5 mV). The core's own cubic in the pairs' voltage (`bench/model_if.sp`)
and the load's cubic at every code (cp_dc) are in too; they move iip3 by 0.02 dB. The model
stays a few tenths of a dB optimistic: its common-mode swing is 0.8 to 1.4 dB under the
transistors', whose IM3 slope is 2.8 dB/dB. The iip3 row keeps its margin at the worst corner:
-10.85 dBm at ss_cold (transistors -11.28 dBm) against -15 dBm. The nodes' own pole C_cm/g_cm
(0.05 to 0.24 ns) is taken into the rectified current's lag: a mismatch sample can read a
negative C_cm (the load diodes' lag), which as a pole of its own would grow (`doc/failures.md`).

`signoff run --release` (the release bars: nothing may be open) was run in the previous stage on
commit 7eef4cb, in a clean clone, alone on the machine: blixer_core.toml SIGNOFF PASS;
jamix.toml SIGNOFF PASS, spec 37 of 37 in 2,018 s and faults 3 of 3 in 848 s, with the rows of
`signoff/pending` still printed (its log is not committed). An earlier try on commit 67b61ab, under the
load of other runs, had ended SIGNOFF FAIL: the trim and model commands met a 20-minute time-out
of their own for one ngspice run, so gain, power, model_agreement, sar_landing and iip3 had no
value, and the planted iip3 fault could not be judged; those time-outs, a limit by seconds, were
removed (signoff's own limit on the bench holds the whole command).

## Crossings

This stage changed the IF chain, bias_gen and the load: on those circuits the chain's benches
(if_ac, if_noise, if_loop, if_settle, if_settle_cm) and the loop were run at the five crossings
(`signoff sim crossings/jamix.toml BENCH --corner C`): if_adjacent 21.34 dB at ff_cold and
if_input_c 0.440 pF at ff_lv_hot, both met now; if_noise 11.80 nV/sqrt(Hz) at ss_hot; the cross
loop 49.65 deg at ff_lv_hot and more elsewhere; ib_ct 4.98 to 5.84 uA. The front end's other
benches, the trim and start-up were not run again at the crossings; the table below is the
previous stage's whole run.

Each block's shortest bench, the IF chain's benches, the trim and start-up at the five crossings
of `crossings/jamix.toml` (ff_lv_hot, ss_cold_bcs, ff_hot_wcs, ss_hot, ff_cold; their conditions
in `build/crossings/summary.md`), from `make crossings XJ=3` (the front end's benches, the trim
and start-up) and `make crossings XJ=2 XS= XB="if_ac if_noise if_loop if_settle"` on the circuits
of the `.ci/run` of commit 2f39bb3 (the same cells), schematic outside the core and the
extracted core in trim, start-up and if_ac's admittance, without mismatch samples: 65 runs,
`python3 -m analysis.crossings`. Two binding rows miss at a crossing and stand in
`signoff/pending`: if_adjacent at ff_cold (17.78 dB: fast devices at 0 C lift the biquad's f_0
and the load's g_c together) and if_input_c at ff_lv_hot (0.5004 pF). nf_stretch, a stretch row,
misses at four. Power and if_power are rows at typical only: at the fast crossings they read
above their limits (808.6 and 296.2 uW at ff_hot_wcs), printed and not binding. Worst figure of
each row:

| row | limit | worst at the crossings | where | status |
|---|---|---|---|---|
| s11 | at most -10 | -17.43 dB | ff_cold | met |
| s11_bondwire | at most -10 | -11.32 dB | ss_cold_bcs | met |
| nf | at most 7 | 6.819 dB | ss_hot | met |
| nf_stretch | at most 5.5 | 6.819 dB | ss_hot | missed at ff_lv_hot, ss_cold_bcs, ff_hot_wcs, ss_hot (stretch) |
| lna_polarity | at most 15 | 5.023 deg | ff_hot_wcs | met |
| inverter_current | at most 80 | 77.39 uA | ff_hot_wcs | met |
| branch_balance | at most 3 | 1.147 % | ff_cold | met |
| mixer_in_loss | at least -2 | -0.4781 dB | ss_hot | met |
| load_headroom | at least 0.49 | 0.5013 V | ss_cold_bcs | met |
| trim_step | at most 0.75 | 0.5257 dB | ff_hot_wcs | met |
| cm_conductance | at least 0 | 0.3673 mS | ff_lv_hot | met |
| stability | at least 45 | 48.18 deg | ff_lv_hot | met |
| cm_loop | at most 1 | 0.02166  | ff_lv_hot | met |
| loop_bias | at most 10 | 3.323 % | ff_cold | met |
| if_gain | at least 12 | 13.26 dB | ss_hot | met |
| if_irr | at least 30 | 34.37 dB | ff_hot_wcs | met |
| if_adjacent | at least 20 | 17.78 dB | ff_cold | missed at ff_cold |
| if_alternate | at least 30 | 33.41 dB | ff_cold | met |
| if_power | at most 250 | 296.2 uW | ff_hot_wcs | missed at ff_lv_hot, ff_hot_wcs, ff_cold (row bound to tt) |
| if_input_c | at most 0.5 | 0.5004 pF | ff_lv_hot | missed at ff_lv_hot |
| if_noise | at most 12 | 11.15 nV/sqrt(Hz) | ff_lv_hot | met |
| if_stability | at least 45 | 53.92 deg | ff_cold | met |
| if_settle | at most 5000 | 3631 ns | ss_hot | met |
| gain | at least 18 | 19.94 dB | ff_hot_wcs | met |
| power | at most 760 | 808.6 uW | ff_hot_wcs | missed at ff_hot_wcs, ff_cold (row bound to tt) |
| model_agreement | at most 1 | 0.1837 dB | ss_cold_bcs | met |
| sar_landing | at most 1.5 | 0.2049 dB | ff_lv_hot | met |
| startup | at most 1000 | 717.8 ns | ss_hot | met |
| startup_cm_split | at most 20 | 0.8454 mV | ff_hot_wcs | met |

The trim at the crossings (engine on the model, one stack run on transistors):

| crossing | model at code 8 (dB) | engine's code | model at it | stack at it | agreement |
|---|---|---|---|---|---|
| ff_lv_hot | 18.50 | 1 | 20.21 dB | 20.14 dB | 0.06 dB |
| ss_cold_bcs | 19.64 | 6 | 20.13 dB | 19.94 dB | 0.18 dB |
| ff_hot_wcs | 18.01 | 0 | 19.82 dB | 19.94 dB | 0.12 dB |
| ss_hot | 18.86 | 2 | 20.08 dB | 19.94 dB | 0.14 dB |
| ff_cold | 18.72 | 3 | 20.07 dB | 20.09 dB | 0.03 dB |

At ff_hot_wcs the engine ends on code 0, the top of the trim, with 19.82 dB on the model and
19.94 dB on transistors: no reach is left above 20 dB (pending `trim_reach`).

The stack at codes 0, 8 and 15 at every corner and crossing (24 runs, extracted core, on the
circuits of the `.ci/run` of 2f39bb3; fitted gain at the load's pairs, lesser of I and Q). They ran as
`make stack-codes SJ=3` did then, with the front end alone (chain = 0): the stack post printed
these figures and then failed for want of the chain's data, so signoff counted the runs' rows as
not measured; the target now runs the stack with the chain, as the bench does:

| corner | code 0 | code 8 | code 15 | reach above 20 dB at code 0 |
|---|---|---|---|---|
| tt | 21.01 dB | 19.03 dB | 17.53 dB | 1.01 dB |
| ss_cold | 21.41 dB | 19.50 dB | 17.97 dB | 1.41 dB |
| ff_hot | 20.41 dB | 18.51 dB | 17.07 dB | 0.41 dB |
| ff_lv_hot | 20.39 dB | 18.53 dB | 17.11 dB | 0.39 dB |
| ss_cold_bcs | 21.39 dB | 19.48 dB | 17.98 dB | 1.39 dB |
| ff_hot_wcs | 19.94 dB | 18.17 dB | 16.79 dB | -0.06 dB |
| ss_hot | 20.35 dB | 18.77 dB | 17.47 dB | 0.35 dB |
| ff_cold | 20.91 dB | 18.81 dB | 17.23 dB | 0.91 dB |

Code 0 leaves 0.35 to 1.41 dB of reach above 20 dB, and none at ff_hot_wcs, against the 1.5 dB
that R3-2 and R4-4 ask (pending `trim_reach`, three attempts in `doc/failures.md`); code 15 reaches
below 20 dB everywhere.

## Where the design departs from the plan

Each departure has its cause and the run that showed it in `doc/failures.md`.

- Branch currents: M1 and M2 are one device (five 10-finger units each) biased from one
  six-finger diode at 25 uA, about 1 % apart at tt; M1's gate is AC-coupled from the boost
  output, which has an R-C load.
- Mixer switches W 8 um (in the plan's 8 to 12 um), chosen on the balun-LNA's noise at the load
  pair and on the LNA drains' headroom (0.32 V at ss_cold with LO 0 held).
- Q quad outputs swapped so that a tone above the LO turns at +2 MHz, where the load's pole is.
- The core's own IF output admittance: with the LO running, the drain nets' switched capacitance
  adds about 0.1 mS of conductance and -0.06 mS of cross coupling to each pair (model bench,
  model_rf; it grows with the outputs' common mode). The load is sized with it in: g_c 0.50 mS
  and C_d 17.5 pF a pair put the pole with the core at 2 MHz (the load alone sits at 2.3 to
  2.4 MHz, inside the 1.6 to 2.45 MHz row), and a diode base of 12 units of 0.65 um (g_L(0)
  0.20 mS, 0.0136 mS a code) keeps the cross loop's margin at code 0. Bleeders carry 30 uA of
  each node's 100 uA.
- The trim lands at codes 2 to 6 at the three corners rather than about code 8: the image row
  binds g_c/g_L at the landing, the cross loop binds g_c/g_L(0), and the core's fixed
  conductance sits in both (pending `trim_reach`).
- The model's IIP3: the core's IM3 has memory, so its g3 comes from the core's own IM3 line at
  the row's tones (model_im3), not from one tone's compression.
- Bias: ib_lna 25 uA, 50 uA in bias_gen's branches (plan 30 uA).
- jamix_rx gains one pin, ib_if: the chain's bias is a 5 uA sink in bias_gen, mirrored from iref
  like the front end's, so the front end's level must bring it out. Its other pins and its
  benches are as before; where a bench holds the front end alone the sink is left open.
- The IF chain's biquad is a regulated common-gate stage on an AC-coupled NMOS pair (the
  current-mode biquad of the reference's section III-D, after Pirola et al.), with m3 cancelling
  m1's body effect; its output resistance is 18.8 kohm a side, near the plan's 20 kohm (21 kohm
  puts m1 in triode at ss_hot). Its coupling (13.5 pF and 74 kohm a side, tau 1.0 us) is set by the
  coupling resistors' noise (if_noise). f_0 is about 3.1 MHz (plan 3.5 MHz), Q about 0.75: the
  adjacent channel at ff_hot asked for it (`doc/failures.md`).
- A common-mode servo holds the biquad's coupled gates (not in the plan): every supply ramp and
  wake steps the load's pairs by up to 0.45 V, which the coupling alone would carry for
  microseconds (if_settle_cm).
- The output buffers are NMOS followers with their body on vss (-1.8 dB, the plan's -1 dB): a
  follower in its own well would need the kit's isolated p-well, outside the specification's
  devices.
- if_noise refers the chain's output noise to its input through the chain's gain for the wanted
  +IF signal (on both input pairs); referred to the I pair alone (a record, if_noise_i_nv) it
  is twice that, since the filter takes half of each output from each channel.
- The biquad's f_0 is held over corners by its capacitors, not by the plan's bias (R7-3): a
  current proportional to T/R is typical at the ff_cold crossing (fast, cold, passives 10 %
  low), where f_0 rises most, so c1 is about 10 % larger instead; the input pair's tail is a
  saturated current source with the gates on a reference of their own (R7-7).
- The multiplier's start-up is shown on a deck of its own, bias_wake (R8-4): a supply ramp
  starts it with or without its start-up device, so bias_start (the start-up deck) holds the
  tails' bias and bias_wake, released from the held dead state, catches the planted fault.
- The load's diode base is 15 units and C_d 55.3 um units (R7-4): the pole sits under the IF
  (about 1.86 MHz at tt with the core's admittance), which raises the image rejection at every
  corner and gives the cross loop 48 deg at ff_hot.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45, Magic, netgen and KLayout, Icarus Verilog, Verilator, Yosys (with read_slang),
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python
packages and fails when a tool is missing).

    make          # the main job: draws the core if its GDS is missing or older than its script,
                  # then the whole receiver at typical, code 8; prints the conversion gain at the
                  # load and at the IF chain's output, and both supply pins' power
    make test     # draws the core, extracts it, lints trim_sar, then runs the unit tests beside
                  # `signoff run` on each configuration in signoff/

`signoff run signoff/jamix.toml` simulates every bench at the three locked corners (tt,
ss_cold, ff_hot), with 30 fixed-seed mismatch samples at tt where a row asks for them, runs the
model, the trim engine's benches and its flow, plants the faults, and holds each figure to the
specification's limits. The command benches (stack, startup, trim, model, if_ac) keep their
ngspice runs in a run cache, build/spice-cache, keyed by the contents of all that a run reads: a
run that two commands need at one corner and seed is made once, and a planted fault reruns only
the runs that it changes; `signoff run signoff/blixer_core.toml` checks the drawn core alone (DRC,
LVS, extraction, its drain-loss rows and a planted layout fault). The last line of each is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which `.ci/run` prints first: every row not met yet, with its figure and
reason, and every part not built yet.

While designing: `make bench B=s11 C=ss_cold` runs one bench at one corner
(`signoff sim signoff/jamix.toml BENCH --corner C`); `make layout` writes
build/gds/blixer_core.gds and `make layout-png` its picture; `make sar` lints the engine and runs
its benches; `make flow` takes it through the stock flow into build/flow and `make flow-png`
draws it. Outside CI, each recorded below with its run: `make stack-codes` (the stack at codes 0,
8 and 15 at every corner and crossing), `make crossings` (each block's shortest bench, the trim
and start-up at the five crossings of `crossings/jamix.toml`, XJ runs at a time), `make
two-tone` (the transistor two-tone at a corner and code), `make rx-chain` (the whole receiver at tt at its
trimmed code with tones at LO+2 and LO-2 MHz, steady window), `make boost` (the gain boost in and out), `make
rx-noise` (the load's noise at the IF), `make pd-entry` (the receiver entering power-down at tt and ff_hot), `make plots` and `make model-plots` (the datasheet's
pictures), and `python3 -m analysis.results` (the README's table and the datasheet from a run).

## Benches

The view is what a bench simulates of the core: extracted (the drawn core's extracted netlist)
or schematic (the core's cells as schematics with `core_wires`, because the bench cuts nets
inside the core). Everything outside the core is schematic with junction areas and estimated
wire loads.

| bench | what it does | view | rows |
|---|---|---|---|
| `stack` | command (`analysis/stack.py`): `bench/stack.sp`, the whole receiver (jamix_top: front end and IF chain), 600 ns transient, code 8, all four LO phases high for the first LO period (R7-1); `analysis/stack_post.py` fits the IF tone at the load's pairs and at the chain's outputs, and prints both supply pins' power; at code 8 with the chain, the model's gain at the chain's outputs beside it (the model command's block benches at the corner, three ngspice runs at a time with the stack run) | extracted | function_typ, function_corners, stack_op_current, stack_cm_split, rx_function, model_chain |
| `startup` | command (`analysis/startup.py`): two decks side by side. `bench/startup.sp`: 100 ns supply ramp in a 1.3 us run (the ramp alone, R8-2), LO running, after an operating point at full supply; the bench reference (a mirror from a bench rail, ramping with the supply); vdd's current at the end as a record (R8-6). `bench/wake.sp`: the front end on a steady supply from a running operating point (the stack's four-phase start), pd high from 50 to 500 ns, 1.6 us, counted from pd's fall (its figures under wake_). Both read by `analysis/startup_post.py` | extracted | startup, startup_cm_split, bias_start, wake_front, bias_start_wake |
| `wake_chain` | bias_gen, the load, a stand-in of the mixer's current that pd turns off and the chain on the load's outputs, from an operating point in power-down, pd falling at 50 ns, 6 us; `analysis/if_settle_post.py` counted from pd's fall; vdd_if's current at the end against a running operating point (record) | none (bias, load and chain) | wake_chain |
| `bias_wake` | bias_gen and the load released from the multiplier's held dead state (pb at vdd, nb and ncg at vss), the tails' bias after 2 us against the operating point | none (bias and load alone) | bias_wake |
| `trim` | command (`analysis/trim.py`): the model's block benches at the corner, the engine (`rtl/trim_sar.sv`) on the model by a prompt tester, one stack run at its code | extracted | gain, power, model_agreement, sar_landing |
| `model` | command (`analysis/model.py`): the block benches at the corner and seed (cp_ac and cp_dc with the core's own node current, mixer_in for g1, model_rf for the core's transfer and IF admittance, model_im3 for its IM3, the stack's t = 0 state at every code), the model in Icarus, the engine on it, then the image and the two-tone at its code, and at a corner the image at the chain's output (model_chain's sections), three ngspice runs at a time; 30 samples | extracted (mixer_in: schematic) | iip3, irr, irr_corners |
| `sar` | command (`tb/sar.sh`): the engine around the model, every DR7 and R2-2 case on two parameter sets, and the Icarus reset test | RTL | sar_bench, sar_reset |
| `flow` | command (`flow/run.sh`): the kit's stock OpenROAD flow on trim_sar, then each of its slow and fast corners alone in OpenSTA with a 5 % derate | routed layout | flow_route, flow_setup, flow_hold |
| `s11` | .ac, LO 0 held, whole macro, bondwire parameter | extracted | s11, s11_bondwire |
| `nf` | .noise at the load pair, LO 0 held, shares by instance; `analysis/nf_post.py` | extracted | nf, nf_stretch |
| `loop` | Tian's probe: cross loop (differential and common mode) at codes 0, 8, 15 with the load biased by I_B/2 sinks, and the gain-boost loop; ib_ct's and a tail's current at code 8 | schematic | stability, cm_loop, loop_bias |
| `lna_pol` | branch current polarity at 2.44 GHz (DR2) | schematic | lna_polarity |
| `lna_boost` | inverter current, boost gain, R_in, branch currents, the offset of the four-phase start and the power with LO 0 held; 30 samples | schematic | inverter_current, branch_balance, op_power, t0_offset |
| `mixer_in` | switch current over LNA branch current at 2.44 GHz, each LO phase held; 30 samples | schematic | mixer_in_loss, mixer_quad_balance |
| `cp_ac` | the load's g_L at all 16 codes, pole centre and bandwidth, IRR and I/Q balance at codes 0, 8, 15; 30 samples | none (load alone) | load_headroom, trim_step, cm_conductance, load_irr, load_iq_gain, load_iq_phase, load_pole_centre |
| `boost_nf` | command (`analysis/boost_nf.py`): the boost bench with the gain boost in and out, nf of each (R5-1) | schematic | boost_nf |
| `if_ac` | command (`analysis/if_ac.py`): the core's node current and IF output admittance at the corner (cp_ac and model_rf, as the model takes them), then `bench/if_ac.sp`: cp_load and the IF chain driven at the load's nodes by the mixer's four currents in either sequence, .ac 0.5 to 30 MHz; 30 samples | schematic (the core's admittance: extracted) | if_gain, if_irr, if_irr_mm, if_adjacent, if_alternate, if_power, if_input_c |
| `if_noise` | the chain alone, .noise at 2 MHz on its I output, referred to its input by its +IF gain; shares by block (`analysis/if_noise_post.py`) | none (chain alone) | if_noise |
| `if_loop` | Tian's probe on the biquad's loops, its input AC-grounded through the coupling | none (biquad alone) | if_stability |
| `if_settle` | the chain alone, 100 ns supply ramp, its inputs stepping as the load's outputs do at start-up, 8 us (`analysis/if_settle_post.py`) | none (chain alone) | if_settle |
| `if_settle_cm` | the chain alone, supply and bias up, its inputs stepping by 0.45 V in common mode (down, then up: dv = 0.45 and -0.45) over 20 ns from the operating point, 8 us; the same post; the supply current at the end against the operating point's as a record | none (chain alone) | if_settle_cm |
| `model_chain` | deck run inside the model and stack commands: the IF chain alone with bias_gen, inputs from ideal sources in the +IF and -IF sequences, the stack's next stage on its outputs, and an open copy of each biquad; .ac 10 kHz to 100 MHz, the pairs' transfers for `analysis/model_char.py` | none (chain alone) | model_chain (with the stack bench's run) |
| `pd_current` | jamix_top with pd high and the LO running: operating point in power-down, 25 ns transient, vdd and vdd_if summed over 40 LO periods; the outputs' power-down levels; `make pd-entry` runs it with pd rising at 50 ns over 5 us (`analysis/pd_entry_post.py`) | extracted | pd_current, pd_current_hot |
| `ppf_ac` | (block bench) the polyphase filter and buffers driven from 20 kohm in both sequences, RC at 0.75, 1 and 1.25 of nominal | none | none |
| `core_rc` | (blixer_core.toml) omega R_sw C of each LNA drain net from the impedance into the outputs, LO 0 held | extracted | drain_loss, drain_balance |
| `two_tone` | (record) the whole stack at code 8 with tones at LO+12 and LO+22 MHz, two levels, four start phases each; `analysis/two_tone_post.py` | extracted | none |
| `boost` | (record) R_in, the LNA's gain, S11 and nf with the gain boost in and out | schematic | none |
| `rx_noise` | (record) the load's and the next stage's noise at 2 MHz, for the receiver estimate | none (load alone) | none |

Planted faults (`tests/faults/`, each a patch that signoff applies to a copy): `m2_gate_from_boost`
(a circuit slip, caught by lna_polarity), `cd_width_slip` (the load's C_d a tenth of its size,
moving the model's pole and IM3: caught by iip3), `ppf_phases_swapped` (the polyphase filter's
two Q inputs exchanged, the mirror-image wiring: caught by if_irr), `sar_restart_drops_req` (a
logic slip in trim_sar's restart, caught by sar_bench), and in blixer_core.toml
`quad_lo_swapped` (a layout slip, caught by LVS).

<!-- times:begin -->
CPU time of one run of each bench at tt (single-thread ngspice), on the machine of the `.ci/run`
of 3f305a2, about 1.9 times faster than the one of the run below. The stack with the IF chain, the
chain's benches and boost_nf measured there (`/usr/bin/time` on `signoff sim`, or the ngspice CPU
that a command prints); the trim and model from the `.ci/run` of 3f305a2; the start-up and wake
decks as measured with their change; the short benches as measured before.

| bench | view | CPU time of one run |
|---|---|---|
| stack | extracted, with the IF chain | about 450 s (600 ns); the chain adds little to the front end's 470 s; the command also makes the model's block benches at the corner, which the model command then copies (run cache) |
| startup | extracted | the ramp deck 858 to 964 s (1.3 us; ss_cold and ff_hot, `/usr/bin/time`), about 990 s at tt; 1,376 s with the 2 us run before. The wake deck beside it: 1.6 us, 1,106 s at tt, 1,347 s at ss_cold, 1,447 s at ff_hot; 1.7 us: 1,242, 1,139 and 1,230 s (the machine shared; the same deck moved by up to 25 % from run to run) |
| wake_chain | bias, load and chain | 6 to 7 s |
| trim | extracted | block benches 83 to 90 s, then one stack run (front end alone), 414 to 443 s; 504 to 786 s of wall (.ci/run of 3f305a2) |
| model | extracted | block benches with the IF nodes' terms 602 to 670 s at the three corners (.ci/run of 3f305a2, where the command also ran the stack with the chain, 626 to 663 s, now the stack bench's own run); a mismatch sample 91 s of ngspice on average over the 30 at tt (the chain's deck 2.4 s); a corner's block benches are copied from the stack command's runs (run cache) |
| pd_current | extracted | about 100 s (25 ns); `make pd-entry`, 5 us, about an hour a corner |
| if_ac | extracted core for its admittance, then load and chain | 74 to 82 s (cp_ac, model_rf, then the .ac deck), the same for each of its 30 samples; cp_ac and model_rf are the model command's runs at the corner or sample, copied (run cache) |
| if_noise, if_settle, if_loop | chain alone | 1.4 s, 2.8 s and 1.3 s |
| if_settle_cm | chain alone | about 3 s a step direction (two runs) |
| boost_nf | schematic | 2.0 s (two boost runs) |
| ppf_ac | filter and buffers alone | 1.2 s |
| cp_ac | load alone | 2.7 s; 56 s with its 30 samples |
| loop | schematic | 8.9 s |
| s11, nf, lna_pol, lna_boost, mixer_in | extracted or schematic | 1.3 to 3.6 s each; lna_boost and mixer_in about 20 s with their 30 samples |
| sar | RTL | about 20 s (Icarus) |
| flow | routed | about 75 s (the stock flow and two OpenSTA sessions) |
| blixer_core.toml | extracted | 17 s for the whole configuration |

The whole `.ci/run` of commit 28c17b3 on a clean clone with an empty HOME, alone on this 8-core
machine (`/usr/bin/time`): 5,097 s (85.0 minutes) and 651 core-minutes, exit 0, SIGNOFF OPEN
(boost_nf pending). The machine runs about 1.9 times slower than the one of the table above (the
loop bench 16.6 s against 8.9 s), where the `.ci/run` of 3f305a2 took 83.1 minutes and 412
core-minutes. signoff's rows took 4,862 s and its planted faults 207 s; layout, extraction, lint
and blixer_core.toml about 30 s before them, and the 238 unit tests ran beside the rows (326 s).
Every row gave the figure of the table of results at each corner (the table generated from this
run differs only in its heading). The runs start in the order of the rows, the locked ones
first: the startup command (ramp and wake decks, 2,243 to 3,033 s of ngspice each), the stack
command (its run with the chain, 1,590 to 1,675 s, beside the corner's block benches) and trim
from the start; the model's corners then copy their block benches from the run cache (62 to 82 s
each), and the if_ac runs copy the model's. The rows are CPU-bound to their end; the last run is
the startup command at ff_hot (4,551 s of wall). cd_width_slip reruns only the runs that use
cp_load (207 s for the faults). The `.ci/run` of a405ac9 on the same machine, before the run
cache and the two commands, took 182 minutes (`doc/failures.md`, "Run time"). The plan's 60
minutes are not met (pending `ci_time`).
<!-- times:end -->

## Files

`circuit/` cells and levels; `layout/` the core's Magic script, the EXTBlock fix for its rppd and
the picture's script; `bench/` ngspice decks (the rows' benches, the model's block benches
`model_rf`, `model_im3`, `cp_dc`, and the records' decks); `model/` the real-number model; `rtl/`
the trim engine; `tb/` its benches and the model's SystemVerilog tops (tone, gain fit, runs);
`flow/` the stock-flow script for the engine; `analysis/` the measurement code (gain fit, settle
measure, noise groups, offset bound, the model's characterisation and command, the stack,
start-up and trim commands, the commands' run cache, two-tone, gain-boost, crossings, plots, results) with its tests in `tests/` (planted faults in
`tests/faults/`, test inputs in `tests/cases/`); `signoff/` the two configurations, the copy of
the locked limits and the pending list; `crossings/` the configuration of the corner crossings
(outside CI); `doc/` the datasheet and its plots, the design review's findings
(`design_review.rst`), the failure notes (`failures.md`), the trim engine's description
(`trim_sar.md`) and the layouts' pictures.
