jamix model_rf: the extracted core's RF-to-IF transfer and IF output admittance, outputs held
* For the model's parameters (analysis/model_char.py). The receiver as in jamix_rx, with the load
* taken out: each IF output is held at the load's common mode vcm by a source that carries a small
* IF test voltage, and its current is the core's. The LO runs; the RF tone sits at LO + 20 MHz.
* I pair: +-vt at 40 MHz; Q pair: +-vt at 60 MHz. Over 20 to 70 ns (122 LO periods; 1, 2 and 3
* periods of 20, 40 and 60 MHz) the IF currents give the transfer (20 MHz) and the 2 x 2
* admittance (40, 60 MHz). model_char runs it at two RF levels: the small level for the transfer
* and the admittance, the large one for the cubic.

* ---- includes: the leaf cells come from signoff's netlist (the core extracted)
.include circuit/blixer_core.sp
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/bias_gen.sp

* ---- options
.options method=gear reltol=1e-4

* ---- parameters
* load trim code: the load is not here, the line is for the deck builder
.param code = 8
.param tlo = {1/2.44e9}
.param tedge = 30p
.param lbond = 1.5n
.param rf_dbm = -40
.param emf_rf = {sqrt(8*50*1e-3*pwr(10, rf_dbm/10))}
.param frf = {2.44e9 + 20e6}
.param vcm = 0.65
.param vt = 5m

* ---- sources
Vsup vdd 0 {vdd}
Iref vdd iref 10u
Vlo0   lo0s   0 PULSE({vdd} 0 {tlo/4-tedge/2}   {tedge} {tedge} {3*tlo/4-tedge} {tlo})
Vlo90  lo90s  0 PULSE(0 {vdd} {tlo/4-tedge/2}   {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s 0 PULSE(0 {vdd} {tlo/2-tedge/2}   {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s 0 PULSE(0 {vdd} {3*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
Vrf rfs 0 SIN(0 {emf_rf} {frf} 0 0 0)
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}
* held outputs: i(vip) is the core's current into out_ip
Vip out_ip 0 SIN({vcm} {vt} 40e6 0 0 0)
Vin out_in 0 SIN({vcm} {-vt} 40e6 0 0 0)
Vqp out_qp 0 SIN({vcm} {vt} 60e6 0 0 0)
Vqn out_qn 0 SIN({vcm} {-vt} 60e6 0 0 0)

* ---- DUT: jamix_rx less the load, with its wire loads
XMN rf_in vin 0 match_net
XLM vin 0 coil_lm
XCORE vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd 0 blixer_core
XBIAS iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* the load's tail bias input, as cp_ac stands it in
XMcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XWbl ib_lna 0 cparasitic c=20f
XWbg ib_gb 0 cparasitic c=20f
XWbc ib_cp 0 cparasitic c=20f

* ---- control
.control
save i(vip) i(vin) i(vqp) i(vqn) i(vsup)
tran 10p 70n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_rf.dat i(vip) i(vin) i(vqp) i(vqn) i(vsup)
.endc
.end
