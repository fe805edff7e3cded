* iq_mixer: I and Q double-balanced passive mixers on a 4-phase 25 % LO.
* lo_0: lna_p -> out_ip, lna_n -> out_in; lo_180: lna_p -> out_in, lna_n -> out_ip;
* lo_90: lna_p -> out_qn, lna_n -> out_qp; lo_270: lna_p -> out_qp, lna_n -> out_qn.
* The Q outputs are swapped so that a tone above the LO turns z = v_I + j v_Q at +f_IF, where
* cp_load's pole sits.
.subckt iq_mixer lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn vss
* switches 8 um in 4 fingers, L 0.13u: nf and drain headroom (R3-1); lna drain on the inner
* diffusions for the least drain C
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
