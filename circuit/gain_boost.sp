* gain_boost: the inverting gm-boost amplifier that drives M1's gate through vg1 ("A 2.4 GHz
* ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm
* CMOS", section III-B). An AC-coupled inverter: MN self-biased through R_F; MP biased from its
* own diode, so the current follows iref and not V_Tn + |V_Tp| against the supply (DR3).
* The R-C load at vg1 keeps the boost near inversion: without it the output pole (r_o against
* M1's C_gs, which the loop multiplies) falls far below the band and the boost integrates.
.subckt gain_boost vin vg1 ib_gb vdd vss
* MN: 73 uA at g_m/I_D 16
XMN vg1 gn vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
* MP: 13 fingers of MPD, 73 uA at tt, at most 78 uA; L 0.2u halves the DIBL spread against MPD
XMP vg1 gp vdd vdd sg13_lv_pmos w=19.5u l=0.2u ng=13 ad=3.93p as=3.93p pd=26.24u ps=26.24u
* MPD: one finger of MP, the 5 uA bias diode (ib_gb sinks it)
XMPD ib_gb ib_gb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* CN 1.35 pF: 98 % of vin reaches MN's gate; bottom plate on vin
XCN gn vin cap_cmim w=30u l=30u
* CP 0.6 pF: 94 % of vin reaches MP's gate
XCP gp vin cap_cmim w=20u l=20u
* R_F 20.5 kohm: self-bias, 28 ns with CN (DR12); loads vin with only 0.08 mS
XRF vg1 gn vss rppd w=0.5u l=40u b=0
* R_BP 20.5 kohm: 12 ns with CP; filters the diode's noise
XRBP ib_gb gp vss rppd w=0.5u l=40u b=0
* C_DP 0.15 pF: diode decoupling
XCDP ib_gb vdd cap_cmim w=10u l=10u
* R_L about 130 ohm: boost gain 0.3 at 60 deg off inversion; C_L 2 pF in 2 units blocks DC
XRL vg1 vl vss rppd w=2u l=1u b=0
XCLa vl vss cap_cmim w=25.8u l=25.8u
XCLb vl vss cap_cmim w=25.8u l=25.8u
.ends gain_boost
