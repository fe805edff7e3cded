# boost_nf, attempt 1: the boost's phase-restoring resistor

Row boost_nf (at least 0.3 dB: the balun-LNA's nf with the gain boost out minus with it in).
Run: `signoff sim signoff/jamix.toml boost_nf` on a copy with gain_boost's R_L changed, the core's
cells as schematics with its extracted wiring (the fourth stage's circuits).

| R_L | boost_nf at tt |
|---|---|
| 130 ohm (the cell) | -0.06 dB |
| 65 ohm | -0.04 dB |
| 260 ohm | -0.13 dB |
| 520 ohm | -0.29 dB |
| 1040 ohm | -0.50 dB |
| open | -0.99 dB |

A larger R_L raises the boost's gain but turns it towards a capacitive load and puts R_L's own
noise on M1's gate; a smaller one gives less boost and less noise. Not kept.
