* Transmit H-bridge
.subckt tx_hbridge p n en iref coilp coiln vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* steer the tail current through the coil
* d high (p high, n low) sends the current from coilp to coiln.
Nl_p coilp n vdd vdd pmos_slvt l=20n nfin=1600 asej=1728f adej=1728f psej=86.48u pdej=86.48u $ 6 ohm at ss_hot, leaves the tail 27 mV above saturation with the 75 ohm loop there
Nl_n coilp n tail vss nmos_slvt l=20n nfin=1400 asej=1512f adej=1512f psej=75.68u pdej=75.68u $ 7 ohm at ss_hot with its source at the tail node
Nr_p coiln p vdd vdd pmos_slvt l=20n nfin=1600 asej=1728f adej=1728f psej=86.48u pdej=86.48u $ as the left leg
Nr_n coiln p tail vss nmos_slvt l=20n nfin=1400 asej=1512f adej=1512f psej=75.68u pdej=75.68u $ as the left leg

* damp the transmit tank
* The coil with its feed, plate and leg junction capacitance is a tank with a Q
* of 3 to 5, and a bridge that holds its current rings it. The
* series RC from each pin to ground damps it with no DC current, and as a pair
* it is 56 ohm and 200 fF across the coil. It also takes up the common-mode
* charge of each reversal, which would otherwise reach the neighbours.
Rdamp_p coilp dampp 28 $ ring at most 0.032 of the pulse over the corners; 35 ohm leaves 0.044 at ss_cold
Cdamp_p dampp vss 400f $ 200 fF across the coil, near the tank's own capacitance; 300 fF damps ff_cold less, 600 fF rings at ss_cold
Rdamp_n coiln dampn 28 $ as Rdamp_p
Cdamp_n dampn vss 400f $ as Cdamp_p

* sink the tail current
Nt tail gt vss vss nmos_rvt l=20n nfin=1000 asej=1080f adej=1080f psej=54.08u pdej=54.08u $ 5.8 mA at tt, 120 mV of pulse at ss after the damping; rvt keeps its gate above the tail node
Nd x iref vss vss nmos_rvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ 1/250 of the tail, 5.8 mA from 23 uA at tt

* hold the reference drain at the tail voltage
* Nc and Nc2 run at the same current density, so x follows the tail node and
* the reference sees the drain voltage of the tail. This cancels the DIBL
* error of a plain mirror, about 20% from fast-cold to slow-hot.
Nc iref vc x vss nmos_slvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ 2.9 uA/fin, as Nc2
Nc2 vc vc tail vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ 2.9 uA/fin, as Nc
Nm1 pb iref vss vss nmos_rvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ a quarter of the reference current, as one fin of Nd
Nm2 pb pb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ mirror for the Nc2 current
Nm3 vc pb vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ feeds Nc2, 1:1
Nbyp iref enb x vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ plain diode while idle, so the gate voltage is near its working value at wake
Cref iref vss 0.3p $ filters the tail-node steps at each edge; the wake takes 4.1 ns at tt with it

* switch the tail gate with en
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ static signal
Ng_n gt en iref vss nmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ 1 kohm, the tail gate recovers from drain kicks in 25 ps
Ng_p gt enb iref vdd pmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ 1 kohm with Ng_n
Ngoff gt enb vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ holds the tail off while idle

* add local wire load
Cw_dampp dampp vss {0.15f*wire_scale}
Cw_dampn dampn vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_gt gt vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
.ends tx_hbridge
