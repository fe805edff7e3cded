jamix wake: the front end woken from power-down, LO running, settle time from pd's fall
* Rows: wake_front (wake_ns at most 1000) and bias_start_wake (bias_start_mv at most 15). The
* front end (jamix_rx; the chain's bias sink ib_if open, the chain on vdd_if outside this deck) on
* a steady supply, the stack deck's four-phase LO start (R7-1), from a running operating point (pd
* low at t = 0); pd is high from 50 to 500 ns (1 ns edges) and the run reads to 1.6 us (R8-2
* asks about 1.7 us; at tt one run took 1,106 s at 1.6 us against 1,242 s at 1.7 us).
* The deck writes wake.dat and wake_bias.dat in startup.sp's forms; analysis/startup_post.py, counting
* from pd's fall (--from-ns 500), prints wake_ns, the time from pd's fall until the supply current
* and both IF common modes stay within 5 % of their final values (each averaged over 4 LO periods;
* final = mean over the last 200 ns), cm_split_mv at the end, and bias_start_mv, the tails' bias
* v(vdd) - v(ib_ct) over the last 200 ns against the operating point at the start: the
* multiplier, held dead in power-down, must start again (R8-4). The deck prints supply_op_ua,
* supply_end_ua and supply_pd_ua, vdd's current at the operating point, at the end and in
* power-down (the last 100 ns before pd falls), as records.

* ---- includes: the levels; the leaf cells are supplied by signoff from their own files
.include circuit/jamix_rx.sp
.include circuit/blixer_core.sp
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/cp_load.sp
.include circuit/bias_gen.sp

* ---- options
.options method=gear reltol=1e-3

* ---- parameters
* load trim code: the default
.param code = 8
.param c3 = {floor(code/8)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}
* LO 2.44 GHz, 25 % at the 50 % level, 30 ps edges
.param tlo = {1/2.44e9}
.param tedge = 30p
.param lbond = 1.5n
* pd high from ton to toff (1 ns edges; the post counts from toff: keep signoff/jamix.toml's
* --from-ns with it); the run's length
.param ton = 50n
.param toff = 500n
.param tstop = 1.6u
.csparam tstop_v = {tstop}
.csparam toff_v = {toff}

* ---- sources
Vsup vdd 0 {vdd}
Vpd pd 0 PWL(0 0 {ton} 0 {ton+1n} {vdd} {toff} {vdd} {toff+1n} 0)
* bench reference (R6-1, R8-6), as bench/pd_current.sp: an ideal 10 uA into a pmos diode on the
* bench rail vbr, outside the summed pin; its copy on vdd feeds iref behind a switch that pd opens.
* l 10u: the copy's v_ds 0.1 V off the diode's costs under 1 %
Vbr vbr 0 {vdd}
Ibr nbr 0 10u
XMBD nbr nbr vbr vbr sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBO nbs nbr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBS iref pd nbs vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO: as bench/stack.sp, all four phases high for the first LO period, then the 25 % LO from t = T
* (R7-1): the operating point has each load output at a quarter of the branch current, its running
* mean; lohold falls at T as lo_0 rises, so lo_0 stays high. The LO runs through power-down
Vhold  lohold 0 PWL(0 {vdd} {tlo-tedge/2} {vdd} {tlo+tedge/2} 0)
Vlo0   lo0s   lohold PULSE(0 {vdd} {tlo-tedge/2}     {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo90  lo90s  lohold PULSE(0 {vdd} {5*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s lohold PULSE(0 {vdd} {3*tlo/2-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s lohold PULSE(0 {vdd} {7*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF port: 50 ohm source, no tone (the wake is judged on the common modes and supply current)
Vrf rfs 0 0
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT
* ib_if, the if chain's bias sink, open: the chain is on vdd_if, outside this bench
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if pd vdd 0 jamix_rx

* ---- next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
* 150 kohm: rppd 0.5u x 295u (577 squares with its heads)
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- probes and control
.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(vdd) v(xrx.ib_ct) v(pd)
* the tails' bias at the running operating point (pd low), the live state that the wake must reach
op
let bias_op = v(vdd) - v(xrx.ib_ct)
let supply_op = -1e6*i(vsup)
echo "supply_op_ua = $&supply_op"
set pop = $curplot
tran 10p $&tstop_v 0 10p
set wr_singlescale
set wr_vecnames
wrdata wake.dat i(vsup) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pd)
let bias_run = v(vdd) - v(xrx.ib_ct)
let bias_op = 0*time + {$pop}.bias_op
wrdata wake_bias.dat bias_run bias_op
* records: vdd's current at the end (mean over the last 200 ns) and in power-down (the last 100 ns
* before pd falls), uA
let isup_ua = -1e6*i(vsup)
let tend = tstop_v - 200e-9
let tpd0 = toff_v - 100e-9
meas tran supply_end_ua avg isup_ua from=$&tend to=$&tstop_v
meas tran supply_pd_ua avg isup_ua from=$&tpd0 to=$&toff_v
.endc
.end
