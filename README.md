# jamix

jamix is a current-reuse 2.44 GHz IEEE 802.15.4 receiver front end for a wearable biosignal
patch: a hard macro on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd; one supply of 1.14 to 1.26 V,
0 to 70 C). A single-ended 50 ohm antenna port goes to differential I and Q outputs at a 2 MHz
low IF, for at least 18 dB of conversion gain after a 4-bit production gain trim and at most
760 uW at typical. Three stages share one bias current, stacked from vss to vdd: a
common-gate/common-source balun-LNA with an AC-coupled gain-boost inverter, I/Q double-balanced
passive mixers on a 4-phase 25 % LO, and a complex-pole load (trimmed diode segments and I/Q
cross-coupled PMOS pairs) that filters blockers while they are still currents. The technique
follows "A 2.4 GHz ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter
Topology in 65 nm CMOS" (IEEE Journal of Solid-State Circuits, 2014), sections II and III.

The whole receiver is transistors in ngspice and converts at all three corners; the core is not
drawn yet, so every figure below is from the schematic (with junction areas and estimated wire
loads). The model, the trim engine, its flow and the layout are not built yet: they stand in
`signoff/pending` with every row not met.

## Block diagram

```
 bench: 50R port -- Lbond 1.5n -- rf_in               LO 0/90/180/270 (bench: 50R, 25 %, 30 ps edges)
                                   |                                   |
 rf_in --+-- C_M --+-- vin --+--------------> M1 CG (source) -- lna_p --+   +------------+  out_ip/out_in
         |         |         |                 ^ gate (AC-coupled)      +-->| iq_mixer   |-> out_qp/out_qn --> next stage
        C_p     coil_lm      +-> gain_boost ---+ (inverting: gm-boost)      | 8 NMOS DBM |        |
         |     4.16n, Q=8    |                                          +-->|            |     cp_load: diode segments (code),
        vss        |         +-- C2 --> M2 CS (gate) ------- lna_n -----+   +------------+     C_d across each pair, tail-fed
                  vss                                                                          PMOS pairs Q->I and I->Q
 iref --> bias_gen --> ib_lna (M1/M2 bias diode), ib_gb (inverter PMOS), ib_cp (cross-pair tails)
 code[3:0] --> cp_load (default 8); trim: the `trim` bench searches it on transistors for now
```

Cells, one file each in `circuit/`: `coil_lm`, `match_net`, `balun_lna`, `gain_boost`,
`iq_mixer`, `cp_load`, `bias_gen`; levels `blixer_core` (the future drawn core: balun_lna,
gain_boost, iq_mixer) and `jamix_rx` (the macro's top and its pins).

## Results

<!-- results:begin -->
<!-- results:end -->

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy and
pytest (`.ci/run` installs the Python packages).

    make          # the main job: the whole stack at typical, code 8; prints the conversion gain
    make test     # the unit tests, then `signoff run` on each configuration in signoff/

`signoff run signoff/jamix.toml` simulates every bench at the three locked corners (tt,
ss_cold, ff_hot) and holds each figure to the specification's limits; its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which `.ci/run` prints first: it lists every row not met yet, with its
figure and reason, and every part not built yet.

While designing: `make bench B=s11 C=ss_cold` runs one bench at one corner
(`signoff sim signoff/jamix.toml BENCH --corner C`); `make stack-codes` runs the stack at codes
0, 8 and 15 at tt (DR5).

## Benches

| bench | what it does | rows |
|---|---|---|
| `stack` | whole receiver, 600 ns transient, code 8; `analysis/stack_post.py` fits the IF tone | function_typ, function_corners, stack_op_current, stack_cm_split |
| `startup` | 100 ns supply ramp in a 2 us run, LO running; `analysis/startup_post.py` | startup, startup_cm_split |
| `trim` | command: successive approximation of the load code on transistors, then a confirming run (`analysis/trim.py`) | gain, power |
| `s11` | .ac, LO 0 held, whole macro, bondwire parameter | s11, s11_bondwire |
| `nf` | .noise at the LNA output, LO 0 held, per-device shares | nf, nf_stretch |
| `loop` | Tian's probe: cross loop (differential and common mode) at codes 0, 8, 15 with the load biased by I_B/2 sinks, and the gain-boost loop | stability, cm_loop, loop_bias |
| `lna_pol` | branch current polarity at 2.44 GHz (DR2) | lna_polarity |
| `lna_boost` | inverter current, boost gain, R_in, branch currents (DR3) | inverter_current, branch_balance |
| `mixer_in` | switch current over LNA branch current at 2.44 GHz (DR4) | mixer_in_loss |
| `cp_ac` | the load's g_L at all 16 codes, pole centre, bandwidth, IRR (DR5, DR6) | load_headroom, trim_step, cm_conductance |

<!-- times:begin -->
CPU time of one run of each bench at tt (single-thread ngspice; `/usr/bin/time` on
`signoff sim signoff/jamix.toml BENCH --corner tt`, signoff's own second included), on this
project's 8-core machine; `signoff run` runs the benches and corners in parallel, and the whole
run took about 20 minutes there.

| bench | CPU time of one run |
|---|---|
| stack | 241 s (600 ns; about 94,000 time points) |
| startup | about 630 s (2 us; ss_cold, wall time with up to four other runs on 8 cores) |
| trim | five stack runs, about 20 minutes (the longest chain of the sign-off run) |
| cp_ac | 17.3 s (16 codes, two .ac runs each) |
| loop | 8.6 s |
| s11 | 2.4 s (three bondwires) |
| nf, lna_pol, lna_boost, mixer_in | 1.6 s each |
<!-- times:end -->

## Files

`circuit/` cells and levels; `bench/` ngspice decks; `analysis/` the measurement code (gain
fit, settle measure, trim command) with its tests in `tests/`; `signoff/` the configuration,
the copy of the locked limits and the pending list; `doc/` the datasheet, the design review's
findings (`design_review.rst`), the failure notes (`failures.md`) and the trim engine's
description (`trim_sar.md`).
