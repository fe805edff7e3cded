if_noise: the IF chain's input-referred noise at 2 MHz
* Row if_noise. The chain alone on vdd_if, its inputs driven by ideal sources at the load's common
* mode (no source noise). .ac gives the chain's gain for a +IF input (Q lagging I by 90 deg,
* 1 V across each input pair), and for the I pair alone; .noise gives the output noise density
* of the I output pair. The deck writes the noise plot, with the gains as chain_gain and
* chain_gain_i, to if_noise.raw; analysis/if_noise_post.py refers it to the input and prints each
* block's share. The next stage's devices are left out.

* ---- includes
.include circuit/bias_gen.sp
.include circuit/if_chain.sp
.include circuit/if_biquad.sp
.include circuit/ppf.sp
.include circuit/if_buf.sp

* ---- options
.options reltol=1e-4

* ---- parameters
* the load's common mode at tt (0.50 to 0.74 V over corners; the chain is AC-coupled)
.param vcm = 0.61

* ---- sources
Vdd vdd 0 {vdd}
Vdd_if vdd_if 0 {vdd}
Iref vdd iref 10u
Vin_ip in_ip 0 dc {vcm} ac 0.5 0
Vin_in in_in 0 dc {vcm} ac 0.5 180
Vin_qp in_qp 0 dc {vcm} ac 0.5 -90
Vin_qn in_qn 0 dc {vcm} ac 0.5 90

* ---- DUT
Xbias iref ib_lna ib_gb ib_cp ib_ct ib_if 0 vdd 0 bias_gen
XMlna ib_lna ib_lna 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgb ib_gb ib_gb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMct ib_ct ib_ct vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xif in_ip in_in in_qp in_qn if_ip if_in if_qp if_qn ib_if 0 vdd_if 0 if_chain
* next stage on each of the chain's outputs: 0.5 pF cap_cmim to vss, 150 kohm rppd across each pair
XCip if_ip 0 cap_cmim w=18.26u l=18.26u
XCin if_in 0 cap_cmim w=18.26u l=18.26u
XCqp if_qp 0 cap_cmim w=18.26u l=18.26u
XCqn if_qn 0 cap_cmim w=18.26u l=18.26u
XRi if_ip if_in 0 rppd w=0.5u l=295u
XRq if_qp if_qn 0 rppd w=0.5u l=295u

* ---- control (no KLU in .noise)
.control
ac lin 1 2e6 2e6
let g = mag(v(if_ip) - v(if_in))
set acp = $curplot
* the I input alone, for the noise referred to one channel (a record)
alter @vin_qp[acmag] = 0
alter @vin_qn[acmag] = 0
ac lin 1 2e6 2e6
let g1 = mag(v(if_ip) - v(if_in))
set acp1 = $curplot
noise v(if_ip, if_in) vin_ip lin 1 2e6 2e6 1
* the spectral density plot is the current one after .noise (its name is numbered after the .ac runs)
let chain_gain = {$acp}.g
let chain_gain_i = {$acp1}.g1
set filetype=ascii
write if_noise.raw
.endc
.end
