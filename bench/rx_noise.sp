rx_noise: the load's and the next stage's own noise at the 2 MHz IF, for the receiver estimate (DR8)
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
* AC current injection, per node, into the p node; the n node gets it at phase phn
* (180: differential, 0: common mode); aci into the I pair, acq into the Q pair
.param aci=1 acq=0 phn=180

* Sources
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* mixer stand-in: four NMOS sinks of I_B/2 from a bench mirror, 100 uA unless the model's
* characterisation sets isink to the core's own DC current at the corner, each through a 0 V meter
Isk vdd nsk {isink}
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_ip s_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in s_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp s_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn s_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
Vm_ip out_ip s_ip 0
Vm_in out_in s_in 0
Vm_qp out_qp s_qp 0
Vm_qn out_qn s_qn 0
* signal currents (high-impedance, as the mixer's outputs are)
Ii_p 0 out_ip dc 0 ac {aci}
Ii_n 0 out_in dc 0 ac {aci} {phn}
Iq_p 0 out_qp dc 0 ac {acq}
Iq_n 0 out_qn dc 0 ac {acq} {phn}

* DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* stand-ins for the LNA and gain-boost bias diodes on the other two bias outputs
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* the cross pair's inputs tied to the Q outputs, as at the level
Xload out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCn_ip out_ip 0 cap_cmim w=18.26u l=18.26u
XCn_in out_in 0 cap_cmim w=18.26u l=18.26u
XCn_qp out_qp 0 cap_cmim w=18.26u l=18.26u
XCn_qn out_qn 0 cap_cmim w=18.26u l=18.26u
XRn_i out_ip out_in 0 rppd w=0.5u l=295u
XRn_q out_qp out_qn 0 rppd w=0.5u l=295u

* Noise: .noise at 2 MHz on v(out_ip, out_in) at code 8, each device's share written to
* rx_noise.raw; analysis/rx_noise_post.py sums the load's and the next stage's. The sinks stand
* in for the mixer's DC current: their noise is not the mixer's (the switching core chops its
* low-frequency current noise up to the LO) and is left out. An estimate from .noise.
.control
op
noise v(out_ip, out_in) ii_p lin 1 2e6 2e6 1
setplot noise1
set filetype=ascii
write rx_noise.raw
.endc
.end
