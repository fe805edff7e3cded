* iq_mixer: I and Q double-balanced passive mixers, 8 NMOS switches on a 4-phase 25 % LO.
* The balun-LNA's two antiphase branch currents (lna_p from the common-gate M1, lna_n from the
* common-source M2) are steered, one LO phase at a time, into the four load nodes of cp_load:
*   lo_0   : lna_p -> out_ip,  lna_n -> out_in
*   lo_180 : lna_p -> out_in,  lna_n -> out_ip
*   lo_90  : lna_p -> out_qn,  lna_n -> out_qp
*   lo_270 : lna_p -> out_qp,  lna_n -> out_qn
* Sign convention: for a tone above the LO, out_q lags out_i by 90 deg, so z = v_I + j v_Q turns
* at +f_IF, where cp_load puts its complex pole. (lo_0's window is centred at T/8 and lo_90's at
* 3T/8: with lo_90 steering lna_p to out_qp, Q would lead I and the wanted tone would land on the
* image side of the pole, about 10 dB down: see doc/failures.md.)
* Each node carries I_B/2 on average. The switches sit in the DC path of the stack, so their
* on-voltage comes out of the LNA drains' headroom (DR4): gate at vdd, source at the LNA drain
* (0.25 to 0.30 V), V_T with body effect 0.64 to 0.68 V at ss_cold.
* Switch size: W 2.5u L 0.13u (ng=2, 1.25 um fingers). With LO 0 held a switch carries a whole
* branch (200 uA) from the LNA drain, and the nf bench reads the LNA output at its source: its
* channel noise there is about 4 k T (2 I / V_ov), so a narrow switch with a large overdrive is
* quieter. On the balanced branches (40-finger M1, M2), nf at tt was 8.8 / 8.2 / 7.6 / 7.0 dB for
* W 10 / 8 / 6 / 4 um; the final LNA with W 2.5 um gives 6.2 dB (switches 30 to 33 % of the
* output noise at every corner). The floor is headroom: the LNA drains sit at 0.24 V at ss_cold (held, a
* whole branch in each I output), 0.31 V at tt. Gate about 4 fF a switch: light for a 50 ohm LO
* source with 30 ps edges. Minimum L for the least capacitance on the LNA drains (DR4).
* Drawn: W 8 um in 4 fingers of 2 um; the LNA drain (d) on the two inner diffusions (DR4);
* ad/as/pd/ps are the kit's ng=4 values with z1 0.34u (outer), z2 0.38u (inner).
.subckt iq_mixer lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn vss
* I quad
XS1 lna_p lo_0   out_ip vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS2 lna_p lo_180 out_in vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS3 lna_n lo_0   out_in vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS4 lna_n lo_180 out_ip vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* Q quad
XS5 lna_p lo_90  out_qn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS6 lna_p lo_270 out_qp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS7 lna_n lo_90  out_qp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XS8 lna_n lo_270 out_qn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
.ends iq_mixer
