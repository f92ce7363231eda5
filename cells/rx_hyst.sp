* Receiver hysteresis comparator
.subckt rx_hyst inp inn en iref hys1 hys0 q qb vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* bias reference
Nbias iref iref vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=4 $ 24 uA reference at 3 uA a fin in four parts

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Ntail_pass iref en tailg vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ passes the 0.3 V bias, only gate charge flows
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ holds every tail gate at vss when idle

* input pair, degenerated so that it stays linear up to the trip
* The pairs and the split tail are built of parallel instances, which averages their threshold
* offsets, because a threshold offset of the cross pair reaches the input scaled up by its gm.
* Each group is one device with m, which the offset bench expands into its instances.
Nin_p on inp sa vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=3 $ 39 uA in three parts, 1/gm about as large as half of Rdegen
Nin_n op inn sb vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=3 $ matches Nin_p
Rdegen sa sb 3k $ halves the pair's gm, so the transconductance moves little with corner
Ntail_a sa tailg vss vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n m=2 $ 39 uA for each half in two parts, the pair can steer 78 uA
Ntail_b sb tailg vss vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n m=2 $ matches Ntail_a

* cross-coupled pair, its tail current sets the hysteresis
* The pair runs at low density, so its loop gain stays well above one at every corner. The
* hysteresis then follows the tail current instead of shrinking with the loop gain when hot.
Nx_p op on sx vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ 3 uA a fin at code 3, high gm/Id, low vt for tail headroom
Nx_n on op sx vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ matches Nx_p
Nhys_base sx tailg vss vss nmos_lvt l=20n nfin=16 asej=17.28f adej=17.28f psej=944n pdej=944n $ 45 uA always on, about 13 mV at the preamp input
Nhys_0 sx0 tailg vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ adds about 5 mV, so code 1 stays under 20 mV
Nhys_0sw sx hys0 sx0 vss nmos_slvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ switch, small drop at 8 uA
Nhys_1 sx1 tailg vss vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ adds about 26 mV, code 3 from 43 to 47 mV over the corners
Nhys_1sw sx hys1 sx1 vss nmos_slvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ switch, small drop at 42 uA

* loads
Rload_p vdd op 3.5k $ 0.16 to 0.33 V of latched swing over the codes
Rload_n vdd on 3.5k $ matches Rload_p

* second CML stage with a wide swing, then inverters
* Its low level must stay under the inverter's switching point when mismatch starves the tail.
* With one instance each for the reference and the tail, a seed of 32 mV between them lost 45% of
* the current and held q still.
Nc2_p c2n op c2s vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ steered by the 0.16 V or more of first-stage swing
Nc2_n c2p on c2s vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ matches Nc2_p
Nc2_tail c2s tailg vss vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n m=2 $ 40 uA in two parts
Rc2_p vdd c2p 11k
Rc2_n vdd c2n 11k

* CMOS outputs, a strong pmos in the first inverter because its input only falls to about 0.27 V
Nq1_p q1 c2p vdd vdd pmos_slvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ moves the switching point up to 0.46 V, near the middle of the swing
Nq1_n q1 c2p vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak side of the level shifting inverter
Nq2_p q q1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the 1 fF data path input
Nq2_n q q1 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the 1 fF data path input
Nqb1_p qb1 c2n vdd vdd pmos_slvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ matches the q side
Nqb1_n qb1 c2n vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ matches the q side
Nqb2_p qb qb1 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ matches the q driver
Nqb2_n qb qb1 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ matches the q driver

* wire load
Cw_enb enb vss {0.15f*wire_scale*front_wire_scale}
Cw_tailg tailg vss {0.15f*wire_scale*front_wire_scale}
Cw_sa sa vss {0.15f*wire_scale*front_wire_scale}
Cw_sb sb vss {0.15f*wire_scale*front_wire_scale}
Cw_sx sx vss {0.15f*wire_scale*front_wire_scale}
Cw_sx0 sx0 vss {0.15f*wire_scale*front_wire_scale}
Cw_sx1 sx1 vss {0.15f*wire_scale*front_wire_scale}
Cw_op op vss {0.15f*wire_scale*front_wire_scale}
Cw_on on vss {0.15f*wire_scale*front_wire_scale}
Cw_c2p c2p vss {0.15f*wire_scale*front_wire_scale}
Cw_c2n c2n vss {0.15f*wire_scale*front_wire_scale}
Cw_c2s c2s vss {0.15f*wire_scale*front_wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale*front_wire_scale}
Cw_qb1 qb1 vss {0.15f*wire_scale*front_wire_scale}
.ends
