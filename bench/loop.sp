loop: stability of the complex-pole load's I/Q cross loop (Tian's probe), differential and common mode
* Includes
.include circuit/bias_gen.sp
.include circuit/cp_load.sp
.include circuit/coil_lm.sp
.include circuit/match_net.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/core_wires.sp

* Options
.options reltol=1e-4

* Parameters
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
* probe: vl = voltage injection, il = current injection; phn = 180 for the differential
* loop (p and n lines in antiphase), 0 for the common-mode loop (CM_I - CM_Q)
.param vl=1 il=0 phn=180
* bondwire of the boost-loop circuit's RF port
.param lbond = 1.5n

* Sources
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* mixer stand-in: four NMOS sinks of I_B/2 = 100 uA from a bench mirror, each through a 0 V meter
Isk vdd nsk 100u
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_ip s_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in s_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp s_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn s_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
Vm_ip out_ip s_ip 0
Vm_in out_in s_in 0
Vm_qp out_qp s_qp 0
Vm_qn out_qn s_qn 0
* Tian's probe in both lines of the Q pair, where they enter the Q->I cross pair's gates:
* a side = xq_p/xq_n (forward, into the gates), b side = out_qp/out_qn (return, from the load)
Vlp xq_p out_qp dc 0 ac {vl}
Vln xq_n out_qn dc 0 ac {vl} {phn}
Ilp 0 out_qp dc 0 ac {il}
Iln 0 out_qn dc 0 ac {il} {phn}

* DUT
Xbias iref ib_lna ib_gb ib_cp ib_ctb ib_if 0 vdd 0 bias_gen
* meter on the tails' bias line, load to bias_gen
Vm_ct ib_ct ib_ctb 0
* stand-ins for the LNA and gain-boost bias diodes on the other two bias outputs
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload out_ip out_in out_qp out_qn xq_p xq_n code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCn_ip out_ip 0 cap_cmim w=18.26u l=18.26u
XCn_in out_in 0 cap_cmim w=18.26u l=18.26u
XCn_qp out_qp 0 cap_cmim w=18.26u l=18.26u
XCn_qn out_qn 0 cap_cmim w=18.26u l=18.26u
XRn_i out_ip out_in 0 rppd w=0.5u l=295u
XRn_q out_qp out_qn 0 rppd w=0.5u l=295u

