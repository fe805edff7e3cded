jamix pd_current: the receiver's supply current in power-down, LO running
* Project rows pd_current (tt, ss_cold) and pd_current_hot (ff_hot). jamix_top with pd high: the
* operating point is taken in power-down with the LO sources at their t = 0 values, so the chain's
* couplings start at their power-down charge (R8-1); the transient then runs the LO for 25 ns and
* the deck prints pd_current_ua, vdd's and vdd_if's currents summed, averaged over 40 LO periods
* from 5 ns, and the same sum at the operating point. The bench reference is off with pd (R6-1).
* The outputs' power-down levels are printed for the ports table. make pd-entry runs the same deck
* from the running state with pd rising at tpd = 50 ns over 5 us (R8-1's entry charge), and
* analysis/pd_entry_post.py reads pd_current.dat.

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
.param code = 8
.param c3 = {floor(code/8)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}
.param tlo = {1/2.44e9}
.param tedge = 30p
.param lbond = 1.5n
* pd rises at tpd (0: high from the operating point on); the run's length
.param tpd = 0
.param tstop = 25n
.csparam tpd_v = {tpd}
.csparam tstop_v = {tstop}
.csparam tlo_v = {tlo}

* ---- sources
Vsup vdd 0 {vdd}
Vsup_if vdd_if 0 {vdd}
.if (tpd > 0)
Vpd pd 0 PWL(0 0 {tpd} 0 {tpd+1n} {vdd})
.else
Vpd pd 0 {vdd}
.endif
* bench reference (R6-1, R8-6): an ideal 10 uA into a pmos diode on the bench rail vbr, outside the
* summed pins; its copy on vdd feeds iref behind a switch that pd opens. l 10u: the copy's v_ds
* 0.1 V off the diode's costs under 1 %
Vbr vbr 0 {vdd}
Ibr nbr 0 10u
XMBD nbr nbr vbr vbr sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBO nbs nbr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBS iref pd nbs vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO running through power-down, from the stack deck's start: all four phases high for the first
* LO period (R7-1), so that a run with pd rising later leaves from the running state
Vhold  lohold 0 PWL(0 {vdd} {tlo-tedge/2} {vdd} {tlo+tedge/2} 0)
Vlo0   lo0s   lohold PULSE(0 {vdd} {tlo-tedge/2}     {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo90  lo90s  lohold PULSE(0 {vdd} {5*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s lohold PULSE(0 {vdd} {3*tlo/2-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s lohold PULSE(0 {vdd} {7*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF port: 50 ohm source, no tone
Vrf rfs 0 0
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn if_ip if_in if_qp if_qn code0 code1 code2 code3 iref pd vdd vdd_if 0 jamix_top
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

* ---- probes and control
.control
save i(vsup) i(vsup_if) v(pd) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(iref)
op
let op_ua = -1e6*(i(vsup) + i(vsup_if))
echo "pd_op_ua = $&op_ua"
if tpd_v eq 0
  print v(out_ip) v(out_in) v(out_qp) v(out_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(iref)
end
tran 10p $&tstop_v 0 10p
let isum = -1e6*(i(vsup) + i(vsup_if))
set wr_singlescale
set wr_vecnames
wrdata pd_current.dat isum v(pd)
if tpd_v eq 0
  let t1 = 5n + 40*tlo_v
  meas tran pd_current_ua avg isum from=5n to=$&t1
end
.endc
.end
