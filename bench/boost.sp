jamix boost: what the gain boost buys, R_in, the LNA's gain and nf at 2.44 GHz with and without it, LO 0 held on
* boost = 1: the core as drawn, the inverter drives M1's gate through C1. boost = 0: the boost taken
* out, vg1 of balun_lna tied to vss so that C1 holds M1's gate at its bias (R_B1) as a capacitor to
* ground; the inverter stays on vin (the same input load and current) and drives only its own R-C
* load. make boost runs both at tt. Outside CI, no row.
* Prints rin_lna_ohm and rin_ohm (as lna_boost), s11_db at 2.44 GHz, g1_follow = |v(g1)/v(vin)|,
* gm_cg_ms and gm_cs_ms (each branch's drain current per volt of vin), lna_gm_ms (the differential
* drain current i(lna_p) - i(lna_n) per volt of the incident wave EMF/2, the LNA's gain with its
* match) and, from analysis/boost_post.py, nf_db as the nf bench defines it (noise at the load
* pair, cp_load and the next stage left out) with each group's share. The core's cells are
* schematics with core_wires, as in lna_boost.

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
* load code: the deck's code is fixed at 8 (code3 high); the line is for the deck builder
.param code = 8
* 1: boost in, 0: boost out
.param boost = 1
.param boosted = {boost}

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
* i(vgbs): into gain_boost's supply pin; i(vgbi): the bias diode's 5 uA out of its ib_gb pin
Vgbs vdd vdd_gb 0
Vgbi ib_gb ib_gb_b 0
XGB  vin vg1 ib_gb vdd_gb 0 gain_boost
.if (boosted == 1)
XLNA vin vg1 lna_pd lna_nd ib_lna 0 balun_lna
.else
XLNA vin 0 lna_pd lna_nd ib_lna 0 balun_lna
.endif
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
let iinv = 1e6*(i(vgbs) - i(vgbi))
let im1 = 1e6*i(vbp)
let im2 = 1e6*i(vbn)
let pop = -1e6*v(vdd)*i(vsup)
echo "inv_current_ua = $&iinv"
echo "m1_current_ua = $&im1"
echo "m2_current_ua = $&im2"
echo "op_power_uw = $&pop"
ac lin 1 2.44e9 2.44e9
let ylna = (i(vim) - i(vic))/v(vin)
let yall = i(vim)/v(vin)
let rl = 1/real(ylna)
let ra = 1/real(yall)
let s11 = db(2*v(rfb) - 1)
let g1f = mag(v(xlna.g1)/v(vin))
let gcg = 1e3*mag(i(vbp)/v(vin))
let gcs = 1e3*mag(i(vbn)/v(vin))
* the port's EMF is 1 V, so the incident wave is 0.5 V
let glna = 1e3*mag(i(vbp) - i(vbn))/0.5
echo "rin_lna_ohm = $&rl"
echo "rin_ohm = $&ra"
echo "s11_db = $&s11"
echo "g1_follow = $&g1f"
echo "gm_cg_ms = $&gcg"
echo "gm_cs_ms = $&gcs"
echo "lna_gm_ms = $&glna"
* noise plot to boost_noise.raw for the post script (no KLU in .noise)
noise v(out_ip, out_in) vrf lin 1 2.44e9 2.44e9 1
setplot noise1
set filetype=ascii
write boost_noise.raw
.endc
.end
