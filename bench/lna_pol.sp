jamix lna_pol: polarity of the balun-LNA's branch currents at 2.44 GHz, LO 0 held on (DR2)
* Prints lna_phase_err_deg = |phase of i(lna_p)/i(lna_n) - 180 deg| (row: at most 15), with the
* phase itself and the amplitude ratio. Zero-volt sources sit in the two LNA drains (Vbp: M1's
* drain current, Vbn: M2's), so the cells are instantiated one by one as in blixer_core, with
* its estimated wire loads, with the real load (cp_load at code 8) and the next stage.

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

* ---- DUT: jamix_rx's front end cell by cell, probes in the LNA drains
XMN rf_in vin 0 match_net
XLM vin 0 coil_lm
XLNA vin vg1 lna_pd lna_nd ib_lna 0 balun_lna
XGB  vin vg1 ib_gb vdd 0 gain_boost
Vbp lna_p lna_pd 0
Vbn lna_n lna_nd 0
XMIX lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn 0 iq_mixer
XBIAS iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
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
save i(vbp) i(vbn)
ac lin 1 2.44e9 2.44e9
let ratio = i(vbp)/i(vbn)
let phd = 180/pi*ph(ratio)
let err = 180 - abs(phd)
let amp = mag(ratio)
echo "lna_phase_err_deg = $&err"
echo "lna_phase_deg = $&phd"
echo "lna_amp_ratio = $&amp"
.endc
.end
