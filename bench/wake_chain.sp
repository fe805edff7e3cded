wake_chain: the IF chain woken from power-down, its inputs moving as the load's outputs do
* Row wake_chain (R6-4, R8-1). bias_gen and cp_load as in jamix_rx, a bench stand-in for the
* mixer's current (four nmos sinks of I_B/2 from a bench mirror that pd turns off, as
* bench/bias_wake.sp), the chain (if_chain on vdd_if) on the load's outputs and the chain's next
* stage as in bench/if_settle.sp; no LO. The transient's operating point is taken with pd high, so
* the load's outputs stand at their power-down level (about 1.0 V, on the load's diodes) and the
* couplings hold their power-down charge (R8-1); pd falls at 50 ns (1 ns edge), and the sinks,
* bias_gen and the chain wake together, the load's outputs falling to their running level (about
* 0.6 V) through the coupling. The deck writes wake_chain.dat as bench/if_settle.sp writes
* if_settle.dat (and the load's outputs); analysis/if_settle_post.py, counting from pd's fall
* (--from-ns 50), prints wake_chain_ns: until vdd_if's current and the output common modes stay
* within 5 % and the differential outputs within 1 mV of their final values (final: the mean over
* the last 500 ns of a 6 us run). Records: if_op_ua, vdd_if's current in a running operating point
* (pd low: Vpd's DC value), if_end_ua, the same over the last 500 ns, and their difference in %.

* ---- includes
.include circuit/bias_gen.sp
.include circuit/cp_load.sp
.include circuit/if_chain.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options method=gear reltol=1e-4

* ---- parameters
.param code = 8
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8)}
* pd falls at tpd (the post counts from it: keep signoff/jamix.toml's --from-ns with it)
.param tpd = 50n
.param tstop = 6u
.csparam tstop_v = {tstop}

* ---- sources
Vdd vdd 0 {vdd}
Vdd_if vdd_if 0 {vdd}
* pd: DC low, the running operating point printed as a record; the transient starts from PWL's
* value at t = 0, high: its operating point is taken in power-down
Vpd pd 0 DC 0 PWL(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
* bench reference (R6-1, R8-6), as bench/pd_current.sp: an ideal 10 uA into a pmos diode on the
* bench rail vbr, outside the supplies; its copy on vdd feeds iref behind a switch that pd opens
Vbr vbr 0 {vdd}
Ibr nbr 0 10u
XMBD nbr nbr vbr vbr sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBO nbs nbr vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMBS iref pd nbs vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* the mixer's stand-in: four nmos sinks of I_B/2 = 100 uA from a bench mirror on vbr; pd pulls the
* mirror's gate to vss, as power-down turns the lna's bias and with it the stack off. On release
* its 100 uA charges the five gates (about 24 pF) in about 100 ns, about as the stack wakes
Isk vbr nsk 100u
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMskS nsk pd 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMs_ip out_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in out_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp out_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn out_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u

* ---- DUT: bias_gen and the load as in jamix_rx, the chain as in jamix_top, with their wire loads
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if pd vdd 0 bias_gen
* stand-ins for the LNA and gain-boost bias diodes on the other two bias outputs
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
Xif out_ip out_in out_qp out_qn if_ip if_in if_qp if_qn ib_if pd vdd_if 0 if_chain
XWbl ib_lna 0 cparasitic c=20f
XWbg ib_gb 0 cparasitic c=20f
XWbt ib_ct 0 cparasitic c=20f
XWbc ib_cp 0 cparasitic c=20f
XWbi ib_if 0 cparasitic c=30f
* the load's outputs: jamix_rx's 15 fF and jamix_top's 20 fF
XWip out_ip 0 cparasitic c=35f
XWin out_in 0 cparasitic c=35f
XWqp out_qp 0 cparasitic c=35f
XWqn out_qn 0 cparasitic c=35f
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

* ---- control
.control
save v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd_if) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pd)
* the chain's running operating point (pd low), for the record
op
let if_op = -1e6*i(vdd_if)
let load_cm_op = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn))/4
echo "if_op_ua = $&if_op"
echo "* the load's outputs' mean at the running operating point: $&load_cm_op V"
set pop = $curplot
tran 2n $&tstop_v 0 5n
let load_cm = (v(out_ip) + v(out_in) + v(out_qp) + v(out_qn))/4
let load_cm_pd = load_cm[0]
echo "* the load's outputs' mean in power-down (t = 0): $&load_cm_pd V"
set wr_singlescale
set wr_vecnames
wrdata wake_chain.dat i(vdd_if) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pd)
let ifua = -1e6*i(vdd_if)
let tend = tstop_v - 500e-9
meas tran if_end_ua avg ifua from=$&tend to=$&tstop_v
let opv = {$pop}.if_op
let if_end_dev_pct = 100*(if_end_ua/opv - 1)
echo "if_end_dev_pct = $&if_end_dev_pct"
.endc
.end
