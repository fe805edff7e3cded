* cp_load: the complex-pole load at the top of the current-reuse stack (I and Q pairs).
* Per node: C dv/dt = -(g_L - j g_c) v + i on z = v_I + j v_Q, a pole at +g_c/(2 pi C) = +2 MHz.
*   g_L  diode-connected PMOS segments: a fixed base of 12 units and binary trim segments of
*        1, 2, 4, 8 units (code3 the MSB), so g_L = g0 (1 + 0.071 code) (DR6). A selected
*        segment is a diode on its own node; an unselected one has its gate on the pair's rppd
*        midpoint: a current source to the differential signal, a diode to common mode (DR5).
*        Every segment runs at the node's V_SG, so the DC split and the outputs do not move
*        with the code.
*   g_c  two tail-fed PMOS differential pairs, Q->I and I->Q (DR1): no common-mode gain, and
*        tails mirrored from ib_cp (5 uA sunk by bias_gen), so g_c does not move with the code.
*   C    C_d = 24 pF across each pair: 48 pF + 1.1 pF of devices and next stage = 49 pF per node.
* DC per node: the mixer sinks I_B/2 = 100 uA; the cross pair feeds 25.5 uA, a bleeder 15 uA,
* the diode segments the remaining 60 uA.
* Simulated (bench/cp_ac.sp, next stage and 100 uA sinks on, tt): g_L 0.274/0.430/0.567 mS at
* codes 0/8/15, g_c 0.617 mS, f_c 2.0 MHz; outputs 0.645 V (tt), 0.530 V (ss_cold).
* Pins xq_p, xq_n are the gates of the Q->I pair: the level ties them to out_qp, out_qn; the
* loop bench breaks the cross loop there (Tian's probe).
.subckt cp_load out_ip out_in out_qp out_qn xq_p xq_n code0 code1 code2 code3 ib_cp vdd vss

* ---- code complements (CMOS levels in, 0 or vdd)
* minimum inverters: they only drive switch gates
XIV0p code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV0n code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV1p code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV1n code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV2p code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV2n code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIV3p code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIV3n code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- diode segments. Unit W 1.1u L 1u: 27 units carry 60 uA at gm/ID 8.7 (tt), V_SG 0.555 V
* (tt), 0.61 V (ss_cold): outputs >= 0.49 V at ss_cold (DR4); L 1u: g_ds 1 % of g_m, and a lower
* V_T than short L. g_L step 19.5 uS a unit; base 12 units sets g_c/g_L(0) = 2.25 (cross-loop
* phase margin 52 deg at tt), all 27 units g_c/g_L(15) = 1.09.
* Switches: transmission gates of minimum size, no DC current; R_on C_gate < 5 ns (f >> 2 MHz).
* select TG (gN_x to its node) on when codeN = 1; deselect TG (gN_x to the midpoint) when 0.
* -- out_ip
XLB_ip out_ip out_ip vdd vdd sg13_lv_pmos w=13.2u l=1u ng=12 ad=2.508p as=2.838p pd=17.76u ps=20.56u
XL0_ip out_ip g0_ip vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XL1_ip out_ip g1_ip vdd vdd sg13_lv_pmos w=2.2u l=1u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
XL2_ip out_ip g2_ip vdd vdd sg13_lv_pmos w=4.4u l=1u ng=4 ad=0.836p as=1.166p pd=5.92u ps=8.72u
XL3_ip out_ip g3_ip vdd vdd sg13_lv_pmos w=8.8u l=1u ng=8 ad=1.672p as=2.002p pd=11.84u ps=14.64u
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
XLB_in out_in out_in vdd vdd sg13_lv_pmos w=13.2u l=1u ng=12 ad=2.508p as=2.838p pd=17.76u ps=20.56u
XL0_in out_in g0_in vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XL1_in out_in g1_in vdd vdd sg13_lv_pmos w=2.2u l=1u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
XL2_in out_in g2_in vdd vdd sg13_lv_pmos w=4.4u l=1u ng=4 ad=0.836p as=1.166p pd=5.92u ps=8.72u
XL3_in out_in g3_in vdd vdd sg13_lv_pmos w=8.8u l=1u ng=8 ad=1.672p as=2.002p pd=11.84u ps=14.64u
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
XLB_qp out_qp out_qp vdd vdd sg13_lv_pmos w=13.2u l=1u ng=12 ad=2.508p as=2.838p pd=17.76u ps=20.56u
XL0_qp out_qp g0_qp vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XL1_qp out_qp g1_qp vdd vdd sg13_lv_pmos w=2.2u l=1u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
XL2_qp out_qp g2_qp vdd vdd sg13_lv_pmos w=4.4u l=1u ng=4 ad=0.836p as=1.166p pd=5.92u ps=8.72u
XL3_qp out_qp g3_qp vdd vdd sg13_lv_pmos w=8.8u l=1u ng=8 ad=1.672p as=2.002p pd=11.84u ps=14.64u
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
XLB_qn out_qn out_qn vdd vdd sg13_lv_pmos w=13.2u l=1u ng=12 ad=2.508p as=2.838p pd=17.76u ps=20.56u
XL0_qn out_qn g0_qn vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XL1_qn out_qn g1_qn vdd vdd sg13_lv_pmos w=2.2u l=1u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
XL2_qn out_qn g2_qn vdd vdd sg13_lv_pmos w=4.4u l=1u ng=4 ad=0.836p as=1.166p pd=5.92u ps=8.72u
XL3_qn out_qn g3_qn vdd vdd sg13_lv_pmos w=8.8u l=1u ng=8 ad=1.672p as=2.002p pd=11.84u ps=14.64u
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

* ---- midpoint dividers: 2 x 200 kohm rppd (0.5u x 394u) per pair; 5 uS of differential load a
* node (2 % of g_L(0)); with the unselected gates (< 0.5 pF) a common-mode tau under 50 ns (DR12)
XRM_ip out_ip mid_i vss rppd w=0.5u l=394u
XRM_in mid_i out_in vss rppd w=0.5u l=394u
XRM_qp out_qp mid_q vss rppd w=0.5u l=394u
XRM_qn mid_q out_qn vss rppd w=0.5u l=394u

* ---- C_d: 24 pF across each pair, 4 x cap_cmim 63.2u x 63.2u (6.0 pF each, under the kit's 8 pF),
* plates alternated so that each node sees the same bottom-plate wiring; sets f_c = 2.0 MHz at tt
XCD0_i out_ip out_in cap_cmim w=63.2u l=63.2u
XCD1_i out_in out_ip cap_cmim w=63.2u l=63.2u
XCD2_i out_ip out_in cap_cmim w=63.2u l=63.2u
XCD3_i out_in out_ip cap_cmim w=63.2u l=63.2u
XCD0_q out_qp out_qn cap_cmim w=63.2u l=63.2u
XCD1_q out_qn out_qp cap_cmim w=63.2u l=63.2u
XCD2_q out_qp out_qn cap_cmim w=63.2u l=63.2u
XCD3_q out_qn out_qp cap_cmim w=63.2u l=63.2u

* ---- tail bias: ib_cp's 5 uA in a diode unit W 16u L 1u ng 4 (gm/ID 17, V_SG 0.42 V tt): the
* tails share its weak inversion and need only about 0.1 V of V_SD
XTD ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* decoupling of the tail gate against vdd (0.6 pF), and the wire from bias_gen
XCT vdd ib_cp cap_cmim w=20u l=20u
XWT ib_cp vss cparasitic c=20f

* ---- bleeders: 15 uA a node from a strong-inversion mirror (gm/ID 4: 60 uS of noise g_m,
* 10 % of the diodes'), so that the diodes reach g_L(15) at V_SG <= 0.61 V at ss_cold.
* Bias: XB2 copies the tail unit (5 uA) into XN1; XN2 sinks it from the diode XB1 (W 1u L 2u,
* V_SG 0.83 V tt); each bleeder is 3 such fingers (V_SD 0.49 to 0.61 V keeps them saturated)
XB2 nb2 ib_cp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XN1 nb2 nb2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN2 nbl nb2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1 nbl nbl vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCB vdd nbl cap_cmim w=20u l=20u
XBL_ip out_ip nbl vdd vdd sg13_lv_pmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XBL_in out_in nbl vdd vdd sg13_lv_pmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XBL_qp out_qp nbl vdd vdd sg13_lv_pmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XBL_qn out_qn nbl vdd vdd sg13_lv_pmos w=3u l=2u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u

* ---- cross pairs. Tails: 10 tail units (W 160u L 1u ng 40), 51 uA, V_SD 0.19 V at ss_cold.
* Pair devices W 160u L 0.5u ng 32: 25.5 uA each at gm/ID 24 (weak inversion), g_c = g_m =
* 0.62 mS (tt; 0.65 ss_cold, 0.57 ff_hot); V_SG 0.36 V (tt), 0.42 V (ss_cold) leaves the tail its
* headroom; body on the tail (own well): no body effect, no common-mode path to vdd.
XT_q tq ib_cp vdd vdd sg13_lv_pmos w=160u l=1u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u
XT_i ti ib_cp vdd vdd sg13_lv_pmos w=160u l=1u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u
* SIGN: Q->I, I nodes get -g_c v_Q: gate xq_p (= out_qp) drives out_ip, xq_n drives out_in
* (uncrossed; the PMOS inverts). The integrator confirms the sign in the stack; to move the
* pole to -2 MHz, swap the drains of BOTH pairs (these two and the two below): swapping one
* pair alone makes the cross coupling real and positive, and the load latches (g_c > g_L).
XCQp out_ip xq_p tq tq sg13_lv_pmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
XCQn out_in xq_n tq tq sg13_lv_pmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
* SIGN: I->Q, Q nodes get +g_c v_I: gate out_ip drives out_qn, out_in drives out_qp (crossed)
XCIp out_qn out_ip ti ti sg13_lv_pmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
XCIn out_qp out_in ti ti sg13_lv_pmos w=160u l=0.5u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u

* ---- estimated wire loads: each output runs from the mixer through the C_d array (about 300 um)
XW_ip out_ip vss cparasitic c=30f
XW_in out_in vss cparasitic c=30f
XW_qp out_qp vss cparasitic c=30f
XW_qn out_qn vss cparasitic c=30f
.ends cp_load
