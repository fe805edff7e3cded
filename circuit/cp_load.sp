* cp_load: complex-pole load at the top of the stack, I and Q pairs.
* pole at +g_c/(2 pi C) = +2 MHz; g_L = g0 (1 + 0.055 code) from diode segments; g_c from
* tail-fed pmos pairs, Q->I and I->Q. an unselected segment has its gate on the pair's midpoint:
* a current source to the differential signal, a diode to common mode. xq_p, xq_n are the
* Q->I pair's gates, tied to out_qp, out_qn at the level; the loop bench breaks the loop there.
.subckt cp_load out_ip out_in out_qp out_qn xq_p xq_n code0 code1 code2 code3 ib_cp ib_ct vdd vss

* code complements
XIV0p code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV0n code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV1p code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV1n code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV2p code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV2n code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV3p code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV3n code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* diode segments: unit W 0.65u L 1u, 47 uA in 30 units; base 15 units and binary segments 1, 2,
* 4, 8 (code3 the msb); L 1u: g_ds 1 % of g_m. The unit's width sets V_SG (headroom at ss_cold)
* against g_L at t = 0 (LO 0 held, all of the branch current on the I pair), where a higher g_L
* weakens the drains' DIBL feedback on the branch balance under mismatch. base 15: g_L(0) holds
* g_c/g_L(0) at 2.45 at ff_hot (cross loop 48 deg), where the ptat tails raise g_c and take diode current.
* select tg ties a segment's gate to its node when codeN = 1, deselect tg to the midpoint when 0.
* -- out_ip
XLB_ip out_ip out_ip vdd vdd sg13_lv_pmos w=9.75u l=1u ng=15 ad=1.8525p as=2.0475p pd=15.45u ps=17.35u
XL0_ip out_ip g0_ip vdd vdd sg13_lv_pmos w=0.65u l=1u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XL1_ip out_ip g1_ip vdd vdd sg13_lv_pmos w=1.30u l=1u ng=2 ad=0.247p as=0.442p pd=2.06u ps=3.96u
XL2_ip out_ip g2_ip vdd vdd sg13_lv_pmos w=2.60u l=1u ng=4 ad=0.494p as=0.689p pd=4.12u ps=6.02u
XL3_ip out_ip g3_ip vdd vdd sg13_lv_pmos w=5.20u l=1u ng=8 ad=0.988p as=1.183p pd=8.24u ps=10.14u
XS0n_ip g0_ip code0 out_ip vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0p_ip g0_ip code0_b out_ip vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD0n_ip g0_ip code0_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD0p_ip g0_ip code0 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1n_ip g1_ip code1 out_ip vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1p_ip g1_ip code1_b out_ip vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1n_ip g1_ip code1_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD1p_ip g1_ip code1 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2n_ip g2_ip code2 out_ip vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2p_ip g2_ip code2_b out_ip vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2n_ip g2_ip code2_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD2p_ip g2_ip code2 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3n_ip g3_ip code3 out_ip vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3p_ip g3_ip code3_b out_ip vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3n_ip g3_ip code3_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD3p_ip g3_ip code3 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* -- out_in
XLB_in out_in out_in vdd vdd sg13_lv_pmos w=9.75u l=1u ng=15 ad=1.8525p as=2.0475p pd=15.45u ps=17.35u
XL0_in out_in g0_in vdd vdd sg13_lv_pmos w=0.65u l=1u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XL1_in out_in g1_in vdd vdd sg13_lv_pmos w=1.30u l=1u ng=2 ad=0.247p as=0.442p pd=2.06u ps=3.96u
XL2_in out_in g2_in vdd vdd sg13_lv_pmos w=2.60u l=1u ng=4 ad=0.494p as=0.689p pd=4.12u ps=6.02u
XL3_in out_in g3_in vdd vdd sg13_lv_pmos w=5.20u l=1u ng=8 ad=0.988p as=1.183p pd=8.24u ps=10.14u
XS0n_in g0_in code0 out_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0p_in g0_in code0_b out_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD0n_in g0_in code0_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD0p_in g0_in code0 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1n_in g1_in code1 out_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1p_in g1_in code1_b out_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1n_in g1_in code1_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD1p_in g1_in code1 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2n_in g2_in code2 out_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2p_in g2_in code2_b out_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2n_in g2_in code2_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD2p_in g2_in code2 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3n_in g3_in code3 out_in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3p_in g3_in code3_b out_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3n_in g3_in code3_b mid_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD3p_in g3_in code3 mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* -- out_qp
XLB_qp out_qp out_qp vdd vdd sg13_lv_pmos w=9.75u l=1u ng=15 ad=1.8525p as=2.0475p pd=15.45u ps=17.35u
XL0_qp out_qp g0_qp vdd vdd sg13_lv_pmos w=0.65u l=1u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XL1_qp out_qp g1_qp vdd vdd sg13_lv_pmos w=1.30u l=1u ng=2 ad=0.247p as=0.442p pd=2.06u ps=3.96u
XL2_qp out_qp g2_qp vdd vdd sg13_lv_pmos w=2.60u l=1u ng=4 ad=0.494p as=0.689p pd=4.12u ps=6.02u
XL3_qp out_qp g3_qp vdd vdd sg13_lv_pmos w=5.20u l=1u ng=8 ad=0.988p as=1.183p pd=8.24u ps=10.14u
XS0n_qp g0_qp code0 out_qp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0p_qp g0_qp code0_b out_qp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD0n_qp g0_qp code0_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD0p_qp g0_qp code0 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1n_qp g1_qp code1 out_qp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1p_qp g1_qp code1_b out_qp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1n_qp g1_qp code1_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD1p_qp g1_qp code1 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2n_qp g2_qp code2 out_qp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2p_qp g2_qp code2_b out_qp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2n_qp g2_qp code2_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD2p_qp g2_qp code2 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3n_qp g3_qp code3 out_qp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3p_qp g3_qp code3_b out_qp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3n_qp g3_qp code3_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD3p_qp g3_qp code3 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* -- out_qn
XLB_qn out_qn out_qn vdd vdd sg13_lv_pmos w=9.75u l=1u ng=15 ad=1.8525p as=2.0475p pd=15.45u ps=17.35u
XL0_qn out_qn g0_qn vdd vdd sg13_lv_pmos w=0.65u l=1u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XL1_qn out_qn g1_qn vdd vdd sg13_lv_pmos w=1.30u l=1u ng=2 ad=0.247p as=0.442p pd=2.06u ps=3.96u
XL2_qn out_qn g2_qn vdd vdd sg13_lv_pmos w=2.60u l=1u ng=4 ad=0.494p as=0.689p pd=4.12u ps=6.02u
XL3_qn out_qn g3_qn vdd vdd sg13_lv_pmos w=5.20u l=1u ng=8 ad=0.988p as=1.183p pd=8.24u ps=10.14u
XS0n_qn g0_qn code0 out_qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0p_qn g0_qn code0_b out_qn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD0n_qn g0_qn code0_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD0p_qn g0_qn code0 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1n_qn g1_qn code1 out_qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS1p_qn g1_qn code1_b out_qn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD1n_qn g1_qn code1_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD1p_qn g1_qn code1 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2n_qn g2_qn code2 out_qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2p_qn g2_qn code2_b out_qn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2n_qn g2_qn code2_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD2p_qn g2_qn code2 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS3n_qn g3_qn code3 out_qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3p_qn g3_qn code3_b out_qn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3n_qn g3_qn code3_b mid_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XD3p_qn g3_qn code3 mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* midpoint dividers, 2 x 200 kohm a pair: 5 uS a node, common-mode tau under 50 ns
XRM_ip out_ip mid_i vss rppd w=0.5u l=394u
XRM_in mid_i out_in vss rppd w=0.5u l=394u
XRM_qp out_qp mid_q vss rppd w=0.5u l=394u
XRM_qn mid_q out_qn vss rppd w=0.5u l=394u

