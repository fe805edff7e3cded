* bias_gen: bias mirrors from the bench reference iref (10 uA into the pin). Each block turns its
* current into a gate voltage on its own diode, so the bias nets carry no precision voltage.
* Unit devices are repeated instances, each with its own mismatch draw.
.subckt bias_gen iref ib_lna ib_gb ib_cp ib_ct ib_if vdd vss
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
* sinks: ib_gb (boost pmos diode), ib_cp (load bleeders), ib_ct (cross-pair tails) and ib_if
* (the if chain's diode on vdd_if), 5 uA each
XMN2 ib_gb iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN3 ib_cp iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN4 ib_ct iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN5 ib_if iref vss vss sg13_lv_nmos w=3u l=6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* gate decoupling against lo and supply coupling, 0.6 pF each
XCn iref vss cap_cmim w=20u l=20u
XCp vdd npb cap_cmim w=20u l=20u
.ends bias_gen
