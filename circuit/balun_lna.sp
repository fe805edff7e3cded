* balun_lna: common-gate / common-source balun-LNA with partial noise cancelling, after "A 2.4 GHz
* ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm
* CMOS" (IEEE JSSC 2014), section III-B, with the polarities of design-review finding DR2.
*   M1 (CG): source at vin, gate g1 AC-coupled (C1) from vg1, the output of the inverting
*     gain-boost amplifier (gain_boost): vin up -> vg1 down -> M1 draws less from lna_p.
*   M2 (CS): gate g2 AC-coupled (C2) straight from vin -> M2 draws more from lna_n.
*   The two branch currents are in antiphase, as the double-balanced mixer needs.
* Bias: equal branches by construction (the plan's "each branch carries I_B"; the reference's
*   "same I_BIAS for both M1 and M2", section III-B). M1 and M2 are the same device (50 fingers
*   of 0.9 um, L 0.13 um) and both gates are biased through rppd from one NMOS diode (MD, two
*   such fingers) that ib_lna's 10 uA sets: 25:1 each. DIBL takes about 25 % off that ratio (the
*   drains sit at 0.24 to 0.38 V, the diode at its V_GS of 0.45 to 0.55 V): 196/200 uA at tt,
*   163/166 ss_cold, 239/244 ff_hot (bench lna_boost). M1's source sits at vin, which the coil
*   holds at vss (1.5 mV of I R across its 7.5 ohm), and both drains sit under identical held
*   switches on a symmetric load, so the two V_GS and V_DS agree and the currents track:
*   |I1 - I2|/(I1 + I2) = 0.9 to 1.3 % at tt, ss_cold, ff_hot, ss/1.14 V/70 C, ff/1.26 V/0 C.
*   The first cut coupled vg1 to M1's gate at DC and tied I(M1) to the inverter current: 118 uA
*   against M2's 294 uA, and a 208 mV differential offset in the stack at t = 0 (doc/failures.md).
*   ib_lna is 10 uA so that it charges the gate-bias network (C_D, C1, C2: 5.5 pF) in about
*   300 ns at start-up; at 5 uA the stack current settled only after 1.14 us at ss_cold.
* Headroom: with LO 0 held (a whole branch in each I output) the LNA drains sit at 0.31 V (tt),
*   0.24 V (ss_cold), 0.38 V (ff_hot) under iq_mixer's switches; V_DS,sat of M1 and M2 about
*   0.12 V. Noise (bench nf): M2 25 %, M1 5 to 7.5 %, the port resistor 24 to 26 % of the output.
.subckt balun_lna vin vg1 lna_p lna_n ib_lna vss
* M1, CG: 50 fingers of 0.9 um, L 0.13 um, M2's twin (one mirror of MD with it: same finger);
* 200 uA at g_m/I_D 15, g_m 3 mS; R_in = 1/(g_m (1 + A)): 240 ohm with the boost at tt
* drawn as 5 units of 10 fingers (drains on the inner diffusions), interdigitated with M2's
XM1a lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1b lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1c lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1d lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1e lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
* M2, CS: 50 fingers of 0.9 um, L 0.13 um (least C_gs for its g_m); 200 uA at g_m/I_D 15
* (DR10: IIP3), G_m,CS 3 mS (the plan's); narrow fingers keep the gate resistance low
* drawn as 5 units of 10 fingers, as M1
XM2a lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2b lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2c lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2d lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2e lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
* MD: bias diode of both M1 and M2, six fingers of theirs at 25 uA (ib_lna): 50:6 each
XMD ib_lna ib_lna vss vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=1.026p as=1.296p pd=7.68u ps=10.08u
* C_D: 1 pF on the diode (65 ohm at 2.44 GHz): the two gate-bias resistors meet there, so it
* keeps vin's signal on g2 from reaching g1 through R_B2 and R_B1
XCD ib_lna vss cap_cmim w=25.8u l=25.8u
* C1: vg1 to M1's gate, 1 pF (25.8 um square): 93 % of vg1 reaches the gate past C_gs1 (70 fF);
* bottom plate on vg1, the driven side
XC1 g1 vg1 cap_cmim w=25.8u l=25.8u
* R_B1: 20.6 kohm (80 squares at 0.5 um): with C1, 21 ns of bias settling (DR12); at 2.44 GHz it
* sees vg1's low impedance through C1, so its noise at the gate is small
XRB1 ib_lna g1 vss rppd w=0.5u l=40u b=0
* C2: vin to M2's gate, 3.5 pF (4 units of 24 um square): 98 % of vin reaches the gate past
* C_gs2; bottom plates on vin, the driven side
XC2a g2 vin cap_cmim w=24u l=24u
XC2b g2 vin cap_cmim w=24u l=24u
XC2c g2 vin cap_cmim w=24u l=24u
XC2d g2 vin cap_cmim w=24u l=24u
* R_B2: 20.6 kohm (80 squares at 0.5 um): with C2, 72 ns of bias settling (DR12, <= 100 ns); its
* noise at the gate is filtered 1000 times at 2.44 GHz (all rppd: 4 % of the output noise)
XRB2 ib_lna g2 vss rppd w=0.5u l=40u b=0
.ends balun_lna
