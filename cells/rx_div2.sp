* Receive strobe divider

.subckt rx_div2 ck ckb rstb ck2 ck2b vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Sample ck2b while ck is low
Nmaster_pass_n master_node ckb ck2b vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ passes the fed-back ck2b
Nmaster_pass_p master_node ck ck2b vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ passes the fed-back ck2b
Nmaster_fwd_na master_out master_node master_out_stack vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the slave pass gate
Nmaster_fwd_nb master_out_stack rstb vss vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the slave pass gate
Nmaster_fwd_pa master_out master_node vdd vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the slave pass gate
Nmaster_fwd_pb master_out rstb vdd vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the slave pass gate
Nmaster_keep_pd master_node_keep_up master_out vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nmaster_keep_pc master_node ckb master_node_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nmaster_keep_nc master_node ck master_node_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nmaster_keep_nd master_node_keep_down master_out vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Toggle while ck is high. The keeper is a NAND so that reset also sets the node while ck is low.
Nslave_pass_n slave_node ck master_out vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets the toggle delay
Nslave_pass_p slave_node ckb master_out vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets the toggle delay
Nslave_fwd_n slave_out slave_node vss vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the ck2 buffer and the keeper
Nslave_fwd_p slave_out slave_node vdd vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ drives the ck2 buffer and the keeper
Nslave_keep_pd slave_node_keep_up slave_out vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node
Nslave_keep_pr slave_node_keep_up rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node
Nslave_keep_pc slave_node ck slave_node_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node
Nslave_keep_nc slave_node ckb slave_node_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node
Nslave_keep_nd slave_node_keep_down slave_out slave_node_keep_reset vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node
Nslave_keep_nr slave_node_keep_reset rstb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, a NAND so that reset sets the node

* Buffer ck2 and ck2b at equal depth
Nck2_pre_n ck2_pre slave_out vss vss nmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ fanout of five into the driver
Nck2_pre_p ck2_pre slave_out vdd vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ fanout of five into the driver
Nck2b_pre_n ck2b_pre slave_node vss vss nmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ fanout of five into the driver
Nck2b_pre_p ck2b_pre slave_node vdd vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ fanout of five into the driver
Nalign_true_n ck2_pre ck2b_pre vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ weak, pulls the two crossings together
Nalign_true_p ck2_pre ck2b_pre vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ weak, pulls the two crossings together
Nalign_comp_n ck2b_pre ck2_pre vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ weak, pulls the two crossings together
Nalign_comp_p ck2b_pre ck2_pre vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ weak, pulls the two crossings together
Nck2_out_n ck2 ck2_pre vss vss nmos_lvt l=20n nfin=40 asej=43.2f adej=43.2f psej=2240n pdej=2240n $ drives 16 demux pins, 2 fF of host load and 40 fF of wire
Nck2_out_p ck2 ck2_pre vdd vdd pmos_lvt l=20n nfin=50 asej=54f adej=54f psej=2780n pdej=2780n $ drives 16 demux pins, 2 fF of host load and 40 fF of wire
Nck2b_out_n ck2b ck2b_pre vss vss nmos_lvt l=20n nfin=40 asej=43.2f adej=43.2f psej=2240n pdej=2240n $ drives 16 demux pins, 2 fF of host load and 40 fF of wire
Nck2b_out_p ck2b ck2b_pre vdd vdd pmos_lvt l=20n nfin=50 asej=54f adej=54f psej=2780n pdej=2780n $ drives 16 demux pins, 2 fF of host load and 40 fF of wire

* Add the local wire load
Cw_ck2_pre ck2_pre vss {0.15f*wire_scale}
Cw_ck2b_pre ck2b_pre vss {0.15f*wire_scale}
Cw_master_node master_node vss {0.15f*wire_scale}
Cw_master_out master_out vss {0.15f*wire_scale}
Cw_master_out_stack master_out_stack vss {0.15f*wire_scale}
Cw_master_node_keep_up master_node_keep_up vss {0.15f*wire_scale}
Cw_master_node_keep_down master_node_keep_down vss {0.15f*wire_scale}
Cw_slave_node slave_node vss {0.15f*wire_scale}
Cw_slave_out slave_out vss {0.15f*wire_scale}
Cw_slave_node_keep_up slave_node_keep_up vss {0.15f*wire_scale}
Cw_slave_node_keep_down slave_node_keep_down vss {0.15f*wire_scale}
Cw_slave_node_keep_reset slave_node_keep_reset vss {0.15f*wire_scale}
.ends rx_div2
