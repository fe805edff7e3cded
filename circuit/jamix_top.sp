* jamix_top: the receiver, the front end jamix_rx on vdd and the IF chain on vdd_if. out_* are
* the load's pairs (the chain's inputs), brought out for test. pd high powers both down.
.subckt jamix_top rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn if_ip if_in if_qp if_qn code0 code1 code2 code3 iref pd vdd vdd_if vss
XRX rf_in lo_0 lo_90 lo_180 lo_270 out_ip out_in out_qp out_qn code0 code1 code2 code3 iref ib_if pd vdd vss jamix_rx
XIF out_ip out_in out_qp out_qn if_ip if_in if_qp if_qn ib_if pd vdd_if vss if_chain
* estimated wire loads: the load's pairs to the chain 200 um, ib_if 300 um
XWip out_ip vss cparasitic c=20f
XWin out_in vss cparasitic c=20f
XWqp out_qp vss cparasitic c=20f
XWqn out_qn vss cparasitic c=20f
XWbi ib_if vss cparasitic c=30f
.ends jamix_top
