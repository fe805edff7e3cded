* match_net: the low-Q tapped-capacitor input match, after "A 2.4 GHz ZigBee Receiver Exploiting an
* RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm CMOS" (IEEE JSSC 2014), section III-A.
* C_M from the pad (rf_in) to the LNA input (vin), C_p from the pad to vss; the coil (coil_lm) goes
* from vin to vss at the level above. R_T = R_p || R_in (about 166 ohm at tt: coil R_p 550 ohm,
* LNA 240 ohm) is tapped down towards 50 ohm by (C_M / (C_M + C_p))^2, and L_M resonates with
* C_M C_p / (C_M + C_p) plus the LNA's input capacitance (about 0.2 pF). Q_n is about 1, so the
* band holds over the cap corners (+-10 %) and bondwires of 0.5 to 2.5 nH (bench s11).
* Sizes, chosen on the s11 bench (whole macro, code 8, LO 0 held) for the worst case of tt,
* ss_cold and ff_hot with a 1.5 nH bondwire, then for the widest bondwire range (0.5 to 2.5 nH):
*   C_M = 1.75 pF, C_p = 1.25 pF (pad and ESD capacitance are part of it on silicon).
*   The balanced LNA has R_in 227 to 269 ohm and C_in about 0.21 pF over corners; from a grid of
*   C_M 1.45 to 1.9 pF and C_p 1.15 to 1.45 pF this pair gave the best 1.5 nH worst case
*   (-17.8 dB at ff_hot) with the stretch worst case at -11.4 dB (ff_hot, 2.5 nH).
* Bottom plates (MINUS): C_M's on rf_in, so its parasitic to the substrate adds to C_p and not to
* vin; C_p's on vss.
.subckt match_net rf_in vin vss
* C_M 1.75 pF: 34.16 um square of MIM at 1.5 fF/um^2
XCM vin rf_in cap_cmim w=34.16u l=34.16u
* C_p 1.25 pF: 28.87 um square
XCP rf_in vss cap_cmim w=28.87u l=28.87u
.ends match_net
