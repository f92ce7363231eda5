* Transmit 2:1 serializer
.subckt tx_mux2 ck ckb d0 d1 q vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* retime d0 on the rising edge
Na0i_n a0i d0 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ input buffer, isolates the pin from the pass gate
Na0i_p a0i d0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ input buffer, isolates the pin from the pass gate
Na0tm_n a0i ckb a0m vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master pass gate, open while ck is low
Na0tm_p a0i ck a0m vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master pass gate, open while ck is low
Na0m_n a0n a0m vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master inverter
Na0m_p a0n a0m vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master inverter
Na0fm_n1 a0fmn a0n vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Na0fm_n2 a0m ck a0fmn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Na0fm_p1 a0fmp a0n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Na0fm_p2 a0m ckb a0fmp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Na0ts_n a0n ck a0s vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave pass gate, open while ck is high
Na0ts_p a0n ckb a0s vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave pass gate, open while ck is high
Na0s_n a0q a0s vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave inverter, drives the next pass gate
Na0s_p a0q a0s vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave inverter, drives the next pass gate
Na0fs_n1 a0fsn a0q vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Na0fs_n2 a0s ckb a0fsn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Na0fs_p1 a0fsp a0q vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Na0fs_p2 a0s ck a0fsp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only

* retime d1 on the rising edge
Nb0i_n b0i d1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ input buffer, isolates the pin from the pass gate
Nb0i_p b0i d1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ input buffer, isolates the pin from the pass gate
Nb0tm_n b0i ckb b0m vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master pass gate, open while ck is low
Nb0tm_p b0i ck b0m vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master pass gate, open while ck is low
Nb0m_n b0n b0m vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master inverter
Nb0m_p b0n b0m vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ master inverter
Nb0fm_n1 b0fmn b0n vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Nb0fm_n2 b0m ck b0fmn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Nb0fm_p1 b0fmp b0n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Nb0fm_p2 b0m ckb b0fmp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the master node only
Nb0ts_n b0n ck b0s vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave pass gate, open while ck is high
Nb0ts_p b0n ckb b0s vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave pass gate, open while ck is high
Nb0s_n b0q b0s vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave inverter, drives the next pass gate
Nb0s_p b0q b0s vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ slave inverter, drives the next pass gate
Nb0fs_n1 b0fsn b0q vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Nb0fs_n2 b0s ckb b0fsn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Nb0fs_p1 b0fsp b0q vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only
Nb0fs_p2 b0s ck b0fsp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper, holds the slave node only

* delay d1 by half a cycle, transparent while ck is low
Nb1t_n b0q ckb b1l vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ latch pass gate
Nb1t_p b0q ck b1l vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ latch pass gate
Nb1a_n b1n b1l vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ latch inverter
Nb1a_p b1n b1l vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ latch inverter
Nb1b_n b1q b1n vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the polarity of d1
Nb1b_p b1q b1n vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the polarity of d1
Nb1f_n1 b1fn b1n vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nb1f_n2 b1l ck b1fn vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nb1f_p1 b1fp b1n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper
Nb1f_p2 b1l ckb b1fp vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak keeper

* delay the select clocks
* The select follows the clock four gates late, after the flip-flop and
* latch outputs have settled, so q never shows a stale bit.
Nsa1_n sa1 ck vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa1_p sa1 ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa2_n sa2 sa1 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa2_p sa2 sa1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa3_n sa3 sa2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa3_p sa3 sa2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsa4_n sel sa3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives two select gates
Nsa4_p sel sa3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives two select gates
Nsb1_n sb1 ckb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb1_p sb1 ckb vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb2_n sb2 sb1 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb2_p sb2 sb1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb3_n sb3 sb2 vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb3_p sb3 sb2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum size, sets the select delay
Nsb4_n selb sb3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives two select gates
Nsb4_p selb sb3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ drives two select gates

* select and drive q
Nxa_n a0q sel x vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ select pass gate
Nxa_p a0q selb x vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ select pass gate
Nxb_n b1q selb x vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ select pass gate
Nxb_p b1q sel x vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ select pass gate
Nq_n q x vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ drives the 2 fF predriver input in under 8 ps
Nq_p q x vdd vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ drives the 2 fF predriver input in under 8 ps

* add local wire load
Cw_a0i a0i vss {0.15f*wire_scale}
Cw_a0m a0m vss {0.15f*wire_scale}
Cw_a0n a0n vss {0.15f*wire_scale}
Cw_a0fmn a0fmn vss {0.15f*wire_scale}
Cw_a0fmp a0fmp vss {0.15f*wire_scale}
Cw_a0s a0s vss {0.15f*wire_scale}
Cw_a0q a0q vss {0.15f*wire_scale}
Cw_a0fsn a0fsn vss {0.15f*wire_scale}
Cw_a0fsp a0fsp vss {0.15f*wire_scale}
Cw_b0i b0i vss {0.15f*wire_scale}
Cw_b0m b0m vss {0.15f*wire_scale}
Cw_b0n b0n vss {0.15f*wire_scale}
Cw_b0fmn b0fmn vss {0.15f*wire_scale}
Cw_b0fmp b0fmp vss {0.15f*wire_scale}
Cw_b0s b0s vss {0.15f*wire_scale}
Cw_b0q b0q vss {0.15f*wire_scale}
Cw_b0fsn b0fsn vss {0.15f*wire_scale}
Cw_b0fsp b0fsp vss {0.15f*wire_scale}
Cw_b1l b1l vss {0.15f*wire_scale}
Cw_b1n b1n vss {0.15f*wire_scale}
Cw_b1q b1q vss {0.15f*wire_scale}
Cw_b1fn b1fn vss {0.15f*wire_scale}
Cw_b1fp b1fp vss {0.15f*wire_scale}
Cw_sa1 sa1 vss {0.15f*wire_scale}
Cw_sa2 sa2 vss {0.15f*wire_scale}
Cw_sa3 sa3 vss {0.15f*wire_scale}
Cw_sel sel vss {0.15f*wire_scale}
Cw_sb1 sb1 vss {0.15f*wire_scale}
Cw_sb2 sb2 vss {0.15f*wire_scale}
Cw_sb3 sb3 vss {0.15f*wire_scale}
Cw_selb selb vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
.ends tx_mux2
