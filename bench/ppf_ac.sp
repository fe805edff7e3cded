ppf_ac: polyphase filter and buffer: gain, image rejection at nominal and +-25 % R, input impedance, noise
* Includes
.include circuit/ppf.sp
.include circuit/if_buf.sp

* Options
.options reltol=1e-4

* Parameters
* kr scales every R of the filter (the RC spread's +-25 % check)
.param kr=1
* ks scales the sources' resistors: 1.75 for 35 kohm, the biquad's largest output resistance
.param ks=1
.param vcm=0.75

* Sources
Vdd vdd 0 {vdd}
* the level's pmos mirror into the buffer's diode
Iib vdd ib 5u
* the biquad's stand-in: four equal sources through 20 kohm rppd a node; +IF: Q lags I
Vs_ip s_ip 0 dc {vcm} ac 1 0
Vs_qp s_qp 0 dc {vcm} ac 1 -90
Vs_in s_in 0 dc {vcm} ac 1 180
Vs_qn s_qn 0 dc {vcm} ac 1 90
XRs_ip s_ip r_ip 0 rppd w=0.5u l={39.2u*ks}
XRs_qp s_qp r_qp 0 rppd w=0.5u l={39.2u*ks}
XRs_in s_in r_in 0 rppd w=0.5u l={39.2u*ks}
XRs_qn s_qn r_qn 0 rppd w=0.5u l={39.2u*ks}
* meters: into the filter, and into the buffer
Vmi_ip r_ip ip 0
Vmi_qp r_qp qp 0
Vmi_in r_in in 0
Vmi_qn r_qn qn 0
Vmb_ip fip bip 0
Vmb_qp fqp bqp 0
Vmb_in fin bin 0
Vmb_qn fqn bqn 0

* DUT
Xppf ip in qp qn fip fin fqp fqn 0 ppf kr={kr}
Xbuf bip bin bqp bqn out_ip out_in out_qp out_qn ib vdd 0 if_buf
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCn_ip out_ip 0 cap_cmim w=18.26u l=18.26u
XCn_in out_in 0 cap_cmim w=18.26u l=18.26u
XCn_qp out_qp 0 cap_cmim w=18.26u l=18.26u
XCn_qn out_qn 0 cap_cmim w=18.26u l=18.26u
XRn_i out_ip out_in 0 rppd w=0.5u l=295u
XRn_q out_qp out_qn 0 rppd w=0.5u l=295u

* Probes
.save onoise_spectrum inoise_spectrum onoise_total inoise_total v(s_ip) v(s_in) v(ip) v(in) v(fip) v(fin) v(fqp) v(fqn) v(bip) v(out_ip) v(out_in)
+ v(out_qp) v(out_qn) i(vdd) i(vmi_ip) i(vmb_ip) v(ib)

.control
* Method: each R setting runs .ac twice, the sources in the +IF sequence (0, -90, 180, 90 deg)
* and then in the -IF sequence (0, 90, 180, -90 deg), changed by alter. lin 591 from 0.5 to
* 30 MHz puts points on 0.05 MHz steps: 2 MHz at index 30, the image band 1 to 3 MHz at 10 to
* 50, 7 MHz at 130, 8 MHz at 150, 12 MHz at 230. The filter's gain is its output pair over the
* sources' pair (2 V); the image rejection is read at the buffer's outputs, I and Q each.
op
let vo = vector(4)
let vo[0] = v(out_ip)
let vo[1] = v(out_in)
let vo[2] = v(out_qp)
let vo[3] = v(out_qn)
let cmo = mean(vo)
let omin = vecmin(vo)
let cmi = v(bip)
let ibuf = -1e6*i(vdd)
echo "buf_in_cm_v = $&cmi"
echo "buf_cm_v = $&cmo"
echo "buf_out_min_v = $&omin"
echo "buf_current_ua = $&ibuf"
let vib = v(ib)
echo * bias diode gate $&vib V

* runs: nominal; every R of the filter at 0.75 and 1.25; the sources at 35 kohm
foreach run 0 1 2 3
  set k = 1
  set s = 1
  set tag = ""
  if $run = 1
    set k = 0.75
    set tag = "_r075"
  end
  if $run = 2
    set k = 1.25
    set tag = "_r125"
  end
  if $run = 3
    set s = 1.75
    set tag = "_rs35k"
  end
  alterparam kr = $k
  alterparam ks = $s
  reset
  alter @vs_qp[acphase] = -90
  alter @vs_qn[acphase] = 90
  ac lin 591 0.5meg 30meg
  set pp = $curplot
  alter @vs_qp[acphase] = 90
  alter @vs_qn[acphase] = -90
  ac lin 591 0.5meg 30meg
  set pn = $curplot
  let vip = {$pp}.v(out_ip) - {$pp}.v(out_in)
  let vqp = {$pp}.v(out_qp) - {$pp}.v(out_qn)
  let vin_ = {$pn}.v(out_ip) - {$pn}.v(out_in)
  let vqn = {$pn}.v(out_qp) - {$pn}.v(out_qn)
  let vfp = {$pp}.v(fip) - {$pp}.v(fin)
  let gppf = db(mag(vfp[30])/2)
  echo "ppf_gain_db$tag = $&gppf"
  let imi = vecmax(mag(vin_[10,50]))
  let imq = vecmax(mag(vqn[10,50]))
  let irri = db(mag(vip[30])/imi)
  let irrq = db(mag(vqp[30])/imq)
  let irv = vector(2)
  let irv[0] = irri
  let irv[1] = irrq
  let irrw = vecmin(irv)
  echo "ppf_irr_i_db$tag = $&irri"
  echo "ppf_irr_q_db$tag = $&irrq"
  echo "ppf_irr_db$tag = $&irrw"
  if $run = 0
    * filter and buffer from the sources' pair to the output pins
    let gch = db(mag(vip[30])/2)
    let gbuf = db(mag(vip[30])/mag(vfp[30]))
    echo "chain_gain_db = $&gch"
    echo "buf_gain_db = $&gbuf"
    * the buffer's own roll-off: its gain at 30 MHz against its gain at 2 MHz
    let gb30 = db(mag(vip[590])/mag(vfp[590])) - gbuf
    echo "buf_droop_30m_db = $&gb30"
    * I/Q balance at the output pins, +IF at 2 MHz: Q should be -j times I
    let iqr = vqp[30]/vip[30]
    let gerr = 100*abs(mag(iqr) - 1)
    let perr = abs(180/pi*ph(iqr) + 90)
    echo "iq_gain_err_pct = $&gerr"
    echo "iq_phase_err_deg = $&perr"
    * channel neighbours against +2 MHz, at the output pins
    let g7 = db(mag(vip[130])/2)
    let g12 = db(mag(vip[230])/2)
    let gm3 = db(mag(vin_[50])/2)
    let gm8 = db(mag(vin_[150])/2)
    echo "gain_p7_db = $&g7"
    echo "gain_p12_db = $&g12"
    echo "gain_m3_db = $&gm3"
    echo "gain_m8_db = $&gm8"
    let k3 = 30
    while k3 < 590
      if mag(vip[k3]) < mag(vip[30])/sqrt(2)
        break
      end
      let k3 = k3 + 1
    end
    let f3 = 0.5 + 0.05*k3
    echo "upper_3db_mhz = $&f3"
    * what the biquad sees at ip, +IF: R and C in parallel at 2 MHz
    let yin = {$pp}.i(vmi_ip)/{$pp}.v(ip)
    let rin = 1e-3/real(yin[30])
    let cin = 1e12*imag(yin[30])/(2*pi*2e6)
    let zin = 1e-3/mag(yin[30])
    echo "zin_kohm = $&zin"
    echo "zin_rp_kohm = $&rin"
    echo "zin_cp_pf = $&cin"
    * the buffer's input at 2 MHz
    let yb = {$pp}.i(vmb_ip)/{$pp}.v(bip)
    let cb = 1e15*imag(yb[30])/(2*pi*2e6)
    echo "buf_cin_ff = $&cb"
  end
end
* noise at the output pins, sources at ac ground: the filter, the buffer, the next stage's
* resistor and the 20 kohm stand-ins of the biquad's output resistance
alterparam kr = 1
alterparam ks = 1
reset
noise v(out_ip,out_in) vs_ip lin 3 2meg 2.1meg
* the spectrum is the plot before the integrated one
setplot previous
let on = 1e9*onoise_spectrum[0]
echo "out_noise_nv = $&on"
.endc
.end
