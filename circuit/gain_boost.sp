* gain_boost: A_GB, the inverting gm-boost amplifier that drives the CG device's gate (vg1), after
* "A 2.4 GHz ZigBee Receiver Exploiting an RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology
* in 65 nm CMOS" (IEEE JSSC 2014), section III-B, rebuilt for design-review finding DR3.
*   An AC-coupled inverter: both gates are coupled from vin. The NMOS (MN) is self-biased through
*   R_F from its own output, so vg1 sits at V_GS(MN). vg1 reaches M1's gate through balun_lna's
*   coupling capacitor C1: M1 is biased from balun_lna's own diode, with M2, so the two branch
*   currents are equal and do not depend on the inverter's current.
*   The PMOS (MP) gate is biased from a PMOS diode (MPD) that ib_gb's 5 uA sink sets: the inverter
*   current follows iref (13:1, 73 uA at tt, 66 to 78 uA over the corners and crossings), and does
*   not depend on V_T,n + |V_T,p| against the supply (DR3).
*   An R-C load at vg1 (R_L, about 130 ohm of rppd body plus its heads, in series with 2 pF to
*   vss) keeps the boost near inversion: gain 0.28 to 0.31 at 59 to 60 deg from a pure inversion
*   at 2.44 GHz, and the CG current within 4 to 6 deg of antiphase with the CS current (bench
*   lna_pol). With the first cut's R_L of 358 ohm and the 50-finger M1 the gain was 0.53 at 64 deg
*   off inversion (ff_hot), and with 40 fingers the CG current was 12 deg off antiphase at tt: M1,
*   now sized for its equal share, loads vg1 with about twice the first cut's C_gs, which the loop
*   multiplies; a lower R_L trades boost gain for phase, and gave the lower NF. Without an R-C load the pole (the devices'
*   r_o with that C_gs) sits far below the band and the boost turns into an integrator.
*   The boost loop (vg1 -> M1 -> vin -> inverter -> vg1) peaks at -7.3 to -8.7 dB and never
*   reaches unity gain (bench boost_loop: phase margin printed as 180 by convention).
.subckt gain_boost vin vg1 ib_gb vdd vss
* MN: 2 fingers of 7 um, L 0.13 um; 73 uA at g_m/I_D 16
XMN vg1 gn vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u
* MP: 13 fingers of 1.5 um, L 0.2 um: 13 x 5 uA, 73 uA at tt and at most 78 uA (ff_hot); L 0.2 um
* halves the current spread that DIBL gives with its V_SD (0.6 to 0.86 V) against the diode's
* (0.43 to 0.57 V); g_m 0.9 mS
XMP vg1 gp vdd vdd sg13_lv_pmos w=19.5u l=0.2u ng=13 ad=3.93p as=3.93p pd=26.24u ps=26.24u
* MPD: one finger of MP, the 5 uA bias diode (ib_gb sinks it)
XMPD ib_gb ib_gb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* CN: 1.35 pF (30 um square) vin to MN's gate: 98 % of vin reaches the gate; bottom plate on vin
XCN gn vin cap_cmim w=30u l=30u
* CP: 0.6 pF (20 um square) vin to MP's gate: 94 % of vin reaches the gate
XCP gp vin cap_cmim w=20u l=20u
* R_F: 20.5 kohm (80 squares at 0.5 um) from vg1 to MN's gate: DC self-bias; with CN, 28 ns of
* settling (DR12); it loads vin with only (1 + A)/R_F = 0.08 mS
XRF vg1 gn vss rppd w=0.5u l=40u b=0
* R_BP: 20.5 kohm from the diode to MP's gate: with CP, 12 ns; filters the diode's noise
XRBP ib_gb gp vss rppd w=0.5u l=40u b=0
* C_DP: 0.15 pF (10 um square) across the diode against supply and LO coupling
XCDP ib_gb vdd cap_cmim w=10u l=10u
* R_L, C_L: the output load. R_L 0.5 squares at 2 um (about 130 ohm plus heads): sets the boost's
* gain and phase above; C_L 2 pF (2 units of 25.8 um square) blocks DC, so the self-bias is untouched (32 ohm
* at 2.44 GHz); its bottom plates on vss
XRL vg1 vl vss rppd w=2u l=1u b=0
XCLa vl vss cap_cmim w=25.8u l=25.8u
XCLb vl vss cap_cmim w=25.8u l=25.8u
.ends gain_boost
