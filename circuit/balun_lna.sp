* balun_lna: common-gate / common-source balun-LNA with partial noise cancelling ("A 2.4 GHz
* ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm
* CMOS", section III-B). vin up: the inverting boost drives g1 down, so M1 draws less from lna_p,
* while g2, coupled straight from vin, makes M2 draw more from lna_n: antiphase branches (DR2).
* M1 and M2 are one device biased from one diode, so the branches are equal by construction.
.subckt balun_lna vin vg1 lna_p lna_n ib_lna vss
* M1, cg: 5 units of 10 fingers of 0.9 um, M2's twin; 195 uA at g_m/I_D 15; R_in 236 ohm with
* the boost; units repeated so each draws its own mismatch
XM1a lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1b lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1c lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1d lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM1e lna_p g1 vin vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
* M2, cs: as M1; g_m/I_D 15 for IIP3 (DR10), G_m 3 mS; L 0.13u: least C_gs for its g_m
XM2a lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2b lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2c lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2d lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
XM2e lna_n g2 vss vss sg13_lv_nmos w=9u l=0.13u ng=10 ad=1.71p as=1.98p pd=12.8u ps=15.2u
* MD: bias diode of M1 and M2, six of their fingers at 25 uA (50:6); area for matching (R3-5)
XMD ib_lna ib_lna vss vss sg13_lv_nmos w=5.4u l=0.13u ng=6 ad=1.026p as=1.296p pd=7.68u ps=10.08u
* C_D 1 pF: grounds the node where both bias resistors meet, so g2's signal stays off g1
XCD ib_lna vss cap_cmim w=25.8u l=25.8u
* C1 1 pF, vg1 to g1: 93 % of vg1 reaches the gate; bottom plate on vg1
XC1 g1 vg1 cap_cmim w=25.8u l=25.8u
* R_B1 20.6 kohm: 21 ns of bias settling with C1 (DR12)
XRB1 ib_lna g1 vss rppd w=0.5u l=40u b=0
* C2 3.5 pF in 4 units, vin to g2: 98 % of vin reaches the gate; bottom plates on vin
XC2a g2 vin cap_cmim w=24u l=24u
XC2b g2 vin cap_cmim w=24u l=24u
XC2c g2 vin cap_cmim w=24u l=24u
XC2d g2 vin cap_cmim w=24u l=24u
* R_B2 20.6 kohm: 72 ns of bias settling with C2 (DR12)
XRB2 ib_lna g2 vss rppd w=0.5u l=40u b=0
.ends balun_lna
