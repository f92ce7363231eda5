* Receive 1:2 demultiplexer

.subckt rx_demux2 d ck2 ck2b q0 q1 vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Capture even bits at the ck2 rise
Neven_master_pass_n em ck2b d vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Neven_master_pass_p em ck2 d vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Neven_master_fwd_n emb em vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Neven_master_fwd_p emb em vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Neven_master_keep_pd em_keep_up emb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_master_keep_pc em ck2b em_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_master_keep_nc em ck2 em_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_master_keep_nd em_keep_down emb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Pass the even bit while ck2 is high
Neven_slave_pass_n es ck2 emb vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Neven_slave_pass_p es ck2b emb vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Neven_slave_fwd_n esb es vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Neven_slave_fwd_p esb es vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Neven_slave_keep_pd es_keep_up esb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_slave_keep_pc es ck2 es_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_slave_keep_nc es ck2b es_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Neven_slave_keep_nd es_keep_down esb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Capture odd bits at the ck2b rise
Nodd_master_pass_n om ck2 d vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Nodd_master_pass_p om ck2b d vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Nodd_master_fwd_n omb om vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Nodd_master_fwd_p omb om vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Nodd_master_keep_pd om_keep_up omb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_master_keep_pc om ck2 om_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_master_keep_nc om ck2b om_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_master_keep_nd om_keep_down omb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Pass the odd bit while ck2 is low
Nodd_slave_pass_n os ck2b omb vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Nodd_slave_pass_p os ck2 omb vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the capture has about 100 ps of slack
Nodd_slave_fwd_n osb os vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Nodd_slave_fwd_p osb os vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, drives one pass gate and the keeper
Nodd_slave_keep_pd os_keep_up osb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_slave_keep_pc os ck2b os_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_slave_keep_nc os ck2 os_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nodd_slave_keep_nd os_keep_down osb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Drive the host flops
Nq0_buf_n q0 es vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ drives one host flop, about 1 fF
Nq0_buf_p q0 es vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ drives one host flop, about 1 fF
Nq1_buf_n q1 os vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ drives one host flop, about 1 fF
Nq1_buf_p q1 os vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ drives one host flop, about 1 fF

* Add the local wire load
Cw_em em vss {0.15f*wire_scale}
Cw_emb emb vss {0.15f*wire_scale}
Cw_em_keep_up em_keep_up vss {0.15f*wire_scale}
Cw_em_keep_down em_keep_down vss {0.15f*wire_scale}
Cw_es es vss {0.15f*wire_scale}
Cw_esb esb vss {0.15f*wire_scale}
Cw_es_keep_up es_keep_up vss {0.15f*wire_scale}
Cw_es_keep_down es_keep_down vss {0.15f*wire_scale}
Cw_om om vss {0.15f*wire_scale}
Cw_omb omb vss {0.15f*wire_scale}
Cw_om_keep_up om_keep_up vss {0.15f*wire_scale}
Cw_om_keep_down om_keep_down vss {0.15f*wire_scale}
Cw_os os vss {0.15f*wire_scale}
Cw_osb osb vss {0.15f*wire_scale}
Cw_os_keep_up os_keep_up vss {0.15f*wire_scale}
Cw_os_keep_down os_keep_down vss {0.15f*wire_scale}
.ends rx_demux2
