* if_biquad: ac-coupled transconductor and current-mode second-order low-pass, one channel, fully differential.
* input pair -> regulated common-gate stage (m1, m2, c1, c2) -> output resistors; f_0 = sqrt(gm1 gm2 / (c1 c2))
.subckt if_biquad inp inn outp outn ib vdd vss
* the core's g2 pins (m2's gates) tied to its nodes a, its pg pins (the servo's pull devices) to
* the pair's gates g; bench/if_loop.sp breaks the loops there
Xc inp inn outp outn ib ap an ap an gp gn gp gn vdd vss if_biquad_core
.ends if_biquad

.subckt if_biquad_core inp inn outp outn ib ap an g2p g2n gp gn pgp pgn vdd vss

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
* 74 kohm a side to the bias node: 150 kohm across the pair damps cp_load's cross loop
XRBp gp ib vss rppd w=0.5u l=142u $ 74 kohm: tau 1.0 us with c_c
XRBn gn ib vss rppd w=0.5u l=142u $ 74 kohm: tau 1.0 us with c_c

* common-mode servo: a pmos pair compares the gates' mean with ib; each side's current beyond a
* sink (0.55 of the tail) is mirrored onto both gates, pull-down (ib side) or pull-up (gate side).
* at tt and ss_cold both pulls are off at rest (dead band about 10 mV): no current, noise or load.
* at ff_hot the sinks fall to 0.5 of the tail and the pulls meet at 3 uA: a noise cost there.
XMST st pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2.5 uA: a unit of the pmos diode
* bulk on the common source: headroom for the tail at ss_cold
XMSR da ib st st sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ reference side; weak inversion
XMSGp db gp st st sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference: senses the mean
XMSGn db gn st st sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference: senses the mean
XMFA da ib vss vss sg13_lv_nmos w=3u l=2.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 uA, 0.55 of the tail: dead band
XMFB db ib vss vss sg13_lv_nmos w=3u l=2.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1.5 uA, 0.55 of the tail: dead band
* 100 kohm under each diode: at 1 uA of excess the mirror's gain is ten times its rest value
XMDA da da ra vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ excess of the ib side
XRDA ra vss vss rppd w=0.5u l=192u $ 100 kohm: boost
XMDp pgp da vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=13.2u ps=26.7u $ 1:12 pull-down; more: less phase margin, more input c
XMDn pgn da vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=13.2u ps=26.7u $ 1:12 pull-down; more: less phase margin, more input c
XMDB db db rb vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ excess of the gate side
XRDB rb vss vss rppd w=0.5u l=192u $ 100 kohm: boost
XMKB pu db vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 1:3 to the pmos mirror
XMPU pu pu vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small: pu releases fast
XMUp pgp pu vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ 1:10 pull-up
XMUn pgn pu vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u $ 1:10 pull-up

* bias: ib's 5 uA through a replica of an input device (1/6) on a replica tail unit; ib sets the
* pair's gate level and the tail's gate, so the tail sees the replica's v_gs and v_ds (both in triode)
XMRI ib ib sr vss sg13_lv_nmos w=12u l=0.75u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ 1/6 of an input device
XMRT sr ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ tail unit; l 3u: the tail's v_ds (0.05 V) amplifies its mismatch
XCB ib vss cap_cmim w=20u l=20u $ 0.6 pF: quiet bias node
* pmos bias: a copy of the replica stack feeds a pmos diode of two units, 2.5 uA each
XMRC pb ib sr2 vss sg13_lv_nmos w=12u l=0.75u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMTC sr2 ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMPDa pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ v_dsat 0.28 V: headroom at ss_cold
XMPDb pb pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* tail: 12 replica units, 60 uA, in triode at the replica's v_ds
XMT0 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT1 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT2 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT3 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT4 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT5 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT6 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT7 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT8 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT9 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT10 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMT11 s ib vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* input pair: 30 uA each, gm/ID 24 (0.71 mS): noise; l 0.75u halves g_ds at node a
XMIp ap gp s vss sg13_lv_nmos w=72u l=0.75u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u $ gm/ID 24: noise
XMIn an gn s vss sg13_lv_nmos w=72u l=0.75u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u $ gm/ID 24: noise

* biquad: m1's source sees 1/g_m1 + s c2/(g_m1 g_m2) against c1, as the current-mode biquad of
* "A 2.4 GHz ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology",
* section III-D (after Pirola et al., "Current-mode, WCDMA channel filter with in-band noise shaping").
* m1 common gate at gm/ID 9 (0.26 mS): its noise reaches the output at 2 MHz
XM1p outp bp ap vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ gm/ID 9: noise; l 2u: flicker
XM1n outn bn an vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ gm/ID 9: noise; l 2u: flicker
* m2 regulates node a, 5 uA at gm/ID 17 (90 uS): near g_ds(a) + g_mb1, the least noise at b
XM2p bp g2p vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ v_gs 0.26 V: input pair's v_ds; l 3u: matching
XM2n bn g2n vss vss sg13_lv_nmos w=12u l=3u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ v_gs 0.26 V: input pair's v_ds; l 3u: matching
* m3 cancels m1's body effect, which would feed g_mb1 v_a to the output (a zero just above f_0):
* m3 draws g_m3 v_a from the same output, 1.7 uA
XM3p outp g2p vss vss sg13_lv_nmos w=1.4u l=1u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ g_m3 about g_mb1
XM3n outn g2n vss vss sg13_lv_nmos w=1.4u l=1u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ g_m3 about g_mb1
* m2's load: two pmos units, 5 uA; l 6u: low g_m, its noise lands at b
XMSpa bp pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ unit of the pmos diode
XMSpb bp pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSna bn pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMSnb bn pb vdd vdd sg13_lv_pmos w=3u l=6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* c2: 9.1 pF b to a a side in 7 units; sets q with c1 (q = sqrt(gm1 c1 / (gm2 c2)) less damping)
XC2p0 bp ap cap_cmim w=29.5u l=29.5u $ 1.3 pF units: f_0 3.1 MHz
XC2p1 bp ap cap_cmim w=29.5u l=29.5u
XC2p2 bp ap cap_cmim w=29.5u l=29.5u
XC2p3 bp ap cap_cmim w=29.5u l=29.5u
XC2p4 bp ap cap_cmim w=29.5u l=29.5u
XC2p5 bp ap cap_cmim w=29.5u l=29.5u
XC2p6 bp ap cap_cmim w=29.5u l=29.5u
XC2n0 bn an cap_cmim w=29.5u l=29.5u
XC2n1 bn an cap_cmim w=29.5u l=29.5u
XC2n2 bn an cap_cmim w=29.5u l=29.5u
XC2n3 bn an cap_cmim w=29.5u l=29.5u
XC2n4 bn an cap_cmim w=29.5u l=29.5u
XC2n5 bn an cap_cmim w=29.5u l=29.5u
XC2n6 bn an cap_cmim w=29.5u l=29.5u
* c1: 3.5 pF across the pair (7.0 pF a side) in 4 units, plates alternated
XCD0 ap an cap_cmim w=24.2u l=24.2u
XCD1 an ap cap_cmim w=24.2u l=24.2u
XCD2 ap an cap_cmim w=24.2u l=24.2u
XCD3 an ap cap_cmim w=24.2u l=24.2u

* output: 14.1 kohm a side, 31 uA: 0.42 V under vdd; gain g_m r about 20 dB
XROp vdd outp vss rppd w=1u l=54u $ 14.1 kohm: 0.78 V output at tt
XROn vdd outn vss rppd w=1u l=54u $ 14.1 kohm: 0.78 V output at tt

* estimated wire loads: coupling and capacitor arrays, 100 to 200 um a net
XWgp gp vss cparasitic c=20f
XWgn gn vss cparasitic c=20f
XWap ap vss cparasitic c=15f
XWan an vss cparasitic c=15f
XWbp bp vss cparasitic c=15f
XWbn bn vss cparasitic c=15f
XWoutp outp vss cparasitic c=15f
XWoutn outn vss cparasitic c=15f
XWib ib vss cparasitic c=20f
XWpu pu vss cparasitic c=10f
XWda da vss cparasitic c=10f
.ends if_biquad_core
