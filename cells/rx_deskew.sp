* rx_deskew delay line
.subckt rx_deskew in th7 th6 th5 th4 th3 th2 th1 bin3 bin2 bin1 bin0 th7b th6b th5b th4b th3b th2b th1b bin3b bin2b bin1b bin0b out vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Every select comes from the register in both polarities, so the line holds no
* decode gates.

* input buffer
Nlead_p lead in vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ fanout of three into the binary tap driver
Nlead_n lead in vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ fanout of three into the binary tap driver

* Each load is an N and a P MOS cap behind a transmission gate to its tap.
* An idle load shows the tap only the switches' own junctions and overlap,
* because a cap whose plates floated would still load the tap through its
* plate junctions. A selected load follows its tap on every edge, so the
* line keeps no state over a long idle.

* group a binary tap
* The four binary loads share one tap. A small switch behind a fast tap edge
* hides part of its cap, and by how much depends on the other loads, so each
* switch is about half its cap or more and the weights add linearly. The switch
* junction is part of each weight.
Ndrive1_p tap1 lead vdd vdd pmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ sized against the 24-fin units, so half a code is a 2-fin load
Ndrive1_n tap1 lead vss vss nmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ sized against the 24-fin units, so half a code is a 2-fin load
Nsw1_3_n tap1 bin3 load1_3 vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ half the cap fins
Nsw1_3_p tap1 bin3b load1_3 vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ half the cap fins
Ncap1_3_n vss load1_3 vss vss nmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ 4 codes on the binary tap
Ncap1_3_p vdd load1_3 vdd vdd pmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ 4 codes on the binary tap
Nsw1_2_n tap1 bin2 load1_2 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about half the cap fins
Nsw1_2_p tap1 bin2b load1_2 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about half the cap fins
Ncap1_2_n vss load1_2 vss vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes on the binary tap
Ncap1_2_p vdd load1_2 vdd vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes on the binary tap
Nsw1_1_n tap1 bin1 load1_1 vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ with its cap, 1 code
Nsw1_1_p tap1 bin1b load1_1 vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ with its cap, 1 code
Ncap1_1_n vss load1_1 vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ 1 code on the binary tap with the switch junction
Ncap1_1_p vdd load1_1 vdd vdd pmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ 1 code on the binary tap with the switch junction
Nsw1_0_n tap1 bin0 load1_0 vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ with its cap, half a code
Nsw1_0_p tap1 bin0b load1_0 vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ with its cap, half a code
Ncap1_0_n vss load1_0 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ half a code with the switch junction
Ncap1_0_p vdd load1_0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ half a code with the switch junction
Nrestore1_p buf1 tap1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore1_n buf1 tap1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* group a spacer
* Two fixed inverters keep the edge rate of the binary tap away from the next
* tap driver, so the low bits add the same delay at every thermometer level.
Nspace1_p space1 buf1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace1_n space1 buf1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace2_p space2 space1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace2_n space2 space1 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter

* group a thermometer taps
* Unit 7 comes first, so each unit turns on behind a tap that is idle.
Ndrive2_p tap2 space2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive2_n tap2 space2 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw2_n tap2 th7 load2 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw2_p tap2 th7b load2 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap2_n vss load2 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 7, 16 codes with the other group's half
Ncap2_p vdd load2 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 7, 16 codes with the other group's half
Nrestore2_p buf2 tap2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore2_n buf2 tap2 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive3_p tap3 buf2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive3_n tap3 buf2 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw3_n tap3 th6 load3 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw3_p tap3 th6b load3 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap3_n vss load3 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 6, 16 codes with the other group's half
Ncap3_p vdd load3 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 6, 16 codes with the other group's half
Nrestore3_p buf3 tap3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore3_n buf3 tap3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive4_p tap4 buf3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive4_n tap4 buf3 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw4_n tap4 th5 load4 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw4_p tap4 th5b load4 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap4_n vss load4 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 5, 16 codes with the other group's half
Ncap4_p vdd load4 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 5, 16 codes with the other group's half
Nrestore4_p buf4 tap4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore4_n buf4 tap4 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive5_p tap5 buf4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive5_n tap5 buf4 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw5_n tap5 th4 load5 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw5_p tap5 th4b load5 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap5_n vss load5 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 4, 16 codes with the other group's half
Ncap5_p vdd load5 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 4, 16 codes with the other group's half
Nrestore5_p buf5 tap5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore5_n buf5 tap5 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive6_p tap6 buf5 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive6_n tap6 buf5 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw6_n tap6 th3 load6 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw6_p tap6 th3b load6 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap6_n vss load6 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 3, 16 codes with the other group's half
Ncap6_p vdd load6 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 3, 16 codes with the other group's half
Nrestore6_p buf6 tap6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore6_n buf6 tap6 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive7_p tap7 buf6 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive7_n tap7 buf6 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw7_n tap7 th2 load7 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw7_p tap7 th2b load7 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap7_n vss load7 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 2, 16 codes with the other group's half
Ncap7_p vdd load7 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 2, 16 codes with the other group's half
Nrestore7_p buf7 tap7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore7_n buf7 tap7 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive8_p tap8 buf7 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive8_n tap8 buf7 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw8_n tap8 th1 load8 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw8_p tap8 th1b load8 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap8_n vss load8 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 1, 16 codes with the other group's half
Ncap8_p vdd load8 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 1, 16 codes with the other group's half
Nrestore8_p buf8 tap8 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore8_n buf8 tap8 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* polarity flip
* Group b taps see the opposite edge to group a, so a rise and fall
* imbalance of any load cancels between the two halves of its bit.
Nflip_p flip buf8 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ fanout of three into the binary tap driver
Nflip_n flip buf8 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ fanout of three into the binary tap driver

