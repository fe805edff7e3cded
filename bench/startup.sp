jamix startup: 100 ns supply ramp inside a 1.3 us run, LO running, settle time from t = 0
* Row: startup (settle_ns at most 1000 at every corner); project rows startup_cm_split and
* bias_start. The supply ramp alone (R8-2: the wake is bench/wake.sp, so that the two start-up
* decks run side by side). The deck writes startup.dat; analysis/startup_post.py prints settle_ns,
* the time from t = 0 until the supply current and both IF common modes stay within 5 % of their
* final values (each averaged over 4 LO periods; final = mean over the last 200 ns), and
* cm_split_mv at the end of the run, which shows a latched load (DR1, DR12). Before the ramp, an
* operating point at full supply (the sources' DC values) gives the tails' bias v(vdd) - v(ib_ct);
* the deck writes it with the same bias over the run to bias_start.dat, and the post prints
* bias_start_mv, the difference at the end of the run: the multiplier's dead state settles like a
* live one (R8-4). The deck prints supply_end_ua, vdd's current over the last 200 ns (a record: R8-6
* asks it within 2 % of the stack's at the same corner), and nbr_min_v, the bench diode's lowest
* node voltage over the run.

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

* ---- sources
* supply ramps from 0 to vdd in 100 ns
.param tramp = 100n
.param tstop = 1.3u
.csparam tstop_v = {tstop}
* DC values: the operating point at full supply before the ramp (the transient starts from PWL's 0)
Vsup vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
* bench reference (R6-1, R8-6), as bench/pd_current.sp: an ideal 10 uA into a pmos diode on the
* bench rail vbr, outside the summed pin; its copy on vdd feeds iref behind a switch that pd opens
* (pd low here). vbr ramps with the supply; the ideal 10 uA ramps over the ramp's last 40 %, from
* vbr at 0.6 vdd, where the diode can carry it, so the diode node never goes negative (its lowest
* value is printed). l 10u: the copy's v_ds 0.1 V off the diode's costs under 1 %
Vbr vbr 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Ibr nbr 0 DC 10u PWL(0 0 {0.6*tramp} 0 {tramp} 10u)
XMBD nbr nbr vbr vbr sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBO nbs nbr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBS iref 0 nbs vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO: lo_0 high in [0, T/4) so the operating point has the stack's current path (DR13)
Vlo0   lo0s   0 PULSE({vdd} 0 {tlo/4-tedge/2}   {tedge} {tedge} {3*tlo/4-tedge} {tlo})
Vlo90  lo90s  0 PULSE(0 {vdd} {tlo/4-tedge/2}   {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s 0 PULSE(0 {vdd} {tlo/2-tedge/2}   {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s 0 PULSE(0 {vdd} {3*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF port: 50 ohm source, no tone (start-up is judged on the common modes and supply current)
Vrf rfs 0 0
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT
* ib_if, the if chain's bias sink, open: the chain is on vdd_if, outside this bench
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if 0 vdd 0 jamix_rx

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
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) v(vdd) v(xrx.ib_ct) v(nbr)
* the tails' bias at full supply, the live state that the start-up must reach
op
let bias_op = v(vdd) - v(xrx.ib_ct)
set pop = $curplot
tran 10p $&tstop_v 0 10p
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vsup) v(out_ip) v(out_in) v(out_qp) v(out_qn)
let bias_run = v(vdd) - v(xrx.ib_ct)
let bias_op = 0*time + {$pop}.bias_op
wrdata bias_start.dat bias_run bias_op
* records: vdd's current at the end (mean over the last 200 ns, uA) and the bench diode's lowest node
let isup_ua = -1e6*i(vsup)
let tend = tstop_v - 200e-9
meas tran supply_end_ua avg isup_ua from=$&tend to=$&tstop_v
meas tran nbr_min_v min v(nbr)
.endc
.end
