* Transmit clock divider
.subckt tx_div2 ck ckb rstb en ck2 ck2b vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* combine reset and enable
Nr1_na rst rstb ry vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nr1_nb ry en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nr1_pa rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nr1_pb rst en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nr2_n rstbi rst vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nr2_p rstbi rst vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal

* master latch, transparent while ck is low
Nmt_n dinv ckb m1 vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pass gate
Nmt_p dinv ck m1 vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pass gate
Nm2_na m2 m1 my vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nand, stacked pull-down
Nm2_nb my rstbi vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nand, sets m2 high in reset
Nm2_pa m2 m1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nand
Nm2_pb m2 rstbi vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nand, sets m2 high in reset
Nmf_n1 mfn m2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nmf_n2 m1 ck mfn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nmf_p1 mfp m2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nmf_p2 m1 ckb mfp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper

* slave latch, transparent while ck is high
Nst_n m2 ck s1 vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pass gate
Nst_p m2 ckb s1 vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pass gate
Ns2_na s2 s1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nor
Ns2_nb s2 rst vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ nor, holds s2 (ck2) low in reset
Ns2_pa sy s1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ nor, stacked pull-up, twice the width
Ns2_pb s2 rst sy vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ nor, stacked pull-up, twice the width
Nsf_n1 sfn s2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nsf_n2 s1 ckb sfn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nsf_p1 sfp s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nsf_p2 s1 ck sfp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper

* feed the inverted state back
Nd_n dinv s2 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ keeps the master pass gate off the slave node
Nd_p dinv s2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ keeps the master pass gate off the slave node

* drive ck2 from s2
Na1_n a1 s2 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ light load on the latch
Na1_p a1 s2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ light load on the latch
Na2_n a2 a1 vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ x3 taper
Na2_p a2 a1 vdd vdd pmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ x3 taper
Na3_n a3 a2 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ x4 taper
Na3_p a3 a2 vdd vdd pmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ x4 taper
Na4_n ck2 a3 vss vss nmos_lvt l=20n nfin=96 asej=103.7f adej=103.7f psej=5264n pdej=5264n $ 140 fF of pins and trunk in about 20 ps
Na4_p ck2 a3 vdd vdd pmos_lvt l=20n nfin=120 asej=129.6f adej=129.6f psej=6560n pdej=6560n $ 140 fF of pins and trunk in about 20 ps

* drive ck2b from s1
Nb1_n b1 s1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ as the ck2 chain
Nb1_p b1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ as the ck2 chain
Nb2_n b2 b1 vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ as the ck2 chain
Nb2_p b2 b1 vdd vdd pmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ as the ck2 chain
Nb3_n b3 b2 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ as the ck2 chain
Nb3_p b3 b2 vdd vdd pmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ as the ck2 chain
Nb4_n ck2b b3 vss vss nmos_lvt l=20n nfin=96 asej=103.7f adej=103.7f psej=5264n pdej=5264n $ as the ck2 chain
Nb4_p ck2b b3 vdd vdd pmos_lvt l=20n nfin=120 asej=129.6f adej=129.6f psej=6560n pdej=6560n $ as the ck2 chain

* align the two phases
* s2 follows s1 by one gate, so the cross-coupled pair pulls a2 and b2 back
* into step before the last two stages.
Nx1_n a2 b2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak against the 6-fin stage
Nx1_p a2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak against the 6-fin stage
Nx2_n b2 a2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak against the 6-fin stage
Nx2_p b2 a2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak against the 6-fin stage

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