* group b binary tap
Ndrive9_p tap9 flip vdd vdd pmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ sized against the 24-fin units, so half a code is a 2-fin load
Ndrive9_n tap9 flip vss vss nmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ sized against the 24-fin units, so half a code is a 2-fin load
Nsw9_3_n tap9 bin3 load9_3 vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ half the cap fins
Nsw9_3_p tap9 bin3b load9_3 vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ half the cap fins
Ncap9_3_n vss load9_3 vss vss nmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ 4 codes on the binary tap
Ncap9_3_p vdd load9_3 vdd vdd pmos_lvt l=20n nfin=30 asej=32.4f adej=32.4f psej=1700n pdej=1700n $ 4 codes on the binary tap
Nsw9_2_n tap9 bin2 load9_2 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about half the cap fins
Nsw9_2_p tap9 bin2b load9_2 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about half the cap fins
Ncap9_2_n vss load9_2 vss vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes on the binary tap
Ncap9_2_p vdd load9_2 vdd vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes on the binary tap
Nsw9_1_n tap9 bin1 load9_1 vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ with its cap, 1 code
Nsw9_1_p tap9 bin1b load9_1 vdd pmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n $ with its cap, 1 code
Ncap9_1_n vss load9_1 vss vss nmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ 1 code on the binary tap with the switch junction
Ncap9_1_p vdd load9_1 vdd vdd pmos_lvt l=20n nfin=5 asej=5.4f adej=5.4f psej=350n pdej=350n $ 1 code on the binary tap with the switch junction
Nsw9_0_n tap9 bin0 load9_0 vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ with its cap, half a code
Nsw9_0_p tap9 bin0b load9_0 vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ with its cap, half a code
Ncap9_0_n vss load9_0 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ half a code with the switch junction
Ncap9_0_p vdd load9_0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ half a code with the switch junction
Nrestore9_p buf9 tap9 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore9_n buf9 tap9 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* group b spacer
Nspace3_p space3 buf9 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace3_n space3 buf9 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace4_p space4 space3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace4_n space4 space3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter

* group b thermometer taps
Ndrive10_p tap10 space4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive10_n tap10 space4 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw10_n tap10 th7 load10 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw10_p tap10 th7b load10 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap10_n vss load10 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 7, 16 codes with the other group's half
Ncap10_p vdd load10 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 7, 16 codes with the other group's half
Nrestore10_p buf10 tap10 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore10_n buf10 tap10 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive11_p tap11 buf10 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive11_n tap11 buf10 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw11_n tap11 th6 load11 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw11_p tap11 th6b load11 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap11_n vss load11 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 6, 16 codes with the other group's half
Ncap11_p vdd load11 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 6, 16 codes with the other group's half
Nrestore11_p buf11 tap11 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore11_n buf11 tap11 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive12_p tap12 buf11 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive12_n tap12 buf11 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw12_n tap12 th5 load12 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw12_p tap12 th5b load12 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap12_n vss load12 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 5, 16 codes with the other group's half
Ncap12_p vdd load12 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 5, 16 codes with the other group's half
Nrestore12_p buf12 tap12 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore12_n buf12 tap12 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive13_p tap13 buf12 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive13_n tap13 buf12 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw13_n tap13 th4 load13 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw13_p tap13 th4b load13 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap13_n vss load13 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 4, 16 codes with the other group's half
Ncap13_p vdd load13 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 4, 16 codes with the other group's half
Nrestore13_p buf13 tap13 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore13_n buf13 tap13 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive14_p tap14 buf13 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive14_n tap14 buf13 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw14_n tap14 th3 load14 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw14_p tap14 th3b load14 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap14_n vss load14 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 3, 16 codes with the other group's half
Ncap14_p vdd load14 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 3, 16 codes with the other group's half
Nrestore14_p buf14 tap14 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore14_n buf14 tap14 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive15_p tap15 buf14 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive15_n tap15 buf14 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw15_n tap15 th2 load15 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw15_p tap15 th2b load15 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap15_n vss load15 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 2, 16 codes with the other group's half
Ncap15_p vdd load15 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 2, 16 codes with the other group's half
Nrestore15_p buf15 tap15 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore15_n buf15 tap15 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive16_p tap16 buf15 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Ndrive16_n tap16 buf15 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets about 1.6 ps a code at tt with 24-fin units
Nsw16_n tap16 th1 load16 vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Nsw16_p tap16 th1b load16 vdd pmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ about a quarter of the cap fins, fast against the tap edge
Ncap16_n vss load16 vss vss nmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 1, 16 codes with the other group's half
Ncap16_p vdd load16 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ unit 1, 16 codes with the other group's half
Nrestore16_p buf16 tap16 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore16_n buf16 tap16 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* output driver
Noutb_p outb buf16 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ output predriver
Noutb_n outb buf16 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ output predriver
Nout_p out outb vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives 1 fF of clock buffer input with wire
Nout_n out outb vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives 1 fF of clock buffer input with wire

