jamix stack: whole receiver at one code, 600 ns transient, conversion gain to the 2 MHz IF
* Rows: function_typ (tt), function_corners (every corner); project rows stack_cm_split, stack_op_current,
* rx_function (the IF chain's output). With chain = 1 (the bench) the deck holds jamix_top, the
* front end and the IF chain on vdd_if, which is then the load's next stage, and writes chain.dat
* as well; chain = 0 (the trim's and the model's runs) holds jamix_rx with the bench's next stage.
* The deck writes stack.dat (with the source's EMF); analysis/stack_post.py fits a cos + b sin + c + d t at 2 MHz over
* 200 to 600 ns on each differential output and prints gain_i_db, gain_q_db, gain_db (lesser),
* power_uw, cm_split_mv and op_current_err_pct (DR13: stack current at t = 0 against the window's mean).

* ---- includes: the levels; the leaf cells are supplied by signoff from their own files
.include circuit/jamix_top.sp
.include circuit/if_chain.sp
.include circuit/jamix_rx.sp
.include circuit/blixer_core.sp
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/cp_load.sp
.include circuit/bias_gen.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options method=gear reltol=1e-3

* ---- parameters
* load trim code (the trim command replaces this line)
.param code = 8
* 1: the whole receiver with the IF chain; 0: the front end alone
.param chain = 1
.csparam chain_on = {chain}
.param c3 = {floor(code/8)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}
* LO 2.44 GHz, 25 % at the 50 % level, 30 ps edges; RF tone at LO + 2 MHz
.param tlo = {1/2.44e9}
.param tedge = 30p
* -50 dBm available from 50 ohm: EMF = sqrt(8 * 50 * 1e-8) = 2 mV peak. The one copy of the EMF:
* the deck writes it with its waveforms, and the post script, the trim and the model read it there
.param emf = 2m
.csparam emf_v = {emf}
.param lbond = 1.5n
* run length (make rx-chain runs longer for a steady window)
.param tstop = 600n
.csparam tstop_v = {tstop}
* RF tone at LO + 2 MHz (LO - 2 MHz for the image)
.param f_rf = 2.442e9

* ---- sources
Vsup vdd 0 {vdd}
* bench reference into iref, drawn from the supply so that the bias branch counts in power
Iref vdd iref 10u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO: all four phases high for the first LO period, then the 25 % LO from t = T (R7-1). At the
* operating point each load output carries a quarter of the branch current, its running mean, and
* the stack keeps its current path (DR13); lohold falls at T as lo_0 rises, so lo_0 stays high
Vhold  lohold 0 PWL(0 {vdd} {tlo-tedge/2} {vdd} {tlo+tedge/2} 0)
Vlo0   lo0s   lohold PULSE(0 {vdd} {tlo-tedge/2}     {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo90  lo90s  lohold PULSE(0 {vdd} {5*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s lohold PULSE(0 {vdd} {3*tlo/2-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s lohold PULSE(0 {vdd} {7*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF: tone at 2.442 GHz, phase 0 at t = 0, 50 ohm source, bondwire to the pad
Vrf rfs 0 SIN(0 {emf} {f_rf} 0 0 0)
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT
.if (chain == 1)
Vsup_if vdd_if 0 {vdd}
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn if_ip if_in if_qp if_qn code0 code1 code2 code3 iref 0 vdd vdd_if 0 jamix_top
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u
.else
* ib_if, the if chain's bias sink, open: the chain is on vdd_if, outside this deck
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if 0 vdd 0 jamix_rx
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
* 150 kohm: rppd 0.5u x 295u (577 squares with its heads)
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u
.endif

* ---- probes and control
.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup)
if chain_on gt 0.5
  save v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsup_if)
end
tran 10p $&tstop_v 0 10p
set wr_singlescale
set wr_vecnames
let emf = emf_v + 0*time
wrdata stack.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsup) emf
if chain_on gt 0.5
  wrdata chain.dat v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsup_if)
end
.endc
.end
