* match_net: low-Q tapped-capacitor input match ("A 2.4 GHz ZigBee Receiver Exploiting an
* RF-to-BB-Current-Reuse Blixer + Hybrid Filter Topology in 65 nm CMOS", section III-A).
* C_M from the pad to vin, C_p from the pad to vss; the coil goes from vin to vss at the level.
.subckt match_net rf_in vin vss
* C_M 1.5 pF: best worst-case S11 with the extracted core, over corners and bondwires; bottom plate on the pad
XCM vin rf_in cap_cmim w=31.62u l=31.62u
* C_p 1.25 pF
XCP rf_in vss cap_cmim w=28.87u l=28.87u
.ends match_net
