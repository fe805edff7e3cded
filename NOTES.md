# Notes: the wake-up decks (branch wake)

The ramp deck (startup), the front end's wake (wake) and the chain's wake (wake_chain), each with
the bench reference of bench/pd_current.sp (R6-1, R8-6) in place of an ideal Iref; their rows in
signoff/jamix.toml beside pd_current's; `--from-ns` and `--figure` on analysis/startup_post.py and
analysis/if_settle_post.py (analysis.settle.from_time), tested in tests/test_wake_post.py.
No circuit was changed: every row met at every corner, so pd_current and bias_wake were not rerun
for a change (bias_wake at tt on this branch: 5.8e-05 mV). The planted faults all still apply
(`patch -p1 --dry-run`); ptat_startup_off is still aimed at bias_wake.

Runs: `signoff sim signoff/jamix.toml BENCH --corner C`, at most two ngspice runs at a time, on a
machine shared with other sessions (load average 9 to 15 on 8 cores).

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup | settle_ns (row startup, max 1000) | 753.2 | 821.2 | 656.0 |
| startup | cm_split_mv (startup_cm_split, max 20) | 0.666 | 0.731 | 0.592 |
| startup | bias_start_mv (bias_start, max 15) | 2.173 | 0.100 | 0.077 |
| startup | supply_end_ua (record, R8-6) | 547.73 | 468.38 | 646.70 |
| stack | vdd current, power_uw/vdd (200 to 600 ns) | 549.09 (this branch) | 471.14 (bfde9be run) | 648.25 (bfde9be run) |
| startup | against the stack | -0.25 % | -0.58 % | -0.24 % |
| wake, 1.6 us (committed) | wake_ns (wake_front, max 1000) | 581.1 | 631.4 | 539.2 |
| wake, 1.6 us (committed) | bias_start_mv (bias_start_wake, max 15) | 0.531 | 0.663 | 1.034 |
| wake, 1.6 us | supply_end_ua | 547.94 | 468.25 | 646.65 |
| wake, 1.7 us (first runs) | wake_ns | 579.7 | 633.5 | 543.9 |
| wake, 1.7 us (first runs) | bias_start_mv | 0.343 | 0.549 | 0.375 |
| wake | cm_split_mv (record) | 0.670 | 0.731 | 0.592 |
| wake | supply_op_ua / supply_end_ua / supply_pd_ua (records) | 589.24 / 547.99 / 0.250 | 505.36 / 468.74 / 0.143 | 691.39 / 646.70 / 1.019 |
| wake_chain | wake_chain_ns (wake_chain, max 5000) | 1527.2 | 2584.4 | 1060.8 |
| wake_chain | the load's outputs in power-down / running (V) | 1.050 / 0.628 | 0.973 / 0.506 | 1.140 / 0.767 |
| wake_chain | if_op_ua / if_end_ua (records) | 192.47 / 191.56 (-0.47 %) | 174.13 / 170.57 (-2.04 %) | 212.73 / 212.73 (0.00 %) |

The stack at ss_cold and ff_hot was not rerun: the README run's figures (doc/datasheet.md, commit
bfde9be) stand, since the front end's circuits differ from it only by the pd switches.

CPU of one run (`/usr/bin/time` on signoff sim, user seconds): startup 858 s (ss_cold), 964 s
(ff_hot), about 990 s at tt (ps, not timed); wake 1,139 s (ss_cold), 1,230 s (ff_hot), 1,242 s at
tt; wake_chain 6 to 7 s; the stack at tt 730 s.

## For doc/failures.md (fifth stage), observations rather than failures

1. The tails' bias comes back slowly from power-down. After pd falls the multiplier starts
   from its held dead state through its start-up device alone, and v(vdd) - v(ib_ct) climbs
   nearly linearly, about 60 mV per 100 ns (a slew; its node was not traced). Averaged over 4 LO
   periods it stays within 5 mV of the operating point from 743, 798 and 828 ns after pd's fall
   (tt, ss_cold, ff_hot) and within 1 mV from 804, 856 and 987 ns. The wake row reads it 1.0 to
   1.2 us after the fall and meets it (0.34 to 0.55 mV); wake_front's measure (supply current and
   common modes) settles at 544 to 634 ns and does not see it: the dead state moves the supply
   current by about 1.4 % (R8-4). Until
   then the cross pairs' g_c, and with it the pole, is low. If the wake time is ever read on the
   pole (a gain or a tone in the wake deck), the start-up device (XMS1's 40 nA, XMS2) is what
   to strengthen.
2. The ramp deck at 1.3 us: bias_start at tt reads 2.17 mV (0.0147 mV at 2 us before): the tails'
   bias is still coming in over 1.1 to 1.3 us at tt (-3.1 mV mean over 1.1 to 1.2 us). startup at
   ss_cold reads 821 ns (702 ns in the README run): the reference now starts 60 ns into the ramp,
   where the bench diode can carry it (nbr never below 0 V: lowest 1e-10 V), and the final value
   is taken 700 ns earlier.
3. wake_chain at ss_cold: vdd_if's current over the last 500 ns is 2.0 % under the running operating
   point and the output common mode still falls about 0.7 mV a microsecond (0.314 V at 4 us,
   0.307 V at 6 us): the chain's slow common-mode tail (R7-7), inside the 5 % band from 2.6 us.
   The chain's differential outputs do not move (no mismatch in the deck), so their 1 mV band is
   met from the start; the figure is the common mode's.
4. The wake deck's CPU, against about 20 minutes (R8-2): at 1.7 us 1,242 s at tt (twice), 1,139 s
   at ss_cold, 1,230 s at ff_hot; the deck now reads to 1.6 us (the final window from 900 ns after
   pd's fall, 270 ns after the latest settle): 1,106 s at tt, but 1,347 s at ss_cold and 1,447 s at
   ff_hot, run together later on a quieter machine (load average 1 to 2). The same deck moves by up
   to 25 % between runs here, so the 20-minute budget is not shown; it wants a measure alone on
   a quiet machine (R8-2's clean-clone run).

## The planted start-up fault on the wake deck (a check, not a row of the fault list)

tests/faults/ptat_startup_off.patch applied to a copy, wake at tt (1,165 s): wake_front 562.5 ns
(met), bias_start_wake 55.24 mV (missed, against 0.34 mV without the slip), vdd's current at the
end 534.85 uA against 547.99 uA. The wake deck's bias row catches the slip that wake_front does
not see; the fault stays aimed at bias_wake (3.6 s a run) for CI time.
