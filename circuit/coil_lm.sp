* coil_lm: the matching coil L_M, a lumped model of a compact low-Q spiral outside the drawn core.
* The one cell allowed an ideal L and R: the coil stays outside the drawn core as a model.
*   L = 4.16 nH: resonates with the tapped-capacitor match and the LNA's input capacitance near
*     2.44 GHz, and is the DC path that holds M1's source (vin) at vss.
*   Q = 8 at 2.44 GHz for the whole model (series R with the winding C across it):
*     R_s = 7.498 ohm; parallel equivalent at 2.44 GHz R_p = 550 ohm, L_eff = 4.48 nH.
*   Winding (inter-turn) capacitance 60 fF: self-resonance at 10.1 GHz, four times the band.
*     The kit's cparasitic, so it follows the cap corners with the rest of the passives.
* Port order: a (hot, vin), b (cold, vss).
.subckt coil_lm a b
L1 a m 4.16n
* series loss: Im(Z)/Re(Z) = 8 at 2.44 GHz with the winding C below
R1 m b 7.498
* winding capacitance, SRF 10.1 GHz
XCW a b cparasitic c=60f
.ends coil_lm
