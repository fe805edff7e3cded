jamix model_im3: the extracted core's out-of-band IM3 at the IF, outputs held
* For the model's g3 (analysis/model_char.py): model_rf's circuit, with two RF tones of rf_dbm
* each at LO + 12 and LO + 22 MHz (the iip3 row's) and no IF test voltage. Over 40 to 540 ns
* (1220 LO periods; 1, 6 and 11 periods of 2, 12 and 22 MHz) the IF current at +2 MHz is the
* core's IM3, (3/4) g3 c_m a^3 for tones of incident amplitude a. The core's IM3 is not a
* memoryless cubic: this line, not the compression of one tone, is the one the row reads.

* ---- includes: the leaf cells come from signoff's netlist (the core extracted)
.include circuit/blixer_core.sp
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/bias_gen.sp

* ---- options
* reltol 1e-3: |g3| within 1.5 % of 1e-4's at tt (0.03 dB of iip3), 100 s less CPU a run
.options method=gear reltol=1e-3

* ---- parameters
* load trim code: the load is not here, the line is for the deck builder
.param code = 8
.param tlo = {1/2.44e9}
.param tedge = 30p
.param lbond = 1.5n
.param rf_dbm = -25
.param emf_rf = {sqrt(8*50*1e-3*pwr(10, rf_dbm/10))}
.param vcm = 0.65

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
Vrf1 rfs rfm SIN(0 {emf_rf} {2.44e9 + 12e6} 0 0 0)
Vrf2 rfm 0 SIN(0 {emf_rf} {2.44e9 + 22e6} 0 0 0)
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}
* held outputs: i(vip) is the core's current into out_ip
Vip out_ip 0 {vcm}
Vin out_in 0 {vcm}
Vqp out_qp 0 {vcm}
Vqn out_qn 0 {vcm}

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
tran 10p 540n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_im3.dat i(vip) i(vin) i(vqp) i(vqn) i(vsup)
.endc
.end
