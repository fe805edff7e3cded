jamix nf: balun-LNA noise figure at 2.44 GHz at the LNA differential output, LO 0 held on
* Rows nf (max 7 dB) and nf_stretch (5.5 dB). An estimate from .noise with one LO phase held on:
* ngspice has no periodic noise analysis, so the switching mixer's noise folding is not in it.
* Output: v(xrx.xcore.lna_p, xrx.xcore.lna_n), the LNA drains (the switch sources), where cp_load's
* 24 pF across each output pair shorts the load at RF (DR8). Input: the 50 ohm port's source Vrf.
* At this node the held switch's channel noise counts in full (share_switches_pct), though with
* the LNA drain below it as a current source little of that noise current reaches its drain.
* NF = 10 log10(1 + N_added / N_Rs,290): N_added is all output noise but the port resistor's;
* N_Rs,290 is the port resistor's output noise at 290 K, 4 k 290 R_S |H|^2, with |H| the gain from
* the port's EMF (onoise / inoise). rs_temp_k checks that reference: the port resistor's simulated
* output noise over N_Rs,290, times 290 K, must read the run's temperature.
* Shares: each group's output noise power in percent of the total (the port resistor included),
* from ngspice's per-device contributions; the names are those of the schematic cells (after
* extraction of blixer_core the device names change and the shares print empty; nf_db does not
* depend on them). rppd resistors do make noise in .noise (they appear under "resistors").
* DUT: the whole macro jamix_rx at code 8, each output loaded by the next stage.

* ---- includes: the levels jamix_rx and blixer_core; the leaf cells and the models are supplied
* by signoff
.include circuit/jamix_rx.sp
.include circuit/blixer_core.sp
.include circuit/coil_lm.sp
.include circuit/match_net.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/cp_load.sp
.include circuit/bias_gen.sp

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
* RF port: the noise input source (AC 1), 50 ohm, bondwire to the pad. Rs is the noise reference:
* its output noise is rescaled to 290 K in the control section (the run's temperature differs).
Vrf rfs 0 DC 0 AC 1
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}

* ---- DUT: the whole macro at code 8 (code3 high)
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref vdd 0 jamix_rx
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd (0.5u x 295u) across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- probes and control (no KLU in .noise)
.control
noise v(xrx.xcore.lna_p, xrx.xcore.lna_n) vrf lin 1 2.44e9 2.44e9 1
setplot noise1
let ntot = onoise_spectrum^2
let hsq = (onoise_spectrum/inoise_spectrum)^2
let nref = 4*1.380649e-23*290*50*hsq
let nrs = onoise_rs^2
let fnoise = 1 + (ntot - nrs)/nref
let nfdb = 10*log10(fnoise)
let tk = 290*nrs/nref
echo "nf_db = $&nfdb"
echo "rs_temp_k = $&tk"
* per-device shares, percent of the total output noise power
let nm1 = onoise_n.xrx.xcore.xlna.xm1.nsg13_lv_nmos^2
let nm2 = onoise_n.xrx.xcore.xlna.xm2.nsg13_lv_nmos^2
let ninv = onoise_n.xrx.xcore.xgb.xmn.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xgb.xmp.nsg13_lv_pmos^2
let nsw1 = onoise_n.xrx.xcore.xmix.xs1.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs2.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs3.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs4.nsg13_lv_nmos^2
let nsw2 = onoise_n.xrx.xcore.xmix.xs5.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs6.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs7.nsg13_lv_nmos^2 + onoise_n.xrx.xcore.xmix.xs8.nsg13_lv_nmos^2
let nres = onoise_n.xrx.xcore.xlna.xrb2.nr1^2 + onoise_n.xrx.xcore.xlna.xrb1.nr1^2 + onoise_n.xrx.xcore.xgb.xrf.nr1^2 + onoise_n.xrx.xcore.xgb.xrbp.nr1^2 + onoise_n.xrx.xcore.xgb.xrl.nr1^2
let ncoil = onoise_r.xrx.xlm.r1^2
let share_rs = 100*nrs/ntot
let share_coil = 100*ncoil/ntot
let share_m1 = 100*nm1/ntot
let share_m2 = 100*nm2/ntot
let share_inv = 100*ninv/ntot
let share_sw = 100*(nsw1 + nsw2)/ntot
let share_res = 100*nres/ntot
let share_oth = 100 - share_rs - share_coil - share_m1 - share_m2 - share_inv - share_sw - share_res
echo "share_rs_pct = $&share_rs"
echo "share_coil_pct = $&share_coil"
echo "share_m1_pct = $&share_m1"
echo "share_m2_pct = $&share_m2"
echo "share_inverter_pct = $&share_inv"
echo "share_switches_pct = $&share_sw"
echo "share_resistors_pct = $&share_res"
echo "share_other_pct = $&share_oth"
.endc
.end
