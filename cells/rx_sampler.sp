* Receive sampler

.subckt rx_sampler d ck ckb qr qf vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Sample d at the ck rise
Nrise_master_pass_n rm ckb d vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small, so the storage node settles within the aperture
Nrise_master_pass_p rm ck d vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small, so the storage node settles within the aperture
Nrise_master_fwd_n rmb rm vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_master_fwd_p rmb rm vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_master_keep_pd rm_keep_up rmb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_master_keep_pc rm ckb rm_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_master_keep_nc rm ck rm_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_master_keep_nd rm_keep_down rmb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Pass the rise sample while ck is high
Nrise_slave_pass_n rs ck rmb vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nrise_slave_pass_p rs ckb rmb vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nrise_slave_fwd_n rsb rs vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_slave_fwd_p rsb rs vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_slave_keep_pd rs_keep_up rsb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_slave_keep_pc rs ck rs_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_slave_keep_nc rs ckb rs_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_slave_keep_nd rs_keep_down rsb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Hold the rise sample until ck falls
Nrise_hold_pass_n rh ckb rsb vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nrise_hold_pass_p rh ck rsb vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nrise_hold_fwd_n rhb rh vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_hold_fwd_p rhb rh vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nrise_hold_keep_pd rh_keep_up rhb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_hold_keep_pc rh ckb rh_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_hold_keep_nc rh ck rh_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nrise_hold_keep_nd rh_keep_down rhb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Sample d at the ck fall
Nfall_master_pass_n fm ck d vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small, so the storage node settles within the aperture
Nfall_master_pass_p fm ckb d vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small, so the storage node settles within the aperture
Nfall_master_fwd_n fmb fm vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nfall_master_fwd_p fmb fm vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nfall_master_keep_pd fm_keep_up fmb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_master_keep_pc fm ck fm_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_master_keep_nc fm ckb fm_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_master_keep_nd fm_keep_down fmb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Launch the fall sample while ck is low
Nfall_slave_pass_n fs ckb fmb vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nfall_slave_pass_p fs ck fmb vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ passes d into the small storage node
Nfall_slave_fwd_n fsb fs vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nfall_slave_fwd_p fsb fs vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives the next pass gate and the keeper
Nfall_slave_keep_pd fs_keep_up fsb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_slave_keep_pc fs ckb fs_keep_up vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_slave_keep_nc fs ck fs_keep_down vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque
Nfall_slave_keep_nd fs_keep_down fsb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the node while opaque

* Drive the demux inputs
Nqr_buf_n qr rhb vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives one demux d pin and its wire
Nqr_buf_p qr rhb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives one demux d pin and its wire
Nqf_buf_n qf fs vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives one demux d pin and its wire
Nqf_buf_p qf fs vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives one demux d pin and its wire

* Add the local wire load
Cw_rm rm vss {0.15f*wire_scale}
Cw_rmb rmb vss {0.15f*wire_scale}
Cw_rm_keep_up rm_keep_up vss {0.15f*wire_scale}
Cw_rm_keep_down rm_keep_down vss {0.15f*wire_scale}
Cw_rs rs vss {0.15f*wire_scale}
Cw_rsb rsb vss {0.15f*wire_scale}
Cw_rs_keep_up rs_keep_up vss {0.15f*wire_scale}
Cw_rs_keep_down rs_keep_down vss {0.15f*wire_scale}
Cw_rh rh vss {0.15f*wire_scale}
Cw_rhb rhb vss {0.15f*wire_scale}
Cw_rh_keep_up rh_keep_up vss {0.15f*wire_scale}
Cw_rh_keep_down rh_keep_down vss {0.15f*wire_scale}
Cw_fm fm vss {0.15f*wire_scale}
Cw_fmb fmb vss {0.15f*wire_scale}
Cw_fm_keep_up fm_keep_up vss {0.15f*wire_scale}
Cw_fm_keep_down fm_keep_down vss {0.15f*wire_scale}
Cw_fs fs vss {0.15f*wire_scale}
Cw_fsb fsb vss {0.15f*wire_scale}
Cw_fs_keep_up fs_keep_up vss {0.15f*wire_scale}
Cw_fs_keep_down fs_keep_down vss {0.15f*wire_scale}
.ends rx_sampler
