* Receiver preamp
.subckt rx_preamp inp inn en iref itrimp itrimn outp outn vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* bias reference
Nbias iref iref vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=4 $ 24 uA reference at 3 uA a fin, low density for tail headroom

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Ntail_pass iref en tailg vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ passes the 0.3 V bias, only gate charge flows
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ holds the tail gate at vss when idle

* input pair and tail
* Each side and the tail mirror are split into parallel instances, which averages their threshold
* offsets. The tail sets gm, and so the trim step and the hysteresis seen at the input.
* Each group is one device with m, which the offset bench expands into its instances.
Ntail tail tailg vss vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=7 $ 3.5x mirror in seven parts, about 75 uA with 0.13 V across it
Npair_p outn inp tail vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ 2.5 uA a fin, gm about 0.75 mS at high gm/Id with all eight
Npair_n outp inn tail vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n m=8 $ matches Npair_p

* loads, the trim current enters at the taps (itrimp, itrimn) a quarter of the way down
Rtop_p vdd itrimp 1.2k
Rbot_p itrimp outp 3k
Rtop_n vdd itrimn 1.2k
Rbot_n itrimn outn 3k

* common-mode reference, stays on in idle
Nref_sink vbp iref vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ about 6 uA from the reference
Nref_pd vbp vbp vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pmos mirror diode
Nref_src vcm vbp vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ 1:1 copy into the reference stack
Rref_shift vcm vrep 20k
Nref_rep vrep vrep vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ pair replica at the pair's current density
Cref vcm vss 20f

* input bias
Rbias_p inp vcm 10k
Rbias_n inn vcm 10k

* wire load
Cw_enb enb vss {0.15f*wire_scale*front_wire_scale}
Cw_tailg tailg vss {0.15f*wire_scale*front_wire_scale}
Cw_tail tail vss {0.15f*wire_scale*front_wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale*front_wire_scale}
Cw_vcm vcm vss {0.15f*wire_scale*front_wire_scale}
Cw_vrep vrep vss {0.15f*wire_scale*front_wire_scale}
.ends
