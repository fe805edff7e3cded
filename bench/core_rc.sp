blixer_core core_rc: loss of the LNA drain nets through the held switch at 2.44 GHz (R4-1)
* LO 0 held on: the lo_0 switches join lna_p to out_ip and lna_n to out_in. Each output is held at
* its DC level by a bench source; a 1 V AC source in series with out_ip's (then out_in's) reads
* the impedance looking into the output: Z = R_sw + Z_drain, where the drain net's capacitance
* (LNA device, switch junctions and gates, wire) dominates Z_drain, so -Re(Z)/Im(Z) = omega R_sw C.
* Prints drain_wrc_p, drain_wrc_n, drain_wrc (the worse), drain_c_ff_p and drain_c_ff_n (C from
* Im(Z)) and drain_c_mismatch_pct (their difference over the smaller).

* ---- includes
.include circuit/balun_lna.sp
.include circuit/gain_boost.sp
.include circuit/iq_mixer.sp
.include circuit/blixer_core.sp

* ---- options
.options method=gear reltol=1e-4

* ---- parameters
* the load's output level with a whole branch in each I output (cp_ac: at least 0.49 V)
.param vout = 0.6

* ---- sources
Vsup vdd 0 {vdd}
* bias as bias_gen gives it: 25 uA into ib_lna (MD), 5 uA out of ib_gb (MPD)
Iln vdd ib_lna 25u
Igb ib_gb 0 5u
* LO 0 held on, through the bench's 50 ohm
Vlo0   lo0s   0 {vdd}
Vlo90  lo90s  0 0
Vlo180 lo180s 0 0
Vlo270 lo270s 0 0
Rlo0   lo0s   lo_0   50
Rlo90  lo90s  lo_90  50
Rlo180 lo180s lo_180 50
Rlo270 lo270s lo_270 50
* the matching coil's DC path holds vin at vss
Lc vin vc 4.16n
Rc vc 0 7.5
* outputs held; the AC drive sits in out_ip's source, then in out_in's
Vop out_ip 0 DC {vout} AC 1
Von out_in 0 DC {vout} AC 0
Vqp out_qp 0 DC {vout}
Vqn out_qn 0 DC {vout}

* ---- DUT
XDUT vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd 0 blixer_core

* ---- control
.control
op
let vlp = v(xdut.lna_p)
let vln = v(xdut.lna_n)
let ilp = -1e6*i(vop)
let iln = -1e6*i(von)
echo "lna_p_v = $&vlp"
echo "lna_n_v = $&vln"
echo "out_ip_ua = $&ilp"
echo "out_in_ua = $&iln"
ac lin 1 2.44e9 2.44e9
let zp = -1/i(vop)
let wrcp = -real(zp)/imag(zp)
let cp = -1e15/(2*pi*2.44e9*imag(zp))
set wrcp = "$&wrcp"
set cp = "$&cp"
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac lin 1 2.44e9 2.44e9
let zn = -1/i(von)
let wrcn = -real(zn)/imag(zn)
let cn = -1e15/(2*pi*2.44e9*imag(zn))
let wrcp = $wrcp
let cp = $cp
let wrc = wrcp
if wrcn > wrcp
  let wrc = wrcn
end
let cmin = cp
if cn < cp
  let cmin = cn
end
let cmis = 100*abs(cp - cn)/cmin
echo "drain_wrc_p = $&wrcp"
echo "drain_wrc_n = $&wrcn"
echo "drain_wrc = $&wrc"
echo "drain_c_ff_p = $&cp"
echo "drain_c_ff_n = $&cn"
echo "drain_c_mismatch_pct = $&cmis"
.endc
.end
