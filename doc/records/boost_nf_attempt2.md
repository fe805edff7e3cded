# boost_nf, attempt 2: the inverter's NMOS at half its width

Row boost_nf (at least 0.3 dB). Run: `signoff sim signoff/jamix.toml boost_nf` at tt, ss_cold and
ff_hot on a copy with gain_boost's MN at 7 um (one finger), less drain capacitance on vg1.

| corner | boost_nf | R_in ratio (boost out over in) |
|---|---|---|
| tt | -0.087 dB | 1.16 |
| ss_cold | -0.041 dB | 1.17 |
| ff_hot | -0.133 dB | 1.14 |

Not kept.
