jamix s11: input reflection of the front end, 2.40 to 2.48 GHz, LO 0 held on
* Row s11 (max -10 dB, every corner, lbond 1.5 nH) and stretch row s11_bondwire (lbond 0.5 and
* 2.5 nH: signoff overrides the parameter lbond). Prints s11_db, the worst (highest) S11 in the band.
* The port is a 1 V EMF behind 50 ohm: S11 = (v(rfb) - EMF/2) / (EMF/2) = 2 v(rfb) - 1.
* DUT: the whole macro jamix_rx (match_net, coil_lm, the level blixer_core with its estimated wire
* loads, or its extracted netlist once drawn; cp_load at code 8; bias_gen), lo_0 held high, each
* output loaded by the next stage.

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
* RF port: 1 V EMF (AC), 50 ohm, bondwire to the pad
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

* ---- probes and control
.control
save v(rfb)
ac lin 81 2.40e9 2.48e9
let s11db = db(2*v(rfb) - 1)
let s11w = vecmax(s11db)
let s11c = s11db[40]
echo "s11_db = $&s11w"
echo "s11_center_db = $&s11c"
* the datasheet's curve: 2.2 to 2.7 GHz into s11_sweep.dat in the run's folder
ac lin 101 2.2e9 2.7e9
let s11_sweep_db = db(2*v(rfb) - 1)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.dat s11_sweep_db
.endc
.end
