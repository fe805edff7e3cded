* if_buf: four nmos source followers from the polyphase filter to the chain's output pins
.subckt if_buf ip in qp qn oip oin oqp oqn ib vdd vss

* bias diode: ib's 5 uA in two units of W 2u L 2u (moderate inversion, V_DS,sat about 0.1 V)
XMD0 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD1 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* decoupling and wire from the level's mirror
XCD ib vss cap_cmim w=20u l=20u
XWB ib vss cparasitic c=20f

* sinks: copies of the diode at l 2.5u, two units each, 4.3 uA a follower (the chain's power)
XS0_ip oip ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS1_ip oip ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS0_in oin ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS1_in oin ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS0_qp oqp ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS1_qp oqp ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS0_qn oqn ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XS1_qn oqn ib vss vss sg13_lv_nmos w=2u l=2.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* followers: gm/ID about 23 (W 20u L 0.5u) against the load's 13 uS a side; body on vss (sg13_lv
* mos only): body effect costs about 0.7 dB against a follower in its own well
XF_ip vdd ip oip vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XF_in vdd in oin vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XF_qp vdd qp oqp vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XF_qn vdd qn oqn vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
.ends if_buf
