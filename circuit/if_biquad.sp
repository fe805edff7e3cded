* if_biquad: ac-coupled transconductor and current-mode second-order low-pass, one channel, fully differential.
* input pair -> regulated common-gate stage (m1, m2, c1, c2) -> output resistors; f_0 = sqrt(gm1 gm2 / (c1 c2))
.subckt if_biquad inp inn outp outn ib pd pdb vdd vss
* the core's g2 pins (m2's gates) tied to its nodes a, its pg pins (the servo's pull devices) to
* the pair's gates g; bench/if_loop.sp breaks the loops there
Xc inp inn outp outn ib ap an ap an gp gn gp gn pd pdb vdd vss if_biquad_core
.ends if_biquad

.subckt if_biquad_core inp inn outp outn ib ap an g2p g2n gp gn pgp pgn pd pdb vdd vss

* coupling: 10 units of 1.35 pF and 74 kohm a side, tau 1.0 us (corner 0.16 MHz)
XCCp0 inp gp cap_cmim w=30u l=30u $ 1.35 pF units, drawable
XCCp1 inp gp cap_cmim w=30u l=30u
XCCp2 inp gp cap_cmim w=30u l=30u
XCCp3 inp gp cap_cmim w=30u l=30u
XCCp4 inp gp cap_cmim w=30u l=30u
XCCp5 inp gp cap_cmim w=30u l=30u
XCCp6 inp gp cap_cmim w=30u l=30u
XCCp7 inp gp cap_cmim w=30u l=30u
XCCp8 inp gp cap_cmim w=30u l=30u
XCCp9 inp gp cap_cmim w=30u l=30u
XCCn0 inn gn cap_cmim w=30u l=30u
XCCn1 inn gn cap_cmim w=30u l=30u
XCCn2 inn gn cap_cmim w=30u l=30u
XCCn3 inn gn cap_cmim w=30u l=30u
XCCn4 inn gn cap_cmim w=30u l=30u
XCCn5 inn gn cap_cmim w=30u l=30u
XCCn6 inn gn cap_cmim w=30u l=30u
XCCn7 inn gn cap_cmim w=30u l=30u
XCCn8 inn gn cap_cmim w=30u l=30u
XCCn9 inn gn cap_cmim w=30u l=30u
* 74 kohm a side to vr, the resistors' own bias node: 150 kohm across the pair damps cp_load's cross loop
XRBp gp vr vss rppd w=0.5u l=142u $ 74 kohm: tau 1.0 us with c_c
XRBn gn vr vss rppd w=0.5u l=142u $ 74 kohm: tau 1.0 us with c_c

* common-mode servo: a pmos pair compares the gates' mean with vg; each side's current beyond a
* sink (0.55 of the servo's tail) is mirrored onto both gates, pull-down (vg side) or pull-up
* (gate side); off at rest inside a dead band. the sinks are copies of the tail's diode and the
* servo's tail a copy of pb, itself a copy of that diode: one current sets both at every corner
XMST st pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2.5 uA: a unit of the pmos diode
* bulk on the common source: headroom for the tail at ss_cold
XMSR da vg st st sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ reference side; weak inversion
XMSGp db gp st st sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference: senses the mean
XMSGn db gn st st sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference: senses the mean
XMFA da ib vss vss sg13_lv_nmos w=11u l=2u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u $ 1.4 uA, 0.55 of the servo's tail: dead band
XMFB db ib vss vss sg13_lv_nmos w=11u l=2u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u $ 1.4 uA, 0.55 of the servo's tail: dead band
* 100 kohm under each diode: at 1 uA of excess the mirror's gain is ten times its rest value
XMDA da da ra vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ excess of the vg side
XRDA ra vss vss rppd w=0.5u l=192u $ 100 kohm: boost
XMDp pgp da vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=13.2u ps=26.7u $ 1:12 pull-down; more: less phase margin, more input c
XMDn pgn da vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=13.2u ps=26.7u $ 1:12 pull-down; more: less phase margin, more input c
XMDB db db rb vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ excess of the gate side
XRDB rb vss vss rppd w=0.5u l=192u $ 100 kohm: boost
XMKB kc db vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1:3 to the pmos mirror
XMKC pu vg kc vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ cascode: XMKB's drain near vss, so dibl leaks nothing into pu at rest
XMPU pu pu vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small: pu releases fast
XMPB pu pb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bleed, about 0.1 uA from pb: XMKB's rest leakage leaves pu at vdd, so the pull-ups rest off
XMUp pgp pu vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ 1:10 pull-up
XMUn pgn pu vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ 1:10 pull-up

* bias: ib's 5 uA into the tail's diode (a tail unit, W 40u L 2u, weak inversion, v_gs 0.13 to
* 0.25 V); the tail is twelve units in saturation (v_ds about 0.1 V), so the pair's current does
* not follow its gates' common mode: 0.13 uA/mV of the gates' mean at tt, against 1.1 uA/mV with
* the triode tail that it replaces (R7-7)
XMTD ib ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XCB ib vss cap_cmim w=20u l=20u $ 0.6 pF: quiet bias node
* pmos bias: a tail copy feeds a pmos diode of two units, 2.5 uA each; no cascode on the copy, whose
* gate would have to come from vg: a step that drags vg would then turn pb and vg off together
XMTC pb ib vss vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 0.8 of a unit: its v_ds is 0.3 V above the diode's (dibl)
XMPDa pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ v_dsat 0.28 V: headroom at ss_cold
XMPDb pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* the servo's reference vg: an input device's replica at the pair's density (1/24, 1.25 uA from
* pb) over 119 kohm, so that the pair's sources, the tail's v_ds, sit
* 0.096, 0.105, 0.110 V above vss at ss_cold, tt, ff_hot, and the pair keeps 0.13 to
* 0.22 V of v_ds under node a
XMPV vg pb vdd vdd sg13_lv_pmos w=1.5u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ the replica's current from pb
XMRI vg vg sr vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ an input device at the replica's current
XRL sr vss vss rppd w=0.5u l=230u $ 119 kohm: the tail's v_ds
XCG vg vss cap_cmim w=20u l=20u $ 0.6 pF: quiet reference
* the coupling resistors' node vr: a copy of the same replica, so a step through the coupling drags
* vr and leaves the servo's reference vg where it is (failures.md, fourth stage, 14)
XMPR vr pb vdd vdd sg13_lv_pmos w=1.5u l=6u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMRR vr vr srr vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRLr srr vss vss rppd w=0.5u l=230u
XCR vr vss cap_cmim w=20u l=20u $ 0.6 pF

* tail: 12 units, 57 to 62 uA over the corners, saturated
XMT0 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT1 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT2 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT3 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT4 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT5 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT6 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT7 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT8 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT9 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT10 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMT11 s ib vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* input pair: 28 uA each at tt, gm/ID 24 (0.67 mS): noise; W/L 96 at L 0.5u (a third of the gate
* area at L 0.75u) for the input capacitance with the coupling's bottom plates (R8-5)
XMIp ap gp s vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ gm/ID 24: noise
XMIn an gn s vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u $ gm/ID 24: noise

* biquad: m1's source sees 1/g_m1 + s c2/(g_m1 g_m2) against c1, as the current-mode biquad of
* "A 2.4 GHz ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology",
* section III-D (after Pirola et al., "Current-mode, WCDMA channel filter with in-band noise shaping").
* m1 common gate at gm/ID 9 (0.26 mS): its noise reaches the output at 2 MHz
XM1p outp bp ap vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ gm/ID 9: noise; l 2u: flicker
XM1n outn bn an vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ gm/ID 9: noise; l 2u: flicker
* m2 regulates node a, 5 uA at W/L 2 (twice the density it had: node a 20 to 40 mV higher)
XM2p bp g2p vss vss sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ l 6u: v_gs 0.28 V at tt, headroom for the pair over a saturated tail
XM2n bn g2n vss vss sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ l 6u: v_gs 0.28 V at tt, headroom for the pair over a saturated tail
* m3 cancels m1's body effect, which would feed g_mb1 v_a to the output (a zero just above f_0):
* m3 draws g_m3 v_a from the same output, 1.7 uA (m2's density at L 2u)
XM3p outp g2p vss vss sg13_lv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ g_m3 about g_mb1
XM3n outn g2n vss vss sg13_lv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ g_m3 about g_mb1
* m2's load: two pmos units, 5 uA; l 6u: low g_m, its noise lands at b
XMSpa bp pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ unit of the pmos diode
XMSpb bp pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSna bn pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSnb bn pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* c2: 7.8 pF b to a a side in 6 units (m2's g_m is lower at L 6u); sets q with c1
XC2p0 bp ap cap_cmim w=29.5u l=29.5u $ 1.3 pF units
XC2p1 bp ap cap_cmim w=29.5u l=29.5u
XC2p2 bp ap cap_cmim w=29.5u l=29.5u
XC2p3 bp ap cap_cmim w=29.5u l=29.5u
XC2p4 bp ap cap_cmim w=29.5u l=29.5u
XC2p5 bp ap cap_cmim w=29.5u l=29.5u
XC2n0 bn an cap_cmim w=29.5u l=29.5u
XC2n1 bn an cap_cmim w=29.5u l=29.5u
XC2n2 bn an cap_cmim w=29.5u l=29.5u
XC2n3 bn an cap_cmim w=29.5u l=29.5u
XC2n4 bn an cap_cmim w=29.5u l=29.5u
XC2n5 bn an cap_cmim w=29.5u l=29.5u
* c1: 3.8 pF across the pair in 4 units and 2 small ones, plates alternated; the small pair, about
* 10 % more c1, is +0.8 dB at +7 MHz at ff_cold for 0.22 nV/sqrt(Hz) at ss_hot (R7-3)
XCD0 ap an cap_cmim w=24.2u l=24.2u
XCD1 an ap cap_cmim w=24.2u l=24.2u
XCD2 ap an cap_cmim w=24.2u l=24.2u
XCD3 an ap cap_cmim w=24.2u l=24.2u
XCD4 ap an cap_cmim w=10u l=10u
XCD5 an ap cap_cmim w=10u l=10u

* output: 18.8 kohm a side, 30 uA: 0.55 V under vdd at tt; the gain that refers the filter's
* noise to the input (14.1 kohm: 11.96 nV/sqrt(Hz) at ff_hot)
XROp vdd outp vss rppd w=1u l=72u $ 18.8 kohm: 0.66 V output at tt
XROn vdd outn vss rppd w=1u l=72u $ 18.8 kohm: 0.66 V output at tt

* power-down (pd high, pdb its inverse): the pmos mirrors' gates pb and pu to vdd, m1's gates b
* to vss; left to leakage, b rises at ff_hot and m1 and m3 conduct from the output resistors
XSpb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSpu pu pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSbp bp pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSbn bn pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire loads: coupling and capacitor arrays, 100 to 200 um a net; gp and gn also carry
* the coupling's bottom plates, ten 30 x 30 um cap_cmim a side at the kit's 7.1 aF/um2 and
* 27.5 aF/um to substrate: 64 + 33 fF (R8-5)
XWgp gp vss cparasitic c=117f
XWgn gn vss cparasitic c=117f
XWap ap vss cparasitic c=15f
XWan an vss cparasitic c=15f
XWbp bp vss cparasitic c=15f
XWbn bn vss cparasitic c=15f
XWoutp outp vss cparasitic c=15f
XWoutn outn vss cparasitic c=15f
XWib ib vss cparasitic c=20f
XWvg vg vss cparasitic c=10f
XWvr vr vss cparasitic c=20f
XWpu pu vss cparasitic c=10f
XWda da vss cparasitic c=10f
.ends if_biquad_core
