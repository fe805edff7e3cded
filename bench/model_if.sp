jamix model_if: the extracted core's IF current against its outputs' voltage, outputs held
* For the model's IF-node cubic (analysis/model_char.py): model_rf's circuit with no RF and no IF
* test tone, the outputs held at the load's common mode vcm, and the I pair's difference held at
* nine offsets from -120 to +120 mV (the Q pair at vcm). Each offset is its own 20 ns run; the
* mean of each output's current over 10 to 20 ns (24 LO periods) is the core's DC current there.
* model_char fits the I pair's own current and the Q pair's to odd polynomials in the I pair's
* differential-mode voltage, as cp_dc reads the load (the Q pair's sweep, the same by symmetry
* within 0.4 uS and 2e-4 A/V^3 at tt, is left out: 190 s of CPU).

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
.param vcm = 0.65
.csparam vcm_c = {vcm}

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
* the source's 50 ohm, no tone
Rs  0 rfb 50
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
save i(vip) i(vin) i(vqp) i(vqn)
foreach n 0 1 2 3 4 5 6 7 8
  let vd = -0.12 + 0.03*$n
  let vhi = vcm_c + vd/2
  let vlo = vcm_c - vd/2
  alter vip dc = $&vhi
  alter vin dc = $&vlo
  tran 10p 20n 0 10p
  meas tran a_ip avg i(vip) from=10n to=20n
  meas tran a_in avg i(vin) from=10n to=20n
  meas tran a_qp avg i(vqp) from=10n to=20n
  meas tran a_qn avg i(vqn) from=10n to=20n
  echo "if_vd_{$n} = $&vd"
  echo "if_ip_{$n} = $&a_ip"
  echo "if_in_{$n} = $&a_in"
  echo "if_qp_{$n} = $&a_qp"
  echo "if_qn_{$n} = $&a_qn"
  destroy all
end
.endc
.end
