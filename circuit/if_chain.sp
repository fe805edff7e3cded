* if_chain: the IF chain on its own supply vdd_if, from the load's pairs to the output pins:
* a biquad a channel, the polyphase filter, the output buffers. bias from bias_gen's ib_if sink.
.subckt if_chain in_ip in_in in_qp in_qn if_ip if_in if_qp if_qn ib_if vdd_if vss
* bias mirror: ib_if's 5 uA on two units of W 4u L 4u (bias_gen's pmos unit, 1.4 % matching);
* each block's 5 uA from two more units
XPD0a ib_if ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPD0b ib_if ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPIa ib_bi ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPIb ib_bi ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPQa ib_bq ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPQb ib_bq ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPBa ib_bf ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPBb ib_bf ib_if vdd_if vdd_if sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gate decoupling, 0.6 pF
XCP vdd_if ib_if cap_cmim w=20u l=20u

* biquads, one a channel
XBQI in_ip in_in bi_p bi_n ib_bi vdd_if vss if_biquad
XBQQ in_qp in_qn bq_p bq_n ib_bq vdd_if vss if_biquad
* polyphase filter and buffers
XPPF bi_p bi_n bq_p bq_n f_ip f_in f_qp f_qn vss ppf
XBUF f_ip f_in f_qp f_qn if_ip if_in if_qp if_qn ib_bf vdd_if vss if_buf

* estimated wire loads: biquads to the filter 100 um, bias lines 200 um
XWbip bi_p vss cparasitic c=10f
XWbin bi_n vss cparasitic c=10f
XWbqp bq_p vss cparasitic c=10f
XWbqn bq_n vss cparasitic c=10f
XWib1 ib_bi vss cparasitic c=20f
XWib2 ib_bq vss cparasitic c=20f
XWib3 ib_bf vss cparasitic c=20f
.ends if_chain