* ==== the gain-boost loop (vg1 -> M1 -> vin -> inverter -> vg1), LO 0 held on ====
* A second circuit in this deck, its nodes prefixed b_: jamix_rx's front end cell by cell with
* the real load at code 8, broken at vg1 between A_GB's output (b_vg1a) and M1's coupling
* capacitor (b_vg1). Tian's probe: Vb_inj (series, voltage injection), Ib_inj (shunt, current
* injection into M1's side). T_v = -v(vg1a)/v(vg1), T_i = i(Vinj)/(1 - i(Vinj)),
* T = (T_v T_i - 1)/(T_v + T_i + 2). The loop is band-pass (the coil shorts vin below the band,
* the inverter's pole cuts it above): its phase margin is the least of 180 - |phase| over all
* unity crossings, 180 where |T| never reaches 1 (the log says so).
* ---- sources
Vb_sup b_vdd 0 {vdd}
* bench reference, 10 uA into iref
Ib_ref b_vdd b_iref 10u
* LO 0 held on (lo_0 at vdd), the other phases off, each through the bench's 50 ohm
Vb_lo0 b_lo0s 0 {vdd}
Vb_lo90 b_lo90s 0 0
Vb_lo180 b_lo180s 0 0
Vb_lo270 b_lo270s 0 0
Rb_lo0 b_lo0s b_lo_0 50
Rb_lo90 b_lo90s b_lo_90 50
Rb_lo180 b_lo180s b_lo_180 50
Rb_lo270 b_lo270s b_lo_270 50
* load trim code 8 (1000b), CMOS levels
Vb_c0 b_code0 0 0
Vb_c1 b_code1 0 0
Vb_c2 b_code2 0 0
Vb_c3 b_code3 0 {vdd}
* RF port: 1 V EMF (AC), 50 ohm, bondwire to the pad
Vb_rf b_rfs 0 DC 0 AC 1
Rb_s b_rfs b_rfb 50
Lb_bond b_rfb b_rf_in {lbond}

* ---- DUT: jamix_rx's front end cell by cell, the boost loop broken at vg1
Xb_MN b_rf_in b_vin 0 match_net
Xb_LM b_vin 0 coil_lm
Xb_LNA b_vin b_vg1 b_lna_pd b_lna_nd b_ib_lna 0 balun_lna
Xb_GB b_vin b_vg1a b_ib_gb b_vdd 0 gain_boost
* Tian's probe at the break: Vinj (series, voltage injection) and Iinj (shunt, current
* injection into M1's side); each AC run drives one of them
Vb_inj b_vg1 b_vg1a 0 AC 1
Ib_inj 0 b_vg1 0 AC 0
Vb_bp b_lna_p b_lna_pd 0
Vb_bn b_lna_n b_lna_nd 0
Xb_MIX b_lna_p b_lna_n b_lo_0 b_lo_90 b_lo_180 b_lo_270 b_out_ip b_out_in b_out_qp b_out_qn 0 iq_mixer
Xb_BIAS b_iref b_ib_lna b_ib_gb b_ib_cp b_ib_ct b_ib_if 0 b_vdd 0 bias_gen
* the drawn core's wiring on its inner nets; vg1's on the amplifier's side of the break
Xb_WC b_lna_p b_lna_n b_vin b_vg1a 0 core_wires
* ---- the real load and the next stage, as in jamix_rx: cp_load at code 8 (code3 high), its
* tail bias from bias_gen's ib_cp, xq_p/xq_n tied to the Q outputs; the level's wire loads
Xb_LOAD b_out_ip b_out_in b_out_qp b_out_qn b_out_qp b_out_qn b_code0 b_code1 b_code2 b_code3 b_ib_cp b_ib_ct b_vdd 0 cp_load
Xb_Wip b_out_ip 0 cparasitic c=15f
Xb_Win b_out_in 0 cparasitic c=15f
Xb_Wqp b_out_qp 0 cparasitic c=15f
Xb_Wqn b_out_qn 0 cparasitic c=15f
Xb_Wbl b_ib_lna 0 cparasitic c=20f
Xb_Wbg b_ib_gb 0 cparasitic c=20f
Xb_Wbc b_ib_cp 0 cparasitic c=20f
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd (0.5u x 295u) across each pair
Xb_Cip b_out_ip 0 cap_cmim w=18.26u l=18.26u
Xb_Cin b_out_in 0 cap_cmim w=18.26u l=18.26u
Xb_Cqp b_out_qp 0 cap_cmim w=18.26u l=18.26u
Xb_Cqn b_out_qn 0 cap_cmim w=18.26u l=18.26u
Xb_Ri b_out_ip b_out_in 0 rppd w=0.5u l=295u
Xb_Rq b_out_qp b_out_qn 0 rppd w=0.5u l=295u

* Probes
.save v(xq_p) v(xq_n) v(out_qp) v(out_qn) i(vlp) i(vln) i(vm_ip) i(vm_in) i(vm_qp) i(vm_qn) v(b_vg1) v(b_vg1a) i(vb_inj) i(vm_ct)

.control
* Method (Tian's probe, Middlebrook's general formula): a = gate side (xq), b = load side (out_q).
* Voltage run: Tv = -v_b/v_a. Current run (1 A into each line): i_a = current from b into a
* through the 0 V sources; Ti = -(i_a - i_inj)/i_a, i_inj = 2 A summed over the two lines.
* Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), exact with both sides loaded as in the circuit.
* Differential: p minus n of each quantity; common mode: p plus n. At DC the differential T is
* (g_c/g_L)^2, as bench/cp_ac.sp finds it from its own measure of g_c and g_L.
* -- the tails' bias at code 8 (R7-5): ib_ct's current and one cross pair's tail
op
let ib_ct_ua = i(vm_ct)*1e6
let tail_ua = abs(@n.xload.xt_i.nsg13_lv_pmos[ids])*1e6
echo "ib_ct_ua = $&ib_ct_ua"
echo "tail_ua = $&tail_ua"
set errmax = 0
set cmmax = 0
foreach c 0 8 15
  alterparam code=$c
  * -- operating point of the very circuit that the .ac runs linearise: all four sinks biased?
  alterparam vl=1
  alterparam il=0
  alterparam phn=180
  reset
  op
  let isk = vector(4)
  let isk[0] = i(vm_ip)
  let isk[1] = i(vm_in)
  let isk[2] = i(vm_qp)
  let isk[3] = i(vm_qn)
  let err = 100*vecmax(abs(isk/100e-6 - 1))
  echo * code $c: sink currents $&isk A, worst error $&err %
  if err > $errmax
    set errmax = "$&err"
  end
  * -- differential loop: voltage run, then current run
  ac dec 100 1k 1g
  set pvr = $curplot
  alterparam vl=0
  alterparam il=1
  reset
  ac dec 100 1k 1g
  set pir = $curplot
  let tv = -({$pvr}.v(out_qp) - {$pvr}.v(out_qn))/({$pvr}.v(xq_p) - {$pvr}.v(xq_n))
  let ia = -({$pir}.i(vlp) - {$pir}.i(vln))
  let ti = -(ia - 2)/ia
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let t0 = real(t[0])
  let ph0 = tph[0]
  echo * code $c: differential cross-loop gain at 1 kHz $&t0, phase $&ph0 deg
  if t0 < 0
    * negative DC loop gain: the cross coupling is positive feedback (one pair's drains swapped)
    set pm$c = 0
    echo * code $c: positive feedback in the differential cross loop: phase margin taken as 0
  else
    if vecmax(tmag) < 1
      set pm$c = 180
      echo * code $c: the differential cross loop never reaches unity gain: phase margin taken as 180
    else
      * phase from its DC value (0 deg); the last unity crossing
      let tphn = tph - 360*floor((ph0 + 180)/360)
      meas ac loop_fu_hz_c$c when tdb=0 fall=last
      meas ac loop_phase_deg_c$c find tphn at=loop_fu_hz_c$c
      let pmv = 180 + loop_phase_deg_c$c
      set pm$c = "$&pmv"
    end
  end
  * -- common-mode loop (CM_I - CM_Q): same probe, lines in phase
  alterparam phn=0
  alterparam vl=1
  alterparam il=0
  reset
  ac dec 100 1k 1g
  set pvr = $curplot
  alterparam vl=0
  alterparam il=1
  reset
  ac dec 100 1k 1g
  set pir = $curplot
  let tvc = -({$pvr}.v(out_qp) + {$pvr}.v(out_qn))/({$pvr}.v(xq_p) + {$pvr}.v(xq_n))
  let iac = -({$pir}.i(vlp) + {$pir}.i(vln))
  let tic = -(iac - 2)/iac
  let tc = (tvc*tic - 1)/(tvc + tic + 2)
  let tcmax = vecmax(mag(tc))
  echo * code $c: largest common-mode cross-loop gain $&tcmax
  if tcmax > $cmmax
    set cmmax = "$&tcmax"
  end
end
echo "load_bias_err_pct = $errmax"
if $errmax > 10
  echo * a load node is not biased in the operating point: no phase margin is reported
  echo "phase_margin_deg = 0"
  echo "phase_margin_deg = 0"
  echo "phase_margin_deg = 0"
else
  echo * differential cross loop, codes 0, 8, 15:
  echo "phase_margin_deg = $pm0"
  echo "phase_margin_deg = $pm8"
  echo "phase_margin_deg = $pm15"
end
echo "cm_loop_gain = $cmmax"
* -- the gain-boost loop (phases in radians from ph())
unset units
* run 1: voltage injection
alter vb_inj acmag = 1
alter ib_inj acmag = 0
ac dec 40 1e6 1e11
set pbv = $curplot
let bl_va1 = v(b_vg1a)
let bl_vb1 = v(b_vg1)
* run 2: current injection
alter vb_inj acmag = 0
alter ib_inj acmag = 1
ac dec 40 1e6 1e11
let bl_ix = i(vb_inj)
let bl_tv = -{$pbv}.bl_va1/{$pbv}.bl_vb1
let bl_ti = bl_ix/(1 - bl_ix)
let bl_tl = (bl_tv*bl_ti - 1)/(bl_tv + bl_ti + 2)
let bl_mg = mag(bl_tl)
let bl_phd = 180/pi*ph(bl_tl)
let bl_npts = length(bl_mg)
let bl_pm = 180
let bl_ncross = 0
let bl_k = 1
while bl_k < bl_npts
  let bl_a = bl_mg[bl_k-1] - 1
  let bl_b = bl_mg[bl_k] - 1
  if bl_a*bl_b < 0
    let bl_fr = bl_a/(bl_a - bl_b)
    let bl_p0 = bl_phd[bl_k-1]
    let bl_p1 = bl_phd[bl_k]
    let bl_phx = bl_p0 + bl_fr*(bl_p1 - bl_p0)
    if abs(bl_p1 - bl_p0) > 180
      let bl_phx = bl_p0
    end
    let bl_pmx = 180 - abs(bl_phx)
    if bl_pmx < bl_pm
      let bl_pm = bl_pmx
    end
    let bl_ncross = bl_ncross + 1
  end
  let bl_k = bl_k + 1
end
if bl_ncross = 0
  echo "* boost loop: |T| stays below 1 at every frequency; phase_margin_deg printed as 180 by convention"
end
let bl_glf = db(bl_mg[0])
let bl_gpk = db(vecmax(bl_mg))
echo "phase_margin_deg = $&bl_pm"
echo "boost_loop_gain_db = $&bl_glf"
echo "boost_loop_peak_db = $&bl_gpk"
echo "boost_loop_crossings = $&bl_ncross"
.endc
.end
