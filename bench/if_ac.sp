if_ac: the load and the IF chain, IF response in both sequences, channel selection and image rejection
* Rows if_gain, if_irr, if_adjacent, if_alternate, if_power (through analysis/if_ac.py, which runs
* the drawn core first for its node current and IF output admittance at the corner).
* The mixer's four currents drive the load's nodes in the +IF sequence (Q lags I by 90 deg) and
* then in the -IF sequence (Q leads): .ac at a positive frequency f in the second sequence is the
* response at -f. The core's IF output admittance stands beside the load as its half-circuit
* conductance gco, cross coupling gcc (the load's convention: it adds to g_c) and capacitance cco.
* Figures, each against the +2 MHz response of the chain's output (I and Q, the worse):
*   if_gain_db      the chain alone: its output pair over its input pair at +2 MHz, the lesser channel
*   if_irr_db       the worst of -1 to -3 MHz (load and chain)
*   if_adjacent_db  the lesser of +7 and -3 MHz; if_alternate_db of +12 and -8 MHz
*   if_power_uw     vdd_if's power at the operating point
*   if_rin_kohm, if_cin_pf  the chain's input: resistance across a pair, capacitance a node, 2 MHz
* The deck writes if_ac.dat: f, the +IF and -IF responses of the chain's I output and the load's I
* pair (dB ohm), for the datasheet's plot.

* ---- includes
.include circuit/bias_gen.sp
.include circuit/cp_load.sp
.include circuit/if_chain.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options reltol=1e-4

* ---- parameters
.param code = 8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
* the core's node current and IF output admittance (analysis/if_ac.py sets them at the corner)
.param isink = 100u
.param gco = 0.1m
.param gcc = -0.06m
.param cco = 1p

* ---- sources
Vdd vdd 0 {vdd}
Vdd_if vdd_if 0 {vdd}
Iref vdd iref 10u
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
* mixer stand-in as in cp_ac: four nmos sinks of the core's node current
Isk vdd nsk {isink}
XMsk nsk nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_ip out_ip nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_in out_in nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qp out_qp nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
XMs_qn out_qn nsk 0 0 sg13_lv_nmos w=20u l=4u ng=4 ad=3.8p as=4.4p pd=24.6u ps=29.2u
* the mixer's signal currents, +IF sequence first
Ii_p 0 out_ip dc 0 ac 1 0
Ii_n 0 out_in dc 0 ac 1 180
Iq_p 0 out_qp dc 0 ac 1 -90
Iq_n 0 out_qn dc 0 ac 1 90
* the core's IF output admittance, a half-circuit: i(out_ip) = gco v_I + gcc v_Q drawn
Gco_i out_ip out_in out_ip out_in {gco/2}
Gco_q out_qp out_qn out_qp out_qn {gco/2}
Gcc_i out_ip out_in out_qp out_qn {gcc/2}
Gcc_q out_qp out_qn out_ip out_in {-gcc/2}
Cco_i out_ip out_in {cco/2}
Cco_q out_qp out_qn {cco/2}

* ---- DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
* stand-ins for the lna and gain-boost bias diodes
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd 0 cp_load
* the chain's inputs through 0 V meters, with jamix_top's wire loads
Vmi_ip out_ip c_ip 0
Vmi_in out_in c_in 0
Vmi_qp out_qp c_qp 0
Vmi_qn out_qn c_qn 0
XWip out_ip 0 cparasitic c=20f
XWin out_in 0 cparasitic c=20f
XWqp out_qp 0 cparasitic c=20f
XWqn out_qn 0 cparasitic c=20f
Xif c_ip c_in c_qp c_qn if_ip if_in if_qp if_qn ib_if 0 vdd_if 0 if_chain
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

.control
op
let pif = -1e6*v(vdd_if)*i(vdd_if)
echo "if_power_uw = $&pif"
* 0.1 MHz steps from 0.5 to 30 MHz: the image band, +-2, 3, 7, 8 and 12 MHz fall on points
ac lin 296 0.5meg 30meg
set pp = $curplot
alter @iq_p[acphase] = 90
alter @iq_n[acphase] = -90
ac lin 296 0.5meg 30meg
set pm = $curplot
let f = real({$pp}.frequency)
let ki = (f gt 1.99e6) & (f lt 2.01e6)
let k2 = vecmax(ki*vector(length(f)))
* outputs and inputs, differential, both sequences
let oip = {$pp}.v(if_ip) - {$pp}.v(if_in)
let oqp = {$pp}.v(if_qp) - {$pp}.v(if_qn)
let oim = {$pm}.v(if_ip) - {$pm}.v(if_in)
let oqm = {$pm}.v(if_qp) - {$pm}.v(if_qn)
let lip = {$pp}.v(out_ip) - {$pp}.v(out_in)
let lqp = {$pp}.v(out_qp) - {$pp}.v(out_qn)
let lim = {$pm}.v(out_ip) - {$pm}.v(out_in)
* the chain alone at +2 MHz
let gi = mag(oip[k2])/mag(lip[k2])
let gq = mag(oqp[k2])/mag(lqp[k2])
let gmin = 20*log10((gi + gq - abs(gi - gq))/2)
let gidb = 20*log10(gi)
let gqdb = 20*log10(gq)
echo "if_gain_i_db = $&gidb"
echo "if_gain_q_db = $&gqdb"
echo "if_gain_db = $&gmin"
* rejection of each output against its own +2 MHz response
let ri = mag(oip[k2])
let rq = mag(oqp[k2])
let band = (f gt 0.99e6) & (f lt 3.01e6)
let wi = ri/mag(oim) + 1e30*(1 - band)
let wq = rq/mag(oqm) + 1e30*(1 - band)
let wmi = vecmin(wi)
let wmq = vecmin(wq)
let irr = 20*log10((wmi + wmq - abs(wmi - wmq))/2)
echo "if_irr_db = $&irr"
let k3 = vecmax(((f gt 2.99e6) & (f lt 3.01e6))*vector(length(f)))
let k7 = vecmax(((f gt 6.99e6) & (f lt 7.01e6))*vector(length(f)))
let k8 = vecmax(((f gt 7.99e6) & (f lt 8.01e6))*vector(length(f)))
let k12 = vecmax(((f gt 11.99e6) & (f lt 12.01e6))*vector(length(f)))
let a7x = ri/mag(oip[k7])
let a7y = rq/mag(oqp[k7])
let a7 = (a7x + a7y - abs(a7x - a7y))/2
let a3x = ri/mag(oim[k3])
let a3y = rq/mag(oqm[k3])
let a3 = (a3x + a3y - abs(a3x - a3y))/2
let a12x = ri/mag(oip[k12])
let a12y = rq/mag(oqp[k12])
let a12 = (a12x + a12y - abs(a12x - a12y))/2
let a8x = ri/mag(oim[k8])
let a8y = rq/mag(oqm[k8])
let a8 = (a8x + a8y - abs(a8x - a8y))/2
let adj = 20*log10((a7 + a3 - abs(a7 - a3))/2)
let alt = 20*log10((a12 + a8 - abs(a12 - a8))/2)
let a7db = 20*log10(a7)
let a3db = 20*log10(a3)
let a12db = 20*log10(a12)
let a8db = 20*log10(a8)
echo "rej_p7_db = $&a7db"
echo "rej_m3_db = $&a3db"
echo "rej_p12_db = $&a12db"
echo "rej_m8_db = $&a8db"
echo "if_adjacent_db = $&adj"
echo "if_alternate_db = $&alt"
* the load alone (its I pair) for the record: image rejection at -2 MHz
let irl = 20*log10(mag(lip[k2])/mag(lim[k2]))
echo "load_irr_2mhz_db = $&irl"
* the chain's input at 2 MHz: admittance across the I pair, +IF sequence
let yin = {$pp}.i(vmi_ip)[k2]/lip[k2]
let rin = 1e-3/real(yin)
let cin = 2e12*imag(yin)/(2*pi*2e6)
echo "if_rin_kohm = $&rin"
echo "if_cin_pf = $&cin"
* the IF response in dB ohm (volts per ampere of each mixer current) for the plot
let hop = 20*log10(mag(oip))
let hom = 20*log10(mag(oim))
let hlp = 20*log10(mag(lip))
let hlm = 20*log10(mag(lim))
* a plot with a real frequency scale, so wrdata writes one column a vector
setplot new
let frequency = {$pm}.f
let hop = {$pm}.hop
let hom = {$pm}.hom
let hlp = {$pm}.hlp
let hlm = {$pm}.hlm
setscale frequency
set wr_singlescale
set wr_vecnames
wrdata if_ac.dat hop hom hlp hlm
.endc
.end
