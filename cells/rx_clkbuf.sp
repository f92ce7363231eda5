* Strobe clock buffer

.subckt rx_clkbuf in out outb vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Buffer the input
Ninput_n in_b in vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small input pin for the deskew line
Ninput_p in_b in vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ small input pin for the deskew line
Ninput_buf_n in_buf in_b vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ drives both splitter arms
Ninput_buf_p in_buf in_b vdd vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ drives both splitter arms

* Split into true and complement. The pass gate matches the delay of the inverting arm.
Ntrue_split_n true_mid vdd in_buf vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ always-on pass gate, sized to the inverting arm's delay
Ntrue_split_p true_mid vss in_buf vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ always-on pass gate, sized to the inverting arm's delay
Ncomp_split_n comp_mid in_buf vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ inverting arm of the splitter
Ncomp_split_p comp_mid in_buf vdd vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ inverting arm of the splitter

* Pull the crossings together
Nalign_mid_true_n true_mid comp_mid vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak, pulls the crossings together
Nalign_mid_true_p true_mid comp_mid vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak, pulls the crossings together
Nalign_mid_comp_n comp_mid true_mid vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak, pulls the crossings together
Nalign_mid_comp_p comp_mid true_mid vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ weak, pulls the crossings together

* Taper to the array load
Ntrue_pre_n true_pre true_mid vss vss nmos_lvt l=20n nfin=20 asej=21.6f adej=21.6f psej=1160n pdej=1160n $ fanout of three into the last stage
Ntrue_pre_p true_pre true_mid vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ fanout of three into the last stage
Ncomp_pre_n comp_pre comp_mid vss vss nmos_lvt l=20n nfin=20 asej=21.6f adej=21.6f psej=1160n pdej=1160n $ fanout of three into the last stage
Ncomp_pre_p comp_pre comp_mid vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ fanout of three into the last stage
Nalign_pre_true_n true_pre comp_pre vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ weak, pulls the crossings together
Nalign_pre_true_p true_pre comp_pre vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ weak, pulls the crossings together
Nalign_pre_comp_n comp_pre true_pre vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ weak, pulls the crossings together
Nalign_pre_comp_p comp_pre true_pre vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ weak, pulls the crossings together

* Drive the array wire
Ntrue_out_n out true_pre vss vss nmos_lvt l=20n nfin=64 asej=69.12f adej=69.12f psej=3536n pdej=3536n $ drives 48 fF of array wire and clock pins
Ntrue_out_p out true_pre vdd vdd pmos_lvt l=20n nfin=80 asej=86.4f adej=86.4f psej=4400n pdej=4400n $ drives 48 fF of array wire and clock pins
Ncomp_out_n outb comp_pre vss vss nmos_lvt l=20n nfin=64 asej=69.12f adej=69.12f psej=3536n pdej=3536n $ drives 48 fF of array wire and clock pins
Ncomp_out_p outb comp_pre vdd vdd pmos_lvt l=20n nfin=80 asej=86.4f adej=86.4f psej=4400n pdej=4400n $ drives 48 fF of array wire and clock pins

* Add the local wire load
Cw_in_b in_b vss {0.15f*wire_scale}
Cw_in_buf in_buf vss {0.15f*wire_scale}
Cw_true_mid true_mid vss {0.15f*wire_scale}
Cw_comp_mid comp_mid vss {0.15f*wire_scale}
Cw_true_pre true_pre vss {0.15f*wire_scale}
Cw_comp_pre comp_pre vss {0.15f*wire_scale}
.ends rx_clkbuf
