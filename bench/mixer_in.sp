jamix mixer_in: LNA-drain loss, switch current over branch current at 2.44 GHz (DR4)
* Project row mixer_in_loss. The receiver's blocks are instantiated one by one, as in jamix_rx
* and blixer_core, so that zero-volt sources can sit in the LNA drains and at the switch
* outputs. LO 0 is held on (lo_0 at vdd, the other phases at 0): one switch conducts from each
* LNA drain, as at any instant of the 25 % LO. The node's capacitance (switch junctions, LNA
* device, wire load) takes the rest of the branch current. The ratio feeds the model's c_m.

* ---- includes
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/cp_load.sp
.include circuit/bias_gen.sp
.include circuit/core_wires.sp

* ---- options
.options method=gear reltol=1e-4

* ---- parameters
.param lbond = 1.5n
.param code = 8
.param c3 = {floor(code/8)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}

* ---- sources
Vsup vdd 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO 0 held on, through the bench's 50 ohm
Vlo0   lo0s   0 {vdd}
Vlo90  lo90s  0 0
Vlo180 lo180s 0 0
Vlo270 lo270s 0 0
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF port: 50 ohm, bondwire
Vrf rfs 0 DC 0 AC 1
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT: jamix_rx's blocks, with probes in the LNA drains and at the switch outputs
XMN rf_in vin 0 match_net
XLM vin 0 coil_lm
XLNA vin vg1 lna_pd lna_nd ib_lna 0 balun_lna
XGB  vin vg1 ib_gb vdd 0 gain_boost
* i(vbp): M1's drain current; i(vbn): M2's
Vbp lna_p lna_pd 0
Vbn lna_n lna_nd 0
XMIX lna_p lna_n lo_0 lo_90 lo_180 lo_270 sw_ip sw_in sw_qp sw_qn 0 iq_mixer
* i(vsp): current out of the lo_0 switches into out_ip (from lna_p); i(vsn): into out_in (from lna_n)
Vsp sw_ip out_ip 0
Vsn sw_in out_in 0
Vsq1 sw_qp out_qp 0
Vsq2 sw_qn out_qn 0
XLOAD out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
XBIAS iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* the drawn core's wiring on the nets that this bench cuts open
XWC lna_p lna_n vin vg1 0 core_wires
XWip out_ip 0 cparasitic c=15f
XWin out_in 0 cparasitic c=15f
XWqp out_qp 0 cparasitic c=15f
XWqn out_qn 0 cparasitic c=15f
* next stage
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- control
* each LO phase held in turn (the others at 0): its two switches carry the branches. Ratios in dB,
* named by phase and by the LNA drain that feeds the switch (p: M1, n: M2). I quad: lo_0 steers
* lna_p into out_ip (meter vsp) and lna_n into out_in (vsn), lo_180 the reverse; Q quad: lo_90
* steers lna_p into out_qn (vsq2) and lna_n into out_qp (vsq1), lo_270 the reverse.
* mixer_quad_spread_db: largest minus smallest of the eight, the quads' balance under mismatch.
.control
op
let vhi = v(vdd)
set vh = "$&vhi"
set rmin = 100
set rmax = -100
foreach ph 0 90 180 270
  alter vlo0 dc = 0
  alter vlo90 dc = 0
  alter vlo180 dc = 0
  alter vlo270 dc = 0
  alter vlo$ph dc = $vh
  ac lin 1 2.44e9 2.44e9
  if $ph = 0
    let sp = i(vsp)
    let sn = i(vsn)
    * the model's g1: the branch current difference per volt of incident wave (EMF 1 V: 0.5 V)
    let g1 = (i(vbp) - i(vbn))/0.5
    let g1r = 1e3*real(g1)
    let g1i = 1e3*imag(g1)
    echo "g1_re_ms = $&g1r"
    echo "g1_im_ms = $&g1i"
  end
  if $ph = 180
    let sp = i(vsn)
    let sn = i(vsp)
  end
  if $ph = 90
    let sp = i(vsq2)
    let sn = i(vsq1)
  end
  if $ph = 270
    let sp = i(vsq1)
    let sn = i(vsq2)
  end
  let lp = db(abs(sp)/abs(i(vbp)))
  let ln = db(abs(sn)/abs(i(vbn)))
  echo "mixer_in_lo{$ph}_p_db = $&lp"
  echo "mixer_in_lo{$ph}_n_db = $&ln"
  if lp < $rmin
    set rmin = "$&lp"
  end
  if ln < $rmin
    set rmin = "$&ln"
  end
  if lp > $rmax
    set rmax = "$&lp"
  end
  if ln > $rmax
    set rmax = "$&ln"
  end
end
let spread = $rmax - $rmin
echo "mixer_in_loss_db = $rmin"
echo "mixer_quad_spread_db = $&spread"
.endc
.end
