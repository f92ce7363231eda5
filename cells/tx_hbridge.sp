* Transmit H-bridge
.subckt tx_hbridge p n en iref coilp coiln vdd vss

* steer the tail current through the coil
* d high (p high, n low) sends the current from coilp to coiln.
Nl_p coilp n vdd vdd pmos_slvt l=20n nfin=1600 $ 6 ohm at ss_hot, leaves the tail saturated with a 55 ohm loop
Nl_n coilp n tail vss nmos_slvt l=20n nfin=1400 $ 7 ohm at ss_hot with its source at the tail node
Nr_p coiln p vdd vdd pmos_slvt l=20n nfin=1600 $ as the left leg
Nr_n coiln p tail vss nmos_slvt l=20n nfin=1400 $ as the left leg

* sink the tail current
Nt tail gt vss vss nmos_rvt l=20n nfin=850 $ 5.8 uA/fin, vdsat 0.16 V at ss_hot; rvt keeps its gate above the tail node
Nd x iref vss vss nmos_rvt l=20n nfin=4 $ 1/212 of the tail, 4.95 mA from 23 uA at tt

* hold the reference drain at the tail voltage
* Nc and Nc2 run at the same current density, so x follows the tail node and
* the reference sees the drain voltage of the tail. This cancels the DIBL
* error of a plain mirror, about 20% from fast-cold to slow-hot.
Nc iref vc x vss nmos_slvt l=20n nfin=8 $ 2.9 uA/fin, as Nc2
Nc2 vc vc tail vss nmos_slvt l=20n nfin=2 $ 2.9 uA/fin, as Nc
Nm1 pb iref vss vss nmos_rvt l=20n nfin=1 $ a quarter of the reference current, as one fin of Nd
Nm2 pb pb vdd vdd pmos_lvt l=20n nfin=2 $ mirror for the Nc2 current
Nm3 vc pb vdd vdd pmos_lvt l=20n nfin=2 $ feeds Nc2, 1:1
Nbyp iref enb x vss nmos_lvt l=20n nfin=2 $ plain diode while idle, so the gate voltage is near its working value at wake
Cref iref vss 0.3p $ filters the tail-node steps at each edge; larger slows the wake past 4 ns

* switch the tail gate with en
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 $ static signal
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ static signal
Ng_n gt en iref vss nmos_lvt l=20n nfin=8 $ 1 kohm, the tail gate recovers from drain kicks in 25 ps
Ng_p gt enb iref vdd pmos_lvt l=20n nfin=8 $ 1 kohm with Ng_n
Ngoff gt enb vss vss nmos_lvt l=20n nfin=2 $ holds the tail off while idle

* add local wire load
Cw_tail tail vss {0.15f*wire_scale}
Cw_gt gt vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
.ends tx_hbridge
