cp_ac: complex-pole load small-signal: g_L per code, pole centre and bandwidth, image rejection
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

* Probes
.save v(vdd) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vm_ip) i(vm_in) i(vm_qp) i(vm_qn)

.control
* Method: two .ac runs per code (1 A differential into the I pair, then into the Q pair) give
* the half-circuit impedance matrix Z (node voltage per ampere into the p node); its inverse Y
* separates the load from the cross pairs: g_L = Re Y_II (the cross pairs sit in Y_IQ = +g_c,
* Y_QI = -g_c), C = Im Y_II / omega. The I output for a +IF input (i_Q lags i_I by 90 deg) is
* Z_II - j Z_IQ, for a -IF input Z_II + j Z_IQ. gl includes the next stage (13.3 uS a node) and
* the sinks' g_ds (13 uS). I/Q balance (under mismatch): the Q output for a +IF input is
* Z_QI - j Z_QQ, ideally -j times the I output; its gain and phase error against that, and the
* image rejection of the I and of the Q output.
* Cost: codes and drives change by alter on the sources, with no reset (a reset rebuilds every
* device); every figure is read at 2 MHz, index 0 of three points (ngspice makes one point of
* lin 2); codes 0, 8 and 15 add the pole, balance and common-mode figures.
op
let vhi = v(vdd)
set vh = "$&vhi"
set vmin = 10
set gcmmin = 1e6
set prev = 0
set stepmax = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vb0 = $vh*($c - 2*floor($c/2))
  let vb1 = $vh*(floor($c/2) - 2*floor($c/4))
  let vb2 = $vh*(floor($c/4) - 2*floor($c/8))
  let vb3 = $vh*floor($c/8)
  alter vc0 dc = $&vb0
  alter vc1 dc = $&vb1
  alter vc2 dc = $&vb2
  alter vc3 dc = $&vb3
  alter @ii_p[acmag] = 1
  alter @ii_n[acmag] = 1
  alter @ii_n[acphase] = 180
  alter @iq_p[acmag] = 0
  alter @iq_n[acmag] = 0
  op
  let vo = vector(4)
  let vo[0] = v(out_ip)
  let vo[1] = v(out_in)
  let vo[2] = v(out_qp)
  let vo[3] = v(out_qn)
  let vlo = vecmin(vo)
  echo * code $c: outputs $&vo V
  if $c = 8
    let vcm = mean(vo)
    echo "vout_cm_v_c8 = $&vcm"
  end
  if vlo < $vmin
    set vmin = "$&vlo"
  end
  set full = 0
  if ($c = 0) | ($c = 8) | ($c = 15)
    set full = 1
  end
  ac lin 3 2meg 4meg
  set pI = $curplot
  alter @ii_p[acmag] = 0
  alter @ii_n[acmag] = 0
  alter @iq_p[acmag] = 1
  alter @iq_n[acmag] = 1
  alter @iq_n[acphase] = 180
  ac lin 3 2meg 4meg
  set pQ = $curplot
  let zii = ({$pI}.v(out_ip) - {$pI}.v(out_in))/2
  let zqi = ({$pI}.v(out_qp) - {$pI}.v(out_qn))/2
  let ziq = ({$pQ}.v(out_ip) - {$pQ}.v(out_in))/2
  let zqq = ({$pQ}.v(out_qp) - {$pQ}.v(out_qn))/2
  let det = zii*zqq - ziq*zqi
  let yii = zqq/det
  let yiq = -ziq/det
  let vpos = mag(zii - j(ziq))
  let vneg = mag(zii + j(ziq))
  let k2 = 0
  let gl = 1e3*real(yii[k2])
  echo "gl_ms_c$c = $&gl"
  * trim step: change of the +2 MHz response from the previous code
  let zdb = 20*log10(vpos[k2])
  echo "zpos_db_c$c = $&zdb"
  if $c > 0
    let st = abs($prev - zdb)
    echo * code $c: +2 MHz response $&zdb dB ohm, step $&st dB
    if st > $stepmax
      set stepmax = "$&st"
    end
  else
    let zdb0 = zdb
    set z0 = "$&zdb0"
  end
  set prev = "$&zdb"
  if $full = 1
    let irr = 20*log10(vpos[k2]/vneg[k2])
    echo "irr_db_c$c = $&irr"
    * I/Q balance at 2 MHz; irr_load_db and the balance errors are printed at each code and
    * judged at each
    let vqpos = zqi - j(zqq)
    let vqneg = zqi + j(zqq)
    let irrq = 20*log10(mag(vqpos[k2])/mag(vqneg[k2]))
    echo "irr_q_db_c$c = $&irrq"
    let irv = vector(2)
    let irv[0] = irr
    let irv[1] = irrq
    let irrw = vecmin(irv)
    echo "irr_load_db = $&irrw"
    let iqr = vqpos[k2]/(zii[k2] - j(ziq[k2]))
    let gerr = 100*abs(mag(iqr) - 1)
    let perr = abs(180/pi*ph(iqr) + 90)
    echo "iq_gain_err_pct_c$c = $&gerr"
    echo "iq_phase_err_deg_c$c = $&perr"
    let iqdb = db(mag(iqr))
    let iqdeg = 180/pi*ph(iqr) + 90
    echo "iq_ratio_db_c$c = $&iqdb"
    echo "iq_ratio_deg_c$c = $&iqdeg"
    echo "iq_gain_err_pct = $&gerr"
    echo "iq_phase_err_deg = $&perr"
    let gcv = 1e3*real(yiq[k2])
    let cn = 1e12*imag(yii[k2])/(2*pi*2e6)
    echo "gc_ms_c$c = $&gcv"
    echo "cnode_pf_c$c = $&cn"
    * the pole's centre and -3 dB bandwidth from its admittance at 2 MHz: s = (-g_L + j g_c)/C,
    * so f_c = g_c/(2 pi C) and bw = g_L/(pi C); read this way they hold where g_c/g_L(15) is
    * near 1 and the +IF response has no lower -3 dB point
    let fcv = 1e3*gcv/(2*pi*cn)
    let bwv = 1e6*real(yii[k2])/(pi*cn)
    echo "fc_mhz_c$c = $&fcv"
    echo "bw_mhz_c$c = $&bwv"
    echo "fc_pole_mhz = $&fcv"
    if $c = 8
      echo "fc_mhz = $&fcv"
      echo "bw_mhz = $&bwv"
    end
    * common-mode conductance of a node (I pair driven in common mode), at 5 kHz
    alter @ii_p[acmag] = 1
    alter @ii_n[acmag] = 1
    alter @ii_n[acphase] = 0
    alter @iq_p[acmag] = 0
    alter @iq_n[acmag] = 0
    ac lin 3 5k 15k
    let ycm = 2/(v(out_ip) + v(out_in))
    let gcm = 1e3*real(ycm[0])
    echo * code $c: common-mode conductance $&gcm mS a node
    if gcm < $gcmmin
      set gcmmin = "$&gcm"
    end
  end
end
let span = $z0 - $prev
echo "trim_span_db = $&span"
echo "trim_step_max_db = $stepmax"
echo "gcm_ms_min = $gcmmin"
echo "vout_min_v = $vmin"
.endc
.end
