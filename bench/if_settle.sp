if_settle: the IF chain's settling from its supply ramp, the load's outputs moving at start-up
* Row if_settle. The chain alone: vdd_if ramps from 0 over 100 ns; its inputs follow the front
* end's start-up as the load's outputs do (up with the supply, held near vdd while the stack
* starts, then down to the load's common mode by 800 ns: a 0.4 to 0.6 V step through the
* coupling), with no signal. The deck writes if_settle.dat; analysis/if_settle_post.py times the
* chain's supply current and output common modes (5 % of final) and its differential outputs
* (1 mV of final) from t = 0 in an 8 us run.

* ---- includes
.include circuit/bias_gen.sp
.include circuit/if_chain.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options method=gear reltol=1e-4

* ---- parameters
* the load's common mode at tt (0.50 to 0.74 V over corners)
.param vcm = 0.61

* ---- sources
Vdd vdd 0 PWL(0 0 100n {vdd})
Vdd_if vdd_if 0 PWL(0 0 100n {vdd})
Iref vdd iref PWL(0 0 100n 10u)
Vin_i in_i 0 PWL(0 0 100n {vdd} 300n {vdd} 800n {vcm})
Vin_q in_q 0 PWL(0 0 100n {vdd} 300n {vdd} 800n {vcm})
* the load's output resistance, about 3 kohm a node
XRip in_i in_ip 0 rppd w=0.5u l=6u
XRin in_i in_in 0 rppd w=0.5u l=6u
XRqp in_q in_qp 0 rppd w=0.5u l=6u
XRqn in_q in_qn 0 rppd w=0.5u l=6u

* ---- DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMct ib_ct ib_ct vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xif in_ip in_in in_qp in_qn if_ip if_in if_qp if_qn ib_if 0 vdd_if 0 if_chain
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

* ---- control
.control
save v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd_if)
tran 2n 8u 0 5n
set wr_singlescale
set wr_vecnames
wrdata if_settle.dat i(vdd_if) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.endc
.end
