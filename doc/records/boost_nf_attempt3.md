# boost_nf, attempt 3: the coupling capacitor C1 at 0.5 pF

Row boost_nf (at least 0.3 dB). Run: `signoff sim signoff/jamix.toml boost_nf` at tt, ss_cold and
ff_hot on a copy with C1 at 0.5 pF, less of M1's gate on vg1.

| corner | boost_nf |
|---|---|
| tt | -0.045 dB |
| ss_cold | +0.005 dB |
| ff_hot | -0.092 dB |

Not kept. Analysis (doc/failures.md, "Fourth stage", item 1): the inverter's g_m of about 2.2 mS
against vg1's capacitance has its unity gain near 2 GHz, so the boost's gain on vg1 is 0.3 at
60 deg off inversion; it lowers the LNA's own noise less than its own noise on M1's gate adds.
