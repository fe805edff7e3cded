* jamix_rx: the macro's top. Ports as in the plan:
*   rf_in              antenna port, single-ended, through the bondpad
*   lo_0 .. lo_270     4-phase 25 % LO, 0 to vdd
*   out_ip .. out_qn   IF outputs, differential I and Q
*   code0 .. code3     load trim code, CMOS levels (code3 the MSB); default 8
*   iref               bias reference, 10 uA into the pin
*   vdd, vss           1.14 to 1.26 V
* The coil model (coil_lm) is the one ideal L/R allowed, outside the drawn core; match, load and
* bias stay schematic with estimated wire loads.
.subckt jamix_rx rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref vdd vss
XMN rf_in vin vss match_net
XLM vin vss coil_lm
XCORE vin lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn ib_lna ib_gb vdd vss blixer_core
* xq_p, xq_n (the Q->I pair's gates, where the loop bench breaks the cross loop) tie to the Q outputs
XLOAD out_ip out_in out_qp out_qn out_qp out_qn code0 code1 code2 code3 ib_cp vdd vss cp_load
XBIAS iref ib_lna ib_gb ib_cp vdd vss bias_gen
* estimated wire loads, until drawn: core outputs to the load, about 100 um each
XWip out_ip vss cparasitic c=15f
XWin out_in vss cparasitic c=15f
XWqp out_qp vss cparasitic c=15f
XWqn out_qn vss cparasitic c=15f
* bias current lines from bias_gen, about 200 um each
XWbl ib_lna vss cparasitic c=20f
XWbg ib_gb vss cparasitic c=20f
XWbc ib_cp vss cparasitic c=20f
.ends jamix_rx
