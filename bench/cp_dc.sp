cp_dc: complex-pole load large-signal: the cubic of each pair and of the cross pairs
* For the model's parameters (analysis/model_char.py). A floating source across the I pair steps
* its difference from -120 to +120 mV with its common mode free; a zero-volt source shorts the Q
* pair's difference. The I source's current gives g_L and the pair's cubic; the Q short's, g_c
* and the cross pairs' cubic. Codes 0, 8 and 15. The mixer's average current stands in as in cp_ac.

* Includes
.include circuit/bias_gen.sp
.include circuit/cp_load.sp

* Options
.options reltol=1e-4

* Parameters
.param code=8
.param isink = 100u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Sources
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* mixer stand-in: four NMOS sinks of I_B/2 from a bench mirror, 100 uA unless the model's
* characterisation sets isink to the core's own DC current at the corner
Isk vdd nsk {isink}
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_ip out_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in out_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp out_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn out_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
* i(vdi): current out of out_ip through the source into out_in; i(vsq) likewise for the Q pair
Vdi out_ip out_in 0
Vsq out_qp out_qn 0

* DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
* next stage: 150 kohm rppd across each pair (its capacitors carry no DC)
XRn_i out_ip out_in 0 rppd w=0.5u l=295u
XRn_q out_qp out_qn 0 rppd w=0.5u l=295u

.control
op
let vhi = v(vdd)
set vh = "$&vhi"
foreach c 0 8 15
  let vb0 = $vh*($c - 2*floor($c/2))
  let vb1 = $vh*(floor($c/2) - 2*floor($c/4))
  let vb2 = $vh*(floor($c/4) - 2*floor($c/8))
  let vb3 = $vh*floor($c/8)
  alter vc0 dc = $&vb0
  alter vc1 dc = $&vb1
  alter vc2 dc = $&vb2
  alter vc3 dc = $&vb3
  dc vdi -0.12 0.12 0.01
  set wr_singlescale
  set wr_vecnames
  wrdata cp_dc_c{$c}.dat i(vdi) i(vsq)
end
echo "cp_dc_codes = 3"
.endc
.end
