* ppf: three-stage passive RC-CR polyphase filter, four phases in and out; passes +IF (Q lags I)
* poles 4.0, 1.79, 0.80 MHz in that order from the input; kr scales every R (bench's +-25 % check)
.subckt ppf ip in qp qn oip oin oqp oqn vss kr=1

* stage 1: 4.0 MHz, 30.6 kohm and 1.30 pF; lowest impedance first, next to the 20 kohm source
* each output takes R from its own phase, C from the next-lagging phase (I+ from Q+)
XR1_ip ip a_ip vss rppd w=0.5u l={60u*kr}
XR1_qp qp a_qp vss rppd w=0.5u l={60u*kr}
XR1_in in a_in vss rppd w=0.5u l={60u*kr}
XR1_qn qn a_qn vss rppd w=0.5u l={60u*kr}
* bottom plate (minus) on the driving side in every stage: equal wiring on the four phases
XC1_ip a_ip qp cap_cmim w=29.4u l=29.4u
XC1_qp a_qp in cap_cmim w=29.4u l=29.4u
XC1_in a_in qn cap_cmim w=29.4u l=29.4u
XC1_qn a_qn ip cap_cmim w=29.4u l=29.4u

* stage 2: 1.79 MHz (geometric middle), 68.4 kohm
XR2_ip a_ip b_ip vss rppd w=0.5u l={134.4u*kr}
XR2_qp a_qp b_qp vss rppd w=0.5u l={134.4u*kr}
XR2_in a_in b_in vss rppd w=0.5u l={134.4u*kr}
XR2_qn a_qn b_qn vss rppd w=0.5u l={134.4u*kr}
XC2_ip b_ip a_qp cap_cmim w=29.4u l=29.4u
XC2_qp b_qp a_in cap_cmim w=29.4u l=29.4u
XC2_in b_in a_qn cap_cmim w=29.4u l=29.4u
XC2_qn b_qn a_ip cap_cmim w=29.4u l=29.4u

* stage 3: 0.80 MHz, 153 kohm (0.15 % sigma at 0.5 x 301 um); highest impedance last, into
* the buffer's gates
XR3_ip b_ip oip vss rppd w=0.5u l={301u*kr}
XR3_qp b_qp oqp vss rppd w=0.5u l={301u*kr}
XR3_in b_in oin vss rppd w=0.5u l={301u*kr}
XR3_qn b_qn oqn vss rppd w=0.5u l={301u*kr}
XC3_ip oip b_qp cap_cmim w=29.4u l=29.4u
XC3_qp oqp b_in cap_cmim w=29.4u l=29.4u
XC3_in oin b_qn cap_cmim w=29.4u l=29.4u
XC3_qn oqn b_ip cap_cmim w=29.4u l=29.4u

* estimated wire loads, about 150 um a node through the common-centroid rows
XW_ip ip vss cparasitic c=15f
XW_qp qp vss cparasitic c=15f
XW_in in vss cparasitic c=15f
XW_qn qn vss cparasitic c=15f
XWa_ip a_ip vss cparasitic c=15f
XWa_qp a_qp vss cparasitic c=15f
XWa_in a_in vss cparasitic c=15f
XWa_qn a_qn vss cparasitic c=15f
XWb_ip b_ip vss cparasitic c=15f
XWb_qp b_qp vss cparasitic c=15f
XWb_in b_in vss cparasitic c=15f
XWb_qn b_qn vss cparasitic c=15f
XWo_ip oip vss cparasitic c=15f
XWo_qp oqp vss cparasitic c=15f
XWo_in oin vss cparasitic c=15f
XWo_qn oqn vss cparasitic c=15f
.ends ppf
