model_chain: the IF chain's block transfers for the model (biquads, polyphase filter, buffers)
* The chain alone on vdd_if with bias_gen for ib_if, its inputs driven by ideal sources at the
* load's common mode, the stack's next stage on its outputs. .ac in the +IF sequence (Q lags I by
* 90 deg) and then in the -IF sequence (Q leads), 1 V across each input pair. The deck writes
* model_chain_p.dat and model_chain_m.dat (one a sequence): frequency, then the real and imaginary
* parts of each pair's differential voltage: the inputs, the biquads' outputs, the filter's outputs
* (the buffers' gates) and the chain's outputs. analysis/model_char.py fits the model's sections.

* ---- includes
.include circuit/bias_gen.sp
.include circuit/if_chain.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options reltol=1e-4

* ---- parameters
* the runner's load code (no load in this deck)
.param code = 8
* the load's common mode (the model sets its cp_ac figure; the chain is AC-coupled)
.param vcm = 0.61

* ---- sources
Vdd vdd 0 {vdd}
Vdd_if vdd_if 0 {vdd}
Iref vdd iref 10u
Vin_ip in_ip 0 dc {vcm} ac 0.5 0
Vin_in in_in 0 dc {vcm} ac 0.5 180
Vin_qp in_qp 0 dc {vcm} ac 0.5 -90
Vin_qn in_qn 0 dc {vcm} ac 0.5 90

* ---- DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* stand-ins for the front end's bias diodes
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMct ib_ct ib_ct vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xif in_ip in_in in_qp in_qn if_ip if_in if_qp if_qn ib_if 0 vdd_if 0 if_chain
* the biquads' own sections: a copy of each on the same inputs, its outputs open (the filter's
* load is the filter's part of the model), its bias a copy of the chain's (two units from ib_if)
XPRIa ib_ri ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPRIb ib_ri ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPRQa ib_rq ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPRQb ib_rq ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBRI in_ip in_in ri_p ri_n ib_ri 0 vdd_if vdd_if 0 if_biquad
XBRQ in_qp in_qn rq_p rq_n ib_rq 0 vdd_if vdd_if 0 if_biquad
* their bias lines and outputs' wire, as in if_chain
XWri ib_ri 0 cparasitic c=20f
XWrq ib_rq 0 cparasitic c=20f
XWrip ri_p 0 cparasitic c=10f
XWrin ri_n 0 cparasitic c=10f
XWrqp rq_p 0 cparasitic c=10f
XWrqn rq_n 0 cparasitic c=10f
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

* ---- control
.control
save v(in_ip) v(in_in) v(in_qp) v(in_qn) v(ri_p) v(ri_n) v(rq_p) v(rq_n) v(xif.bi_p) v(xif.bi_n) v(xif.bq_p) v(xif.bq_n)
+ v(xif.f_ip) v(xif.f_in) v(xif.f_qp) v(xif.f_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn)
* 20 points a decade, 10 kHz to 100 MHz: the coupling's corner to past the filter's poles
foreach seq 1 -1
  set file = model_chain_p.dat
  if $seq < 0
    set file = model_chain_m.dat
    alter @vin_qp[acphase] = 90
    alter @vin_qn[acphase] = -90
  end
  ac dec 20 10k 100meg
  set run = $curplot
  let ii = v(in_ip) - v(in_in)
  let iq = v(in_qp) - v(in_qn)
  let ri = v(ri_p) - v(ri_n)
  let rq = v(rq_p) - v(rq_n)
  let bi = v(xif.bi_p) - v(xif.bi_n)
  let bq = v(xif.bq_p) - v(xif.bq_n)
  let fi = v(xif.f_ip) - v(xif.f_in)
  let fq = v(xif.f_qp) - v(xif.f_qn)
  let oi = v(if_ip) - v(if_in)
  let oq = v(if_qp) - v(if_qn)
  * a plot with a real frequency scale, so wrdata writes one column a vector
  setplot new
  let frequency = real({$run}.frequency)
  foreach name ii iq ri rq bi bq fi fq oi oq
    let {$name}_re = real({$run}.{$name})
    let {$name}_im = imag({$run}.{$name})
  end
  setscale frequency
  set wr_singlescale
  set wr_vecnames
  wrdata $file ii_re ii_im iq_re iq_im ri_re ri_im rq_re rq_im bi_re bi_im bq_re bq_im fi_re fi_im fq_re fq_im oi_re oi_im oq_re oq_im
  setplot $run
end
.endc
.end
