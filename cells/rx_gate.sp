* Receive strobe gate

.subckt rx_gate stb en rstb stbg vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Invert the strobe and the reset
Nstrobe_inv_n stbb stb vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives ten clock gates of the latches
Nstrobe_inv_p stbb stb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives ten clock gates of the latches
Nreset_inv_n rst rstb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, static
Nreset_inv_p rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, static

* Retime en at the strobe fall
Nsync1_master_pass_n sync1_m stb en vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync1_master_pass_p sync1_m stbb en vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync1_master_fwd_na sync1_mb sync1_m sync1_mb_stack vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_master_fwd_nb sync1_mb_stack rstb vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_master_fwd_pa sync1_mb sync1_m vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_master_fwd_pb sync1_mb rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_master_keep_pd sync1_m_keep_up sync1_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_master_keep_pc sync1_m stb sync1_m_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_master_keep_nc sync1_m stbb sync1_m_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_master_keep_nd sync1_m_keep_down sync1_mb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Pass the first sample while the strobe is low
Nsync1_slave_pass_n sync1_s stbb sync1_mb vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync1_slave_pass_p sync1_s stb sync1_mb vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync1_slave_fwd_pa sync1_out sync1_s sync1_out_stack vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_slave_fwd_pb sync1_out_stack rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_slave_fwd_na sync1_out sync1_s vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_slave_fwd_nb sync1_out rst vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync1_slave_keep_pd sync1_s_keep_up sync1_out vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_slave_keep_pc sync1_s stbb sync1_s_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_slave_keep_nc sync1_s stb sync1_s_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync1_slave_keep_nd sync1_s_keep_down sync1_out vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Retime again to resolve metastability
Nsync2_master_pass_n sync2_m stb sync1_out vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync2_master_pass_p sync2_m stbb sync1_out vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync2_master_fwd_na sync2_mb sync2_m sync2_mb_stack vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_master_fwd_nb sync2_mb_stack rstb vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_master_fwd_pa sync2_mb sync2_m vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_master_fwd_pb sync2_mb rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_master_keep_pd sync2_m_keep_up sync2_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_master_keep_pc sync2_m stb sync2_m_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_master_keep_nc sync2_m stbb sync2_m_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_master_keep_nd sync2_m_keep_down sync2_mb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Pass the second sample while the strobe is low
Nsync2_slave_pass_n sync2_s stbb sync2_mb vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync2_slave_pass_p sync2_s stb sync2_mb vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, the enable has a whole strobe period
Nsync2_slave_fwd_pa sync2_out sync2_s sync2_out_stack vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_slave_fwd_pb sync2_out_stack rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_slave_fwd_na sync2_out sync2_s vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_slave_fwd_nb sync2_out rst vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ regenerates a metastable sample
Nsync2_slave_keep_pd sync2_s_keep_up sync2_out vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_slave_keep_pc sync2_s stbb sync2_s_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_slave_keep_nc sync2_s stb sync2_s_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nsync2_slave_keep_nd sync2_s_keep_down sync2_out vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Hold the enable while the strobe is high
Nhold_pass_n hold_node stbb sync2_out vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, static between strobe edges
Nhold_pass_p hold_node stb sync2_out vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, static between strobe edges
Nhold_fwd_na open_b hold_node open_b_stack vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum
Nhold_fwd_nb open_b_stack rstb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum
Nhold_fwd_pa open_b hold_node vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum
Nhold_fwd_pb open_b rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum
Nhold_keep_pd hold_node_keep_up open_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nhold_keep_pc hold_node stbb hold_node_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nhold_keep_nc hold_node stb hold_node_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open
Nhold_keep_nd hold_node_keep_down open_b vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ keeper, off while the pass gate is open

* Gate the strobe
Nopen_inv_n open open_b vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, changes only while the strobe is low
Nopen_inv_p open open_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum, changes only while the strobe is low
Nand_nand_na stbg_b stb stbg_b_stack vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ strobe input next to the output for speed
Nand_nand_nb stbg_b_stack open vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ strobe input next to the output for speed
Nand_nand_pa stbg_b stb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ strobe input next to the output for speed
Nand_nand_pb stbg_b open vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ strobe input next to the output for speed
Nand_out_n stbg stbg_b vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the rx_deskew input, about 1 fF
Nand_out_p stbg stbg_b vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ one fin more to match the falling edge

* Add the local wire load
Cw_stbb stbb vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_open open vss {0.15f*wire_scale}
Cw_sync1_m sync1_m vss {0.15f*wire_scale}
Cw_sync1_mb sync1_mb vss {0.15f*wire_scale}
Cw_sync1_mb_stack sync1_mb_stack vss {0.15f*wire_scale}
Cw_sync1_m_keep_up sync1_m_keep_up vss {0.15f*wire_scale}
Cw_sync1_m_keep_down sync1_m_keep_down vss {0.15f*wire_scale}
Cw_sync1_s sync1_s vss {0.15f*wire_scale}
Cw_sync1_out sync1_out vss {0.15f*wire_scale}
Cw_sync1_out_stack sync1_out_stack vss {0.15f*wire_scale}
Cw_sync1_s_keep_up sync1_s_keep_up vss {0.15f*wire_scale}
Cw_sync1_s_keep_down sync1_s_keep_down vss {0.15f*wire_scale}
Cw_sync2_m sync2_m vss {0.15f*wire_scale}
Cw_sync2_mb sync2_mb vss {0.15f*wire_scale}
Cw_sync2_mb_stack sync2_mb_stack vss {0.15f*wire_scale}
Cw_sync2_m_keep_up sync2_m_keep_up vss {0.15f*wire_scale}
Cw_sync2_m_keep_down sync2_m_keep_down vss {0.15f*wire_scale}
Cw_sync2_s sync2_s vss {0.15f*wire_scale}
Cw_sync2_out sync2_out vss {0.15f*wire_scale}
Cw_sync2_out_stack sync2_out_stack vss {0.15f*wire_scale}
Cw_sync2_s_keep_up sync2_s_keep_up vss {0.15f*wire_scale}
Cw_sync2_s_keep_down sync2_s_keep_down vss {0.15f*wire_scale}
Cw_hold_node hold_node vss {0.15f*wire_scale}
Cw_open_b open_b vss {0.15f*wire_scale}
Cw_open_b_stack open_b_stack vss {0.15f*wire_scale}
Cw_hold_node_keep_up hold_node_keep_up vss {0.15f*wire_scale}
Cw_hold_node_keep_down hold_node_keep_down vss {0.15f*wire_scale}
Cw_stbg_b_stack stbg_b_stack vss {0.15f*wire_scale}
Cw_stbg_b stbg_b vss {0.15f*wire_scale}
.ends rx_gate
