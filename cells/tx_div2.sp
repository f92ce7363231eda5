* Transmit clock divider
.subckt tx_div2 ck ckb rstb en ck2 ck2b vdd vss

* combine reset and enable
Nr1_na rst rstb ry vss nmos_lvt l=20n nfin=1 $ static signal
Nr1_nb ry en vss vss nmos_lvt l=20n nfin=1 $ static signal
Nr1_pa rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ static signal
Nr1_pb rst en vdd vdd pmos_lvt l=20n nfin=1 $ static signal
Nr2_n rstbi rst vss vss nmos_lvt l=20n nfin=1 $ static signal
Nr2_p rstbi rst vdd vdd pmos_lvt l=20n nfin=1 $ static signal

* master latch, transparent while ck is low
Nmt_n dinv ckb m1 vss nmos_lvt l=20n nfin=2 $ pass gate
Nmt_p dinv ck m1 vdd pmos_lvt l=20n nfin=2 $ pass gate
Nm2_na m2 m1 my vss nmos_lvt l=20n nfin=2 $ nand, stacked pull-down
Nm2_nb my rstbi vss vss nmos_lvt l=20n nfin=2 $ nand, sets m2 high in reset
Nm2_pa m2 m1 vdd vdd pmos_lvt l=20n nfin=2 $ nand
Nm2_pb m2 rstbi vdd vdd pmos_lvt l=20n nfin=2 $ nand, sets m2 high in reset
Nmf_n1 mfn m2 vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nmf_n2 m1 ck mfn vss nmos_lvt l=20n nfin=1 $ weak keeper
Nmf_p1 mfp m2 vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nmf_p2 m1 ckb mfp vdd pmos_lvt l=20n nfin=1 $ weak keeper

* slave latch, transparent while ck is high
Nst_n m2 ck s1 vss nmos_lvt l=20n nfin=2 $ pass gate
Nst_p m2 ckb s1 vdd pmos_lvt l=20n nfin=2 $ pass gate
Ns2_na s2 s1 vss vss nmos_lvt l=20n nfin=2 $ nor
Ns2_nb s2 rst vss vss nmos_lvt l=20n nfin=2 $ nor, holds s2 (ck2) low in reset
Ns2_pa sy s1 vdd vdd pmos_lvt l=20n nfin=4 $ nor, stacked pull-up, twice the width
Ns2_pb s2 rst sy vdd pmos_lvt l=20n nfin=4 $ nor, stacked pull-up, twice the width
Nsf_n1 sfn s2 vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Nsf_n2 s1 ckb sfn vss nmos_lvt l=20n nfin=1 $ weak keeper
Nsf_p1 sfp s2 vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nsf_p2 s1 ck sfp vdd pmos_lvt l=20n nfin=1 $ weak keeper

* feed the inverted state back
Nd_n dinv s2 vss vss nmos_lvt l=20n nfin=2 $ keeps the master pass gate off the slave node
Nd_p dinv s2 vdd vdd pmos_lvt l=20n nfin=2 $ keeps the master pass gate off the slave node

* drive ck2 from s2
Na1_n a1 s2 vss vss nmos_lvt l=20n nfin=2 $ light load on the latch
Na1_p a1 s2 vdd vdd pmos_lvt l=20n nfin=2 $ light load on the latch
Na2_n a2 a1 vss vss nmos_lvt l=20n nfin=6 $ x3 taper
Na2_p a2 a1 vdd vdd pmos_lvt l=20n nfin=8 $ x3 taper
Na3_n a3 a2 vss vss nmos_lvt l=20n nfin=24 $ x4 taper
Na3_p a3 a2 vdd vdd pmos_lvt l=20n nfin=30 $ x4 taper
Na4_n ck2 a3 vss vss nmos_lvt l=20n nfin=96 $ 140 fF of pins and trunk in about 20 ps
Na4_p ck2 a3 vdd vdd pmos_lvt l=20n nfin=120 $ 140 fF of pins and trunk in about 20 ps

* drive ck2b from s1
Nb1_n b1 s1 vss vss nmos_lvt l=20n nfin=2 $ as the ck2 chain
Nb1_p b1 s1 vdd vdd pmos_lvt l=20n nfin=2 $ as the ck2 chain
Nb2_n b2 b1 vss vss nmos_lvt l=20n nfin=6 $ as the ck2 chain
Nb2_p b2 b1 vdd vdd pmos_lvt l=20n nfin=8 $ as the ck2 chain
Nb3_n b3 b2 vss vss nmos_lvt l=20n nfin=24 $ as the ck2 chain
Nb3_p b3 b2 vdd vdd pmos_lvt l=20n nfin=30 $ as the ck2 chain
Nb4_n ck2b b3 vss vss nmos_lvt l=20n nfin=96 $ as the ck2 chain
Nb4_p ck2b b3 vdd vdd pmos_lvt l=20n nfin=120 $ as the ck2 chain

* align the two phases
* s2 follows s1 by one gate, so the cross-coupled pair pulls a2 and b2 back
* into step before the last two stages.
Nx1_n a2 b2 vss vss nmos_lvt l=20n nfin=1 $ weak against the 6-fin stage
Nx1_p a2 b2 vdd vdd pmos_lvt l=20n nfin=1 $ weak against the 6-fin stage
Nx2_n b2 a2 vss vss nmos_lvt l=20n nfin=1 $ weak against the 6-fin stage
Nx2_p b2 a2 vdd vdd pmos_lvt l=20n nfin=1 $ weak against the 6-fin stage

* add local wire load
Cw_rst rst vss {0.15f*wire_scale}
Cw_ry ry vss {0.15f*wire_scale}
Cw_rstbi rstbi vss {0.15f*wire_scale}
Cw_dinv dinv vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_my my vss {0.15f*wire_scale}
Cw_mfn mfn vss {0.15f*wire_scale}
Cw_mfp mfp vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_sy sy vss {0.15f*wire_scale}
Cw_sfn sfn vss {0.15f*wire_scale}
Cw_sfp sfp vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
.ends tx_div2
