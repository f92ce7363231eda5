* Transmit predriver
.subckt tx_predrv d en p n vdd vss

* invert the enable
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 $ static signal
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ static signal

* drive p from d
* The always-on pass gate stands in for the input inverter of the n path, so
* both paths have the same delay and p and n cross together.
Npt_n dp vdd d vss nmos_lvt l=20n nfin=5 $ matches the delay of the n-path input inverter
Npt_p dp vss d vdd pmos_lvt l=20n nfin=5 $ matches the delay of the n-path input inverter
Np1_na p1 dp vss vss nmos_lvt l=20n nfin=5 $ nor, first stage of the taper
Np1_nb p1 enb vss vss nmos_lvt l=20n nfin=5 $ holds p high while en is low
Np1_pa xp dp vdd vdd pmos_lvt l=20n nfin=10 $ stacked pull-up, twice the width
Np1_pb p1 enb xp vdd pmos_lvt l=20n nfin=10 $ stacked pull-up, twice the width
Np2_n p2 p1 vss vss nmos_lvt l=20n nfin=22 $ x4 taper from the nor
Np2_p p2 p1 vdd vdd pmos_lvt l=20n nfin=26 $ x4 taper from the nor, pmos a little wider
Np3_n p3 p2 vss vss nmos_lvt l=20n nfin=90 $ x4 taper
Np3_p p3 p2 vdd vdd pmos_lvt l=20n nfin=112 $ x4 taper
Np4_n p p3 vss vss nmos_lvt l=20n nfin=360 $ 130 fF of bridge gates, Miller included, in under 15 ps
Np4_p p p3 vdd vdd pmos_lvt l=20n nfin=450 $ 130 fF of bridge gates, Miller included, in under 15 ps

* drive n from not d
Nn0_n dn d vss vss nmos_lvt l=20n nfin=5 $ same input load as the pass gate
Nn0_p dn d vdd vdd pmos_lvt l=20n nfin=5 $ same input load as the pass gate
Nn1_na n1 dn vss vss nmos_lvt l=20n nfin=5 $ as in the p path
Nn1_nb n1 enb vss vss nmos_lvt l=20n nfin=5 $ holds n high while en is low
Nn1_pa xn dn vdd vdd pmos_lvt l=20n nfin=10 $ as in the p path
Nn1_pb n1 enb xn vdd pmos_lvt l=20n nfin=10 $ as in the p path
Nn2_n n2 n1 vss vss nmos_lvt l=20n nfin=22 $ as in the p path
Nn2_p n2 n1 vdd vdd pmos_lvt l=20n nfin=26 $ as in the p path
Nn3_n n3 n2 vss vss nmos_lvt l=20n nfin=90 $ as in the p path
Nn3_p n3 n2 vdd vdd pmos_lvt l=20n nfin=112 $ as in the p path
Nn4_n n n3 vss vss nmos_lvt l=20n nfin=360 $ as in the p path
Nn4_p n n3 vdd vdd pmos_lvt l=20n nfin=450 $ as in the p path

* add local wire load
Cw_enb enb vss {0.15f*wire_scale}
Cw_dp dp vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
.ends tx_predrv
