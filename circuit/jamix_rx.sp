* jamix_rx: the macro's top; match, coil, load and bias stay schematic with wire loads. pd high
* powers it down (bias_gen)
.subckt jamix_rx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if pd vdd vss
XMN rf_in vin vss match_net
XLM vin vss coil_lm
XCORE vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd vss blixer_core
* xq_p, xq_n tie to the Q outputs (the loop bench breaks them apart)
XLOAD out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp ib_ct vdd vss cp_load
XBIAS iref ib_lna ib_gb ib_cp ib_ct ib_if pd vdd vss bias_gen
* estimated wire loads: core outputs to the load, 100 um each
XWip out_ip vss cparasitic c=15f
XWin out_in vss cparasitic c=15f
XWqp out_qp vss cparasitic c=15f
XWqn out_qn vss cparasitic c=15f
* bias lines from bias_gen, 200 um each
XWbl ib_lna vss cparasitic c=20f
XWbg ib_gb vss cparasitic c=20f
XWbc ib_cp vss cparasitic c=20f
XWbt ib_ct vss cparasitic c=20f
.ends jamix_rx
