* blixer_core: the future drawn core, a level holding balun_lna, gain_boost and iq_mixer.
* Not drawn yet: it carries estimated wire loads (the kit's cparasitic) on its long nets.
* Sub-cells come from their own files (circuit/balun_lna.sp, gain_boost.sp, iq_mixer.sp).
.subckt blixer_core vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd vss
XLNA vin vg1 lna_p lna_n ib_lna vss balun_lna
XGB  vin vg1 ib_gb vdd vss gain_boost
XMIX lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn vss iq_mixer
* estimated wire loads, until drawn: LNA drains to the two switch quads, about 60 um of
* Metal2 each (DR4 budgets under 0.15 pF a net, devices included); vin from the pad side to
* M1, M2 and the inverter; vg1 from the inverter to M1's gate
XWlp lna_p vss cparasitic c=25f
XWln lna_n vss cparasitic c=25f
XWvin vin vss cparasitic c=30f
XWvg1 vg1 vss cparasitic c=10f
.ends blixer_core