* wire load
Cw_lead lead vss {0.15f*wire_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale}
Cw_load1_3 load1_3 vss {0.15f*wire_scale}
Cw_load1_2 load1_2 vss {0.15f*wire_scale}
Cw_load1_1 load1_1 vss {0.15f*wire_scale}
Cw_load1_0 load1_0 vss {0.15f*wire_scale}
Cw_buf1 buf1 vss {0.15f*wire_scale}
Cw_space1 space1 vss {0.15f*wire_scale}
Cw_space2 space2 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_load2 load2 vss {0.15f*wire_scale}
Cw_buf2 buf2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_load3 load3 vss {0.15f*wire_scale}
Cw_buf3 buf3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_load4 load4 vss {0.15f*wire_scale}
Cw_buf4 buf4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_load5 load5 vss {0.15f*wire_scale}
Cw_buf5 buf5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
Cw_load6 load6 vss {0.15f*wire_scale}
Cw_buf6 buf6 vss {0.15f*wire_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale}
Cw_load7 load7 vss {0.15f*wire_scale}
Cw_buf7 buf7 vss {0.15f*wire_scale}
Cw_tap8 tap8 vss {0.15f*wire_scale}
Cw_load8 load8 vss {0.15f*wire_scale}
Cw_buf8 buf8 vss {0.15f*wire_scale}
Cw_flip flip vss {0.15f*wire_scale}
Cw_tap9 tap9 vss {0.15f*wire_scale}
Cw_load9_3 load9_3 vss {0.15f*wire_scale}
Cw_load9_2 load9_2 vss {0.15f*wire_scale}
Cw_load9_1 load9_1 vss {0.15f*wire_scale}
Cw_load9_0 load9_0 vss {0.15f*wire_scale}
Cw_buf9 buf9 vss {0.15f*wire_scale}
Cw_space3 space3 vss {0.15f*wire_scale}
Cw_space4 space4 vss {0.15f*wire_scale}
Cw_tap10 tap10 vss {0.15f*wire_scale}
Cw_load10 load10 vss {0.15f*wire_scale}
Cw_buf10 buf10 vss {0.15f*wire_scale}
Cw_tap11 tap11 vss {0.15f*wire_scale}
Cw_load11 load11 vss {0.15f*wire_scale}
Cw_buf11 buf11 vss {0.15f*wire_scale}
Cw_tap12 tap12 vss {0.15f*wire_scale}
Cw_load12 load12 vss {0.15f*wire_scale}
Cw_buf12 buf12 vss {0.15f*wire_scale}
Cw_tap13 tap13 vss {0.15f*wire_scale}
Cw_load13 load13 vss {0.15f*wire_scale}
Cw_buf13 buf13 vss {0.15f*wire_scale}
Cw_tap14 tap14 vss {0.15f*wire_scale}
Cw_load14 load14 vss {0.15f*wire_scale}
Cw_buf14 buf14 vss {0.15f*wire_scale}
Cw_tap15 tap15 vss {0.15f*wire_scale}
Cw_load15 load15 vss {0.15f*wire_scale}
Cw_buf15 buf15 vss {0.15f*wire_scale}
Cw_tap16 tap16 vss {0.15f*wire_scale}
Cw_load16 load16 vss {0.15f*wire_scale}
Cw_buf16 buf16 vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}
.ends rx_deskew
