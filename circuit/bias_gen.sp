* bias_gen: mirrors from the bench reference iref (10 uA into the pin), and the cross-pair tails'
* sink partly proportional to T. each block turns its current into a gate voltage on its own diode.
* pd high powers the front end down: every mirror gate at its rail, the multiplier held dead.
.subckt bias_gen iref ib_lna ib_gb ib_cp ib_ct ib_if pd vdd vss
* nmos reference: W 3u L 6u a unit, 5 uA each; area for 1.4 % matching, long L for V_DS
XMN0a iref iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN0b iref iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* pmos leg, 5 uA
XMN1 npb iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* pmos diode: two units of W 4u L 4u, 2.5 uA each; area for matching
XMP0a npb npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0b npb npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* ib_lna: 10 units, 25 uA into the lna's 6-finger diode (8.3:1, less dibl: 195 uA a branch)
XMP1a ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1b ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1c ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1d ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1e ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1f ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1g ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1h ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1i ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1j ib_lna npb vdd vdd sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* sinks: ib_gb (boost pmos diode), ib_cp (load bleeders) and ib_if (the if chain's diode on
* vdd_if), 5 uA each
XMN2 ib_gb iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN3 ib_cp iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN5 ib_if iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* ib_ct (cross-pair tails): 1.8 uA constant and 3.2 uA proportional to T at tt, so that g_c =
* I/(n U_T) of the weak-inversion pairs rises 4 % from tt to ff_hot instead of falling 9 %. the
* share is set by the rppd's +-10 % corners: a whole ptat current gives g_c about +19 % at ff_hot (bcs),
* past the cross loop's margin. ib_ct 4.40, 5.00, 6.00 uA at ss_cold, tt, ff_hot
* constant part: L 20u for 1.8 uA
XMN4 ib_ct iref vss vss sg13_lv_nmos w=3u l=20u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* ptat part: beta multiplier in weak inversion, I = n U_T ln(8) / R: 3.2 uA, 76 mV over the rppd
* pmos mirror: L 8u, strong inversion for matching
XMPa ncg pb vdd vdd sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPb pb pb vdd vdd sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* nmos units W 20u L 4u: weak inversion (V_GS 0.17 to 0.26 V); area for 1 % current match
XMNa nb nb vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* cascode bias: ncg one cascode V_GS above nb; W 10u L 1u, its mismatch moves only the copy's V_DS
XMNd ncg ncg nb vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNb1 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb2 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb3 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb4 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb5 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb6 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb7 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNb8 pb nb nr vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* rppd 0.5 x 47 um: tc1 170 ppm/K, so the current stays ptat
XRP nr vss vss rppd w=0.5u l=47u
* output: a unit copy of XMNa, cascoded as XMNd so its V_DS is XMNa's within 4 to 17 mV: the
* ratio is the geometry's 1:1, not dibl's
XMNo nco nb vss vss sg13_lv_nmos w=20u l=4u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMNc ib_ct ncg nco vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* start-up: the multiplier also rests at zero current. XMS1 (40 nA from the iref mirror) holds
* nsu high until XMS3 sees the multiplier's current; XMS2 then pulls pb down from its zero state
XMS1 nsu npb vdd vdd sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* W/L 0.08 of XMNa: lets go at about 0.5 uA, so pb stays pulled while nb's 6 pF charges
XMS3 nsu nb vss vss sg13_lv_nmos w=2u l=5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* L 2u: under 4 nA of leakage into pb at ff_hot
XMS2 pb nsu vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* gate decoupling against lo and supply coupling, 0.6 pF each
XCn iref vss cap_cmim w=20u l=20u
XCp vdd npb cap_cmim w=20u l=20u
* power-down: pdb from a minimum inverter; switches L 0.5u, under 0.1 nA of leakage into a bias
* node at ff_hot while running
XMIP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* nmos gates to vss: the reference (all nmos mirrors), the lna's diode, the multiplier and its start-up
XSiref iref pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSlna ib_lna pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSnb nb pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSncg ncg pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSnsu nsu pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos gates to vdd: the pmos mirror, the multiplier's, the boost's, the load's tails and bleeders
XSnpb npb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSpb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSgb ib_gb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSct ib_ct pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XScp ib_cp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bias_gen
