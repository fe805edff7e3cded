* blixer_core: the drawn core (layout/blixer_core.tcl), a level holding balun_lna, gain_boost and
* iq_mixer; extraction gives its wire loads. Sub-cells come from their own files.
.subckt blixer_core vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd vss
XLNA vin vg1 lna_p lna_n ib_lna vss balun_lna
XGB  vin vg1 ib_gb vdd vss gain_boost
XMIX lna_p lna_n lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn vss iq_mixer
.ends blixer_core
