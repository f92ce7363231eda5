* Transmit predriver
.subckt tx_predrv d en p n vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* invert the enable
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal

* drive p from d
* The always-on pass gate stands in for the input inverter of the n path, so
* both paths have the same delay.
Npt_n dp vdd d vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ matches the n-path input inverter, like edges of p and n within 1.5 ps at every corner
Npt_p dp vss d vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ matches the n-path input inverter, like edges of p and n within 1.5 ps at every corner
Np1_na p1 dp vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ nor, first stage of the taper
Np1_nb p1 enb vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ holds p high while en is low
Np1_pa xp dp vdd vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ stacked pull-up, twice the width
Np1_pb p1 enb xp vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ stacked pull-up, twice the width
* The resistor delays the fall of p2, and so the fall of p, so that a rising
* drive turns its PMOS leg off before the falling drive turns the other on.
* Being passive, the delay is nearly fixed in ps and puts the crossing higher
* at ff, where the edges are fast, than at ss, as the legs' threshold below vdd
* asks. Legs that overlap, or both let go, send a common-mode current pulse
* through the coil's plate capacitance into the neighbours. Two stages follow
* it, so the edge at p stays fast.
Np2_n p2s p1 vss vss nmos_lvt l=20n nfin=22 asej=23.76f adej=23.76f psej=1268n pdej=1268n $ x4 taper from the nor
Rskew_p p2s p2 800 $ p falls 4 to 7 ps after n rises, crossing near 0.45 V at ss and 0.6 V at ff; 1 kohm leaves the polarities 5% apart at ss_hot
Np2_p p2 p1 vdd vdd pmos_lvt l=20n nfin=26 asej=28.08f adej=28.08f psej=1484n pdej=1484n $ x4 taper from the nor, pmos a little wider
Np3_n p3 p2 vss vss nmos_lvt l=20n nfin=90 asej=97.2f adej=97.2f psej=4940n pdej=4940n $ x4 taper
Np3_p p3 p2 vdd vdd pmos_lvt l=20n nfin=112 asej=121f adej=121f psej=6128n pdej=6128n $ x4 taper
Np4_n p p3 vss vss nmos_lvt l=20n nfin=360 asej=388.8f adej=388.8f psej=19.52u pdej=19.52u $ 130 fF of bridge gates, Miller included, in under 15 ps
Np4_p p p3 vdd vdd pmos_lvt l=20n nfin=450 asej=486f adej=486f psej=24.38u pdej=24.38u $ 130 fF of bridge gates, Miller included, in under 15 ps

* drive n from not d
Nn0_n dn d vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ drives the nor as the pass gate does
Nn0_p dn d vdd vdd pmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ drives the nor as the pass gate does
Nn1_na n1 dn vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ as in the p path
Nn1_nb n1 enb vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ holds n high while en is low
Nn1_pa xn dn vdd vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ as in the p path
Nn1_pb n1 enb xn vdd pmos_lvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ as in the p path
Nn2_n n2s n1 vss vss nmos_lvt l=20n nfin=22 asej=23.76f adej=23.76f psej=1268n pdej=1268n $ as in the p path
Rskew_n n2s n2 800 $ as in the p path
Nn2_p n2 n1 vdd vdd pmos_lvt l=20n nfin=26 asej=28.08f adej=28.08f psej=1484n pdej=1484n $ as in the p path
Nn3_n n3 n2 vss vss nmos_lvt l=20n nfin=90 asej=97.2f adej=97.2f psej=4940n pdej=4940n $ as in the p path
Nn3_p n3 n2 vdd vdd pmos_lvt l=20n nfin=112 asej=121f adej=121f psej=6128n pdej=6128n $ as in the p path
Nn4_n n n3 vss vss nmos_lvt l=20n nfin=360 asej=388.8f adej=388.8f psej=19.52u pdej=19.52u $ as in the p path
Nn4_p n n3 vdd vdd pmos_lvt l=20n nfin=450 asej=486f adej=486f psej=24.38u pdej=24.38u $ as in the p path

* add local wire load
Cw_enb enb vss {0.15f*wire_scale}
Cw_dp dp vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p2s p2s vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n2s n2s vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
.ends tx_predrv