* C_d: 19.8 pF across each pair in 4 units, plates alternated so both nodes see the same
* bottom plate; f_c 1.86 MHz at tt and 2.0 MHz at ff_hot with the core's IF admittance (model
* bench): below centre, for image rejection (best at omega C = sqrt(g_c^2 + g_L^2))
XCD0_i out_ip out_in cap_cmim w=55.3u l=55.3u
XCD1_i out_in out_ip cap_cmim w=55.3u l=55.3u
XCD2_i out_ip out_in cap_cmim w=55.3u l=55.3u
XCD3_i out_in out_ip cap_cmim w=55.3u l=55.3u
XCD0_q out_qp out_qn cap_cmim w=55.3u l=55.3u
XCD1_q out_qn out_qp cap_cmim w=55.3u l=55.3u
XCD2_q out_qp out_qn cap_cmim w=55.3u l=55.3u
XCD3_q out_qn out_qp cap_cmim w=55.3u l=55.3u

* tail bias: ib_ct's 5 uA in one tail unit (gm/ID 19): tails need only 0.1 V of V_SD.
* L 2u: area, as the unit's mismatch moves both tails and the pole centre with them
XTD ib_ct ib_ct vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* tail gate decoupling; wire from bias_gen
XCT vdd ib_ct cap_cmim w=20u l=20u
XWT ib_ct vss cparasitic c=20f
* bleeder bias: ib_cp's 5 uA in a tail unit of its own, so the bleeders keep a constant current
XBD ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XCBD vdd ib_cp cap_cmim w=20u l=20u
XWB ib_cp vss cparasitic c=20f

