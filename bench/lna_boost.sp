jamix lna_boost: the gain-boost amplifier and the LNA input at 2.44 GHz, LO 0 held on (DR3)
* Prints inv_current_ua (the inverter's supply current, its bias diode's 5 uA left out),
* boost_gain = |v(vg1)/v(vin)| and its phase, rin_lna_ohm and rin_ohm, and the DC branch currents.
* R_in is the parallel (shunt) resistance looking into vin from the match side, 1/Re(Y): the real
* part of the input impedance once the match tunes out its susceptance, the R_in and R_T of the
* plan's pre-gain sqrt(R_T/R_S). rin_lna_ohm: the LNA alone (balun_lna and gain_boost: match
* current less coil current); rin_ohm: LNA with the coil (R_T = R_p || R_in). cin_lna_ff: the
* LNA's parallel input capacitance. The cells are instantiated one by one as in jamix_rx and
* blixer_core, with its estimated wire loads. Run at tt, ss_cold, ff_hot, and outside CI at the
* crossings (ss at 70 C, ff at 0 C). Load: cp_load at code 8 with the next stage.
* DC: m1_current_ua, m2_current_ua (the branch currents, in the LNA drains) and
* branch_imbalance_pct = 100 |I1 - I2| / (I1 + I2) (under 3 at every corner and crossing); with
* LO 0 held, out_ip and out_in each carry a whole branch through cp_load, whose nodes were
* designed for the 100 uA average: out_ip_v, out_in_v, out_q_v and the LNA drains show that
* operating point.

* ---- includes: the leaf cells and the models are supplied by signoff
.include circuit/coil_lm.sp
.include circuit/match_net.sp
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

* ---- sources
Vsup vdd 0 {vdd}
* bench reference, 10 uA into iref
Iref vdd iref 10u
* LO 0 held on (lo_0 at vdd), the other phases off, each through the bench's 50 ohm
Vlo0   lo0s   0 {vdd}
Vlo90  lo90s  0 0
Vlo180 lo180s 0 0
Vlo270 lo270s 0 0
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* load trim code 8 (1000b), CMOS levels
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 {vdd}
* RF port: 1 V EMF (AC), 50 ohm, bondwire to the pad
Vrf rfs 0 DC 0 AC 1
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT: jamix_rx's front end cell by cell, with probes
XMN rf_in vin_m 0 match_net
* i(vim): current from the match into vin; i(vic): into the coil
Vim vin_m vin 0
Vic vin vin_c 0
XLM vin_c 0 coil_lm
XLNA vin vg1 lna_pd lna_nd ib_lna 0 balun_lna
* i(vgbs): into gain_boost's supply pin; i(vgbi): the bias diode's 5 uA out of its ib_gb pin
Vgbs vdd vdd_gb 0
Vgbi ib_gb ib_gb_b 0
XGB  vin vg1 ib_gb vdd_gb 0 gain_boost
Vbp lna_p lna_pd 0
Vbn lna_n lna_nd 0
XMIX lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn 0 iq_mixer
XBIAS iref ib_lna ib_gb_b ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* the drawn core's wiring on the nets that this bench cuts open
XWC lna_p lna_n vin vg1 0 core_wires
* ---- the real load and the next stage, as in jamix_rx: cp_load at code 8 (code3 high), its
* tail bias from bias_gen's ib_cp, xq_p/xq_n tied to the Q outputs; the level's wire loads
XLOAD out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
XWip out_ip 0 cparasitic c=15f
XWin out_in 0 cparasitic c=15f
XWqp out_qp 0 cparasitic c=15f
XWqn out_qn 0 cparasitic c=15f
XWbl ib_lna 0 cparasitic c=20f
XWbg ib_gb 0 cparasitic c=20f
XWbc ib_cp 0 cparasitic c=20f
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd (0.5u x 295u) across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- probes and control
.control
unset units
op
let vhi = v(vdd)
set vh = "$&vhi"
let iinv = 1e6*(i(vgbs) - i(vgbi))
let im1 = 1e6*i(vbp)
let im2 = 1e6*i(vbn)
let vg1dc = v(vg1)
echo "inv_current_ua = $&iinv"
echo "m1_current_ua = $&im1"
echo "m2_current_ua = $&im2"
let imb = 100*abs(im1 - im2)/(im1 + im2)
echo "branch_imbalance_pct = $&imb"
let vop = v(out_ip)
let von = v(out_in)
let voq = v(out_qp)
let vlp = v(lna_p)
let vln = v(lna_n)
echo "out_ip_v = $&vop"
echo "out_in_v = $&von"
echo "out_q_v = $&voq"
echo "lna_p_v = $&vlp"
echo "lna_n_v = $&vln"
echo "vg1_dc_v = $&vg1dc"
* the supply power with LO 0 held (Vsup feeds every block and the bench reference; the LO is
* held by its own sources, which draw no DC)
let pop = -1e6*v(vdd)*i(vsup)
echo "op_power_uw = $&pop"
ac lin 1 2.44e9 2.44e9
let bg = mag(v(vg1)/v(vin))
let bph = 180/pi*ph(v(vg1)/v(vin))
let ylna = (i(vim) - i(vic))/v(vin)
let yall = i(vim)/v(vin)
let rl = 1/real(ylna)
let ra = 1/real(yall)
let cl = 1e15*imag(ylna)/(2*pi*2.44e9)
echo "boost_gain = $&bg"
echo "boost_phase_deg = $&bph"
echo "rin_lna_ohm = $&rl"
echo "rin_ohm = $&ra"
echo "cin_lna_ff = $&cl"
* the stack's t = 0 state (R7-1): all four LO phases high. t0_offset_mv is the larger offset of
* the two pairs, with its sign, which the complex pole turns onto the IF tone
alter vlo90 dc = $vh
alter vlo180 dc = $vh
alter vlo270 dc = $vh
op
let t0i = 1e3*(v(out_ip) - v(out_in))
let t0q = 1e3*(v(out_qp) - v(out_qn))
let t0off = t0i
if abs(t0q) > abs(t0i)
  let t0off = t0q
end
echo "t0_offset_i_mv = $&t0i"
echo "t0_offset_q_mv = $&t0q"
echo "t0_offset_mv = $&t0off"
.endc
.end
