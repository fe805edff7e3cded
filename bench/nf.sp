jamix nf: balun-LNA noise figure at 2.44 GHz at the load pair, LO 0 held on
* Rows nf (at most 7 dB) and nf_stretch (5.5 dB): the noise of the current that the balun-LNA
* delivers through the held switches into the load, read as v(out_ip, out_in); the load's and
* the next stage's own noise are left out by analysis/nf_post.py, which also prints the
* receiver estimate with them in (nf_rx_db) and the shares by instance. An estimate from .noise
* with one LO phase held on: ngspice has no periodic noise analysis.
* The deck names no device inside blixer_core, so it runs on the extracted core as well.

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
* ib_if, the if chain's bias sink, open: the chain is on vdd_if, outside this bench
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if 0 vdd 0 jamix_rx
* next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd (0.5u x 295u) across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- noise plot to nf_noise.raw for the post script (no KLU in .noise)
.control
noise v(out_ip, out_in) vrf lin 1 2.44e9 2.44e9 1
setplot noise1
set filetype=ascii
write nf_noise.raw
.endc
.end
