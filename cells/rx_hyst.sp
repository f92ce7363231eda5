* Receiver hysteresis comparator
.subckt rx_hyst inp inn en iref hys1 hys0 q qb vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* bias reference
Nbias iref iref vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=8 $ about 18 uA at 2.3 uA a fin in eight parts, every tail moves with it

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Ntail_pass iref en tailg vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ passes the 0.3 V bias, only gate charge flows
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ holds every tail gate at vss when idle

* input pair, degenerated so that it stays linear up to the trip
* The pairs and the split tail are built of parallel instances, which averages their threshold
* offsets, because a threshold offset of the cross pair reaches the input scaled up by its gm.
* Each group is one device with m, which the offset bench expands into its instances. The tails
* are split into one-fin instances, because a current mismatch between the two halves of the split
* tail enters as an input offset of that current over the pair's transconductance.
Nin_p on inp sa vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ 16 fins at 10 uA a fin, low vt so sa stays high enough for the tail to hold its current at ss
Nin_n op inn sb vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ matches Nin_p
Rdegen sa sb 2k $ low for a fast flip, about half again the current per mV past the trip for a third less window
Ntail_a sa tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=60 $ 155 uA in sixty parts, 1.7 times the latch at code 3 at every corner
Ntail_b sb tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=60 $ matches Ntail_a

* cross-coupled pair, its tail current sets the hysteresis
* The held-low node carries the latch current and half the pair's, so the loads are 1.25 kOhm to keep
* it near 0.26 V at code 3. The latch is then weaker when hot, and the windows at ss_hot are about
* half those at tt.
Nx_p op on sx vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=32 $ 3 uA a fin at balance at code 3, high gm/Id, low vt for tail headroom
Nx_n on op sx vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=32 $ matches Nx_p
Nhys_base sx tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=48 $ 132 uA always on in 48 parts, code 0 about 16 mV at the preamp input at tt
Nhys_0 sx0 tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=5 $ adds 14 uA in five parts, about 4 mV
Nhys_0sw sx hys0 sx0 vss nmos_slvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ switch, small drop at 14 uA
Nhys_1 sx1 tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=17 $ adds 47 uA in seventeen parts, about 14 mV at tt and 11 mV at ss_hot
Nhys_1sw sx hys1 sx1 vss nmos_slvt l=20n nfin=10 asej=10.8f adej=10.8f psej=620n pdej=620n $ switch, small drop at 47 uA

* loads
Rload_p vdd op 1.25k $ 0.17 to 0.24 V of latched swing over the codes, about 7 ps with the node's 6 fF
Rload_n vdd on 1.25k $ matches Rload_p

* second CML stage with a wide swing, then inverters
* Its low level must stay under the inverter's switching point when mismatch starves the tail.
* With one instance each for the reference and the tail, a seed of 32 mV between them lost 45% of
* the current and held q still.
Nc2_p c2n op c2s vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ steered by the 0.15 V or more of first-stage swing
Nc2_n c2p on c2s vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ matches Nc2_p
Nc2_tail c2s tailg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=14 $ 38 uA in fourteen parts
Rc2_p vdd c2p 11k $ 0.42 V of swing at 38 uA, down to about 0.28 V
Rc2_n vdd c2n 11k $ matches Rc2_p

* CMOS outputs, a strong pmos in the first inverter because its input only falls to about 0.28 V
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
