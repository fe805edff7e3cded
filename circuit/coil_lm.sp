* coil_lm: lumped model of the matching coil, outside the drawn core (the one ideal L and R).
* 4.16 nH, Q = 8 at 2.44 GHz with the winding C; holds vin at vss for M1's source.
.subckt coil_lm a b
L1 a m 4.16n
* series loss: Q = 8 at 2.44 GHz
R1 m b 7.498
* winding capacitance, self-resonance 10.1 GHz
XCW a b cparasitic c=60f
.ends coil_lm