* bleeders: 30 uA a node from a strong-inversion mirror (gm/ID 4), so the diodes carry only
* 47 uA and g_L stays low at the diodes' V_SG. xb2 copies a tail unit into xn1; xn2 sinks it from
* the diode xb1; each bleeder is 6 fingers of xb1 (V_SD 0.49 to 0.61 V keeps them saturated)
XB2 nb2 ib_cp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XN1 nb2 nb2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2 nbl nb2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1 nbl nbl vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCB vdd nbl cap_cmim w=20u l=20u
XBL_ip out_ip nbl vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
XBL_in out_in nbl vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
XBL_qp out_qp nbl vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u
XBL_qn out_qn nbl vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u

* cross pairs: tails of 9 units of XTD, 44 uA at tt (39 uA at ss_cold, 53 uA at ff_hot: ib_ct is
* partly ptat); pair devices at gm/ID 24, g_c = 0.52 mS at tt and 0.54 mS at ff_hot, so that with
* the core's own IF admittance (-0.06 to -0.14 mS of g_c, +0.1 to +0.2 mS of g_L) the image stays
* rejected; body on the tail (own well): no body effect, no common-mode path to vdd
XT_q tq ib_ct vdd vdd sg13_lv_pmos w=288u l=2u ng=72 ad=54.72p as=55.92p pd=315.36u ps=323.96u
XT_i ti ib_ct vdd vdd sg13_lv_pmos w=288u l=2u ng=72 ad=54.72p as=55.92p pd=315.36u ps=323.96u
* Q->I, uncrossed (the pmos inverts): I nodes get -g_c v_Q. to move the pole to -2 MHz swap the
* drains of both pairs; swapping one pair alone makes the coupling real and the load latches.
XCQp out_ip xq_p tq tq sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.27p pd=129.1u ps=139.4u
XCQn out_in xq_n tq tq sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.27p pd=129.1u ps=139.4u
* I->Q, crossed: Q nodes get +g_c v_I
XCIp out_qn out_ip ti ti sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.27p pd=129.1u ps=139.4u
XCIn out_qp out_in ti ti sg13_lv_pmos w=120u l=0.5u ng=24 ad=22.8p as=24.27p pd=129.1u ps=139.4u

* estimated wire loads, 300 um a node through the C_d array
XW_ip out_ip vss cparasitic c=30f
XW_in out_in vss cparasitic c=30f
XW_qp out_qp vss cparasitic c=30f
XW_qn out_qn vss cparasitic c=30f
.ends cp_load
