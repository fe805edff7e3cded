bias_wake: the tails' bias after the temperature-proportional multiplier leaves its dead state
* Row: bias_wake (project). The multiplier's zero state is unstable once any current flows (loop
* gain 8 at low current, the XMNb units' ratio), so a supply ramp starts it through its nodes'
* displacement currents whether or not its start-up works. Power-down will hold it dead (pb at
* vdd, nb at vss) and release it with no such kick. The transient starts from an operating point
* with pb held at vdd and nb, ncg at vss (.ic), releases them at t = 0 and runs 2 us; the deck
* prints bias_wake_mv, the tails' bias v(vdd) - v(ib_ct) at the end (mean over the last 200 ns)
* against an operating point at full supply.
.include circuit/bias_gen.sp
.include circuit/cp_load.sp

* Options
.options reltol=1e-4

* Parameters
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Sources
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* mixer stand-in: four NMOS sinks of I_B/2 = 100 uA from a bench mirror
Isk vdd nsk 100u
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_ip out_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in out_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp out_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn out_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u

* DUT: bias_gen and the load as in jamix_rx, with the level's wire load on ib_ct
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* stand-ins for the LNA and gain-boost bias diodes on the other two bias outputs
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
XWbt ib_ct 0 cparasitic c=20f
XWbc ib_cp 0 cparasitic c=20f
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCn_ip out_ip 0 cap_cmim w=18.26u l=18.26u
XCn_in out_in 0 cap_cmim w=18.26u l=18.26u
XCn_qp out_qp 0 cap_cmim w=18.26u l=18.26u
XCn_qn out_qn 0 cap_cmim w=18.26u l=18.26u
XRn_i out_ip out_in 0 rppd w=0.5u l=295u
XRn_q out_qp out_qn 0 rppd w=0.5u l=295u

* the dead state, as power-down holds it: the transient's operating point only
.ic v(xbias.pb)={vdd} v(xbias.nb)=0 v(xbias.ncg)=0

* Probes
.save v(vdd) v(ib_ct) v(xbias.nb) v(xbias.pb)

.control
op
let bias_op = v(vdd) - v(ib_ct)
set pop = $curplot
tran 1n 2u
let bias_run = v(vdd) - v(ib_ct)
let dead = bias_run[0]
meas tran bias_end avg bias_run from=1.8u to=2u
let opv = {$pop}.bias_op
let bias_wake_mv = 1e3*abs(bias_end - opv)
echo * tails' bias: $&dead V held dead, $&bias_end V at the end, $&opv V at the operating point
echo "bias_wake_mv = $&bias_wake_mv"
.endc
.end
