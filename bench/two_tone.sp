jamix two_tone: whole receiver at code 8, two equal tones at LO+12 and LO+22 MHz, IM3 at the 2 MHz IF
* The transistor two-tone at tt that the model's iip3 is recorded against (DR10); outside CI, no row.
* The stack deck's conditions with the RF tone replaced by two tones of pin dBm each (available
* from 50 ohm); make two-tone runs two levels, each with the LO+12 MHz tone at phi = 0, 90, 180
* and 270 deg. The deck writes two_tone.dat; analysis/two_tone_post.py fits 2, 12 and 22 MHz over
* 200 to 600 ns on I and Q, keeps of the four runs' 2 MHz lines what turns by 2 phi (the IM3), and
* refers it to the input through the +2 MHz gain of a stack run at the same code and corner.

* ---- includes: the levels; the leaf cells are supplied by signoff from their own files
.include circuit/jamix_rx.sp
.include circuit/blixer_core.sp
.include circuit/match_net.sp
.include circuit/coil_lm.sp
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/cp_load.sp
.include circuit/bias_gen.sp

* ---- options
.options method=gear reltol=1e-3

* ---- parameters
* load trim code: the default
.param code = 8
.param c3 = {floor(code/8)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}
* LO 2.44 GHz, 25 % at the 50 % level, 30 ps edges
.param tlo = {1/2.44e9}
.param tedge = 30p
* each tone pin dBm available from 50 ohm: EMF = sqrt(8 * 50 * P) peak; -30 dBm gives 20 mV
.param pin = -30
* phase of the LO+12 MHz tone, deg: the IM3 turns by 2 phi, the start transients by phi or not at all
.param phi = 0
.param emf = {sqrt(400*1e-3*pow(10, pin/10))}
.param lbond = 1.5n

* ---- sources
Vsup vdd 0 {vdd}
* bench reference into iref, drawn from the supply so that the bias branch counts in power
Iref vdd iref 10u
Vc0 code0 0 {vdd*c0}
Vc1 code1 0 {vdd*c1}
Vc2 code2 0 {vdd*c2}
Vc3 code3 0 {vdd*c3}
* LO: all four phases high for the first LO period, then the 25 % LO from t = T (R7-1). At the
* operating point each load output carries a quarter of the branch current, its running mean, and
* the stack keeps its current path (DR13); lohold falls at T as lo_0 rises, so lo_0 stays high
Vhold  lohold 0 PWL(0 {vdd} {tlo-tedge/2} {vdd} {tlo+tedge/2} 0)
Vlo0   lo0s   lohold PULSE(0 {vdd} {tlo-tedge/2}     {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo90  lo90s  lohold PULSE(0 {vdd} {5*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo180 lo180s lohold PULSE(0 {vdd} {3*tlo/2-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Vlo270 lo270s lohold PULSE(0 {vdd} {7*tlo/4-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* RF: tones at 2.452 and 2.462 GHz in series; at phi = 0 both start at phase 0, so their IM3 at
* 2.442 GHz also does, as the stack's tone does (the same settling bias in the fit window)
Vrf1 rfs rf2 SIN(0 {emf} 2.452e9 0 0 {phi})
Vrf2 rf2 0   SIN(0 {emf} 2.462e9 0 0 0)
Rs  rfs rfb 50
Lbond rfb rf_in {lbond}
* the level per tone in dBm and phi in deg as node voltages, written with the data
Vlevel pin_dbm 0 {pin}
Vphase phi_deg 0 {phi}

* ---- DUT
* ib_if, the if chain's bias sink, open: the chain is on vdd_if, outside this bench
Xrx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if 0 vdd 0 jamix_rx

* ---- next stage on each output: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip out_ip 0 cap_cmim w=18.26u l=18.26u
XCin out_in 0 cap_cmim w=18.26u l=18.26u
XCqp out_qp 0 cap_cmim w=18.26u l=18.26u
XCqn out_qn 0 cap_cmim w=18.26u l=18.26u
* 150 kohm: rppd 0.5u x 295u (577 squares with its heads)
XRi out_ip out_in 0 rppd w=0.5u l=295u
XRq out_qp out_qn 0 rppd w=0.5u l=295u

* ---- probes and control
.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pin_dbm) v(phi_deg)
tran 10p 600n 0 10p
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(pin_dbm) v(phi_deg)
.endc
.end
