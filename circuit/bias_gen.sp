* bias_gen: the macro's bias mirrors, from the bench reference iref (10 uA into the pin).
* Distributes currents, not voltages: each block turns its current into a gate voltage
* on its own diode, so long bias nets carry no precision voltage and no RF.
* Outputs:
*   ib_lna  10 uA sourced into balun_lna's M1/M2 bias diode (NMOS). 10 uA, not 5: at start-up
*           this current alone charges the LNA's gate-bias network (about 5.5 pF to V_GS), which
*           took 1.14 us at ss_cold with 5 uA (doc/failures.md, start-up)
*   ib_gb   5 uA sunk from gain_boost's PMOS bias diode (inverter current follows iref, DR3)
*   ib_cp   5 uA sunk from cp_load's PMOS tail-bias diode (g_c of the cross pairs, DR1)
* Branch currents: iref 10 + PMOS diode 5 + outputs 20 = 35 uA (the plan budgeted 30 uA).
* Unit devices are repeated instances, not m=, so that each carries its own mismatch draw.
.subckt bias_gen iref ib_lna ib_gb ib_cp vdd vss
* NMOS unit: W 1u L 2u, V_GS about 0.48 V at 5 uA (tt); L = 2u so the outputs at 0.5 to 0.7 V
* stay within 5 % of the reference (simulated 5.22 uA at tt, 5.17 ss, 5.28 ff)
XMN0a iref iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN0b iref iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* PMOS diode leg, 5 uA: source for ib_lna (two output units, 10 uA)
XMN1 npb iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* PMOS unit: W 2u L 2u (mobility about half the NMOS's), V_SG about 0.55 V at 5 uA
XMP0 npb npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1a ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1b ib_lna npb vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* NMOS sinks, one unit each
XMN2 ib_gb iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 ib_cp iref vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* decoupling of the mirror gates against LO and supply coupling (cap_cmim 20u x 20u = 0.6 pF)
XCn iref vss cap_cmim w=20u l=20u
XCp vdd npb cap_cmim w=20u l=20u
.ends bias_gen
