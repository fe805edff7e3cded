* if_chain: the IF chain on its own supply vdd_if, from the load's pairs to the output pins:
* a biquad a channel, the polyphase filter, the output buffers. bias from bias_gen's ib_if sink;
* pd high turns every mirror off.
.subckt if_chain in_ip in_in in_qp in_qn if_ip if_in if_qp if_qn ib_if pd vdd_if vss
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

* power-down: pdb_if from a minimum inverter on vdd_if; the mirror's gate to vdd_if, each block's
* bias diode to vss, so the biquads' references and tails and the buffers' sinks are off
XMIP pdb_if pd vdd_if vdd_if sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN pdb_if pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSif ib_if pdb_if vdd_if vdd_if sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSbi ib_bi pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSbq ib_bq pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSbf ib_bf pd vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* biquads, one a channel
XBQI in_ip in_in bi_p bi_n ib_bi pd pdb_if vdd_if vss if_biquad
XBQQ in_qp in_qn bq_p bq_n ib_bq pd pdb_if vdd_if vss if_biquad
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
