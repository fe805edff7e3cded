* bias_gen: bias mirrors from the bench reference iref (10 uA into the pin). Each block turns its
* current into a gate voltage on its own diode, so the bias nets carry no precision voltage.
* Unit devices are repeated instances, each with its own mismatch draw.
.subckt bias_gen iref ib_lna ib_gb ib_cp vdd vss
* nmos reference: W 1u L 2u a unit, 5 uA each; long L keeps the outputs within 5 % over V_DS
XMN0a iref iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN0b iref iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos leg, 5 uA
XMN1 npb iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos diode: two units of W 2u L 2u, 2.5 uA each
XMP0a npb npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP0b npb npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ib_lna: 10 units, 25 uA into the lna's 6-finger diode (8.3:1, less dibl: 195 uA a branch)
XMP1a ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1b ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1c ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1d ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1e ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1f ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1g ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1h ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1i ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1j ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* sinks: ib_gb (boost pmos diode) and ib_cp (load tails), 5 uA each
XMN2 ib_gb iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 ib_cp iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* gate decoupling against lo and supply coupling, 0.6 pF each
XCn iref vss cap_cmim w=20u l=20u
XCp vdd npb cap_cmim w=20u l=20u
.ends bias_gen
