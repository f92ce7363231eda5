* rx_deskew delay line
.subckt rx_deskew in th7 th6 th5 th4 th3 th2 th1 bin3 bin2 bin1 bin0 th7b th6b th5b th4b th3b th2b th1b bin3b bin2b bin1b bin0b out vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* Every select comes from the register in both polarities, so the line holds no
* decode gates.

* input buffer
Nlead_p lead in vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the binary tap driver
Nlead_n lead in vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the binary tap driver

* Each load is an N and a P cap whose plates are switched to their rails.
* An idle load's plates float, so the tap sees little more than the plate
* wire. After a long idle the floating plates settle during the first edge
* of each polarity, which a preamble covers.

* group a binary tap
* The fixed plate wire takes a larger share of a small cap. The binary tap
* has twice the drive of a unit tap to make its caps larger, and the caps
* are sized above their weight to match a thermometer unit.
Ndrive1_p tap1 lead vdd vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ twice a unit driver, so the small caps are twice as large
Ndrive1_n tap1 lead vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ twice a unit driver, so the small caps are twice as large
Ncap1_3_n bn1_3 tap1 bn1_3 vss nmos_lvt l=20n nfin=52 asej=56.16f adej=56.16f psej=2888n pdej=2888n $ 8 codes at twice the drive, above 48 for the plate wire
Nsw1_3_n bn1_3 bin3 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap1_3_p bp1_3 tap1 bp1_3 vdd pmos_lvt l=20n nfin=51 asej=55.08f adej=55.08f psej=2834n pdej=2834n $ 8 codes at twice the drive, above 48 for the plate wire
Nsw1_3_p bp1_3 bin3b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap1_2_n bn1_2 tap1 bn1_2 vss nmos_lvt l=20n nfin=28 asej=30.24f adej=30.24f psej=1592n pdej=1592n $ 4 codes at twice the drive, above 24 for the plate wire
Nsw1_2_n bn1_2 bin2 vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ a quarter of the cap fins
Ncap1_2_p bp1_2 tap1 bp1_2 vdd pmos_lvt l=20n nfin=27 asej=29.16f adej=29.16f psej=1538n pdej=1538n $ 4 codes at twice the drive, above 24 for the plate wire
Nsw1_2_p bp1_2 bin2b vdd vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ a quarter of the cap fins
Ncap1_1_n bn1_1 tap1 bn1_1 vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes at twice the drive, above 12 for the plate wire
Nsw1_1_n bn1_1 bin1 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ a quarter of the cap fins
Ncap1_1_p bp1_1 tap1 bp1_1 vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes at twice the drive, above 12 for the plate wire
Nsw1_1_p bp1_1 bin1b vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ a quarter of the cap fins
Ncap1_0_n bn1_0 tap1 bn1_0 vss nmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ 1 code at twice the drive, above 6 for the plate wire
Nsw1_0_n bn1_0 bin0 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ a quarter of the cap fins
Ncap1_0_p bp1_0 tap1 bp1_0 vdd pmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ 1 code at twice the drive, above 6 for the plate wire
Nsw1_0_p bp1_0 bin0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ a quarter of the cap fins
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
Ndrive2_p tap2 space2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive2_n tap2 space2 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap2_n bn2 tap2 bn2 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 7, 16 codes with the group b half
Nsw2_n bn2 th7 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap2_p bp2 tap2 bp2 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 7, 16 codes with the group b half
Nsw2_p bp2 th7b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore2_p buf2 tap2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore2_n buf2 tap2 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive3_p tap3 buf2 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive3_n tap3 buf2 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap3_n bn3 tap3 bn3 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 6, 16 codes with the group b half
Nsw3_n bn3 th6 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap3_p bp3 tap3 bp3 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 6, 16 codes with the group b half
Nsw3_p bp3 th6b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore3_p buf3 tap3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore3_n buf3 tap3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive4_p tap4 buf3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive4_n tap4 buf3 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap4_n bn4 tap4 bn4 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 5, 16 codes with the group b half
Nsw4_n bn4 th5 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap4_p bp4 tap4 bp4 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 5, 16 codes with the group b half
Nsw4_p bp4 th5b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore4_p buf4 tap4 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore4_n buf4 tap4 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive5_p tap5 buf4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive5_n tap5 buf4 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap5_n bn5 tap5 bn5 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 4, 16 codes with the group b half
Nsw5_n bn5 th4 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap5_p bp5 tap5 bp5 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 4, 16 codes with the group b half
Nsw5_p bp5 th4b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore5_p buf5 tap5 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore5_n buf5 tap5 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive6_p tap6 buf5 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive6_n tap6 buf5 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap6_n bn6 tap6 bn6 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 3, 16 codes with the group b half
Nsw6_n bn6 th3 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap6_p bp6 tap6 bp6 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 3, 16 codes with the group b half
Nsw6_p bp6 th3b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore6_p buf6 tap6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore6_n buf6 tap6 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive7_p tap7 buf6 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive7_n tap7 buf6 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap7_n bn7 tap7 bn7 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 2, 16 codes with the group b half
Nsw7_n bn7 th2 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap7_p bp7 tap7 bp7 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 2, 16 codes with the group b half
Nsw7_p bp7 th2b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore7_p buf7 tap7 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore7_n buf7 tap7 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive8_p tap8 buf7 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive8_n tap8 buf7 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap8_n bn8 tap8 bn8 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 1, 16 codes with the group b half
Nsw8_n bn8 th1 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap8_p bp8 tap8 bp8 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 1, 16 codes with the group b half
Nsw8_p bp8 th1b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore8_p buf8 tap8 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore8_n buf8 tap8 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* polarity flip
* Group b taps see the opposite edge to group a, so a rise and fall
* imbalance of any load cancels between the two halves of its bit.
Nflip_p flip buf8 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the binary tap driver
Nflip_n flip buf8 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ drives the binary tap driver

* group b binary tap
Ndrive9_p tap9 flip vdd vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ twice a unit driver, so the small caps are twice as large
Ndrive9_n tap9 flip vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ twice a unit driver, so the small caps are twice as large
Ncap9_3_n bn9_3 tap9 bn9_3 vss nmos_lvt l=20n nfin=52 asej=56.16f adej=56.16f psej=2888n pdej=2888n $ 8 codes at twice the drive, above 48 for the plate wire
Nsw9_3_n bn9_3 bin3 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap9_3_p bp9_3 tap9 bp9_3 vdd pmos_lvt l=20n nfin=51 asej=55.08f adej=55.08f psej=2834n pdej=2834n $ 8 codes at twice the drive, above 48 for the plate wire
Nsw9_3_p bp9_3 bin3b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap9_2_n bn9_2 tap9 bn9_2 vss nmos_lvt l=20n nfin=28 asej=30.24f adej=30.24f psej=1592n pdej=1592n $ 4 codes at twice the drive, above 24 for the plate wire
Nsw9_2_n bn9_2 bin2 vss vss nmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ a quarter of the cap fins
Ncap9_2_p bp9_2 tap9 bp9_2 vdd pmos_lvt l=20n nfin=27 asej=29.16f adej=29.16f psej=1538n pdej=1538n $ 4 codes at twice the drive, above 24 for the plate wire
Nsw9_2_p bp9_2 bin2b vdd vdd pmos_lvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ a quarter of the cap fins
Ncap9_1_n bn9_1 tap9 bn9_1 vss nmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes at twice the drive, above 12 for the plate wire
Nsw9_1_n bn9_1 bin1 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ a quarter of the cap fins
Ncap9_1_p bp9_1 tap9 bp9_1 vdd pmos_lvt l=20n nfin=15 asej=16.2f adej=16.2f psej=890n pdej=890n $ 2 codes at twice the drive, above 12 for the plate wire
Nsw9_1_p bp9_1 bin1b vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ a quarter of the cap fins
Ncap9_0_n bn9_0 tap9 bn9_0 vss nmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ 1 code at twice the drive, above 6 for the plate wire
Nsw9_0_n bn9_0 bin0 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ a quarter of the cap fins
Ncap9_0_p bp9_0 tap9 bp9_0 vdd pmos_lvt l=20n nfin=9 asej=9.72f adej=9.72f psej=566n pdej=566n $ 1 code at twice the drive, above 6 for the plate wire
Nsw9_0_p bp9_0 bin0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ a quarter of the cap fins
Nrestore9_p buf9 tap9 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore9_n buf9 tap9 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge

* group b spacer
Nspace3_p space3 buf9 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace3_n space3 buf9 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace4_p space4 space3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter
Nspace4_n space4 space3 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ same as a restore inverter

* group b thermometer taps
Ndrive10_p tap10 space4 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive10_n tap10 space4 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap10_n bn10 tap10 bn10 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 7, 16 codes with the group b half
Nsw10_n bn10 th7 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap10_p bp10 tap10 bp10 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 7, 16 codes with the group b half
Nsw10_p bp10 th7b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore10_p buf10 tap10 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore10_n buf10 tap10 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive11_p tap11 buf10 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive11_n tap11 buf10 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap11_n bn11 tap11 bn11 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 6, 16 codes with the group b half
Nsw11_n bn11 th6 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap11_p bp11 tap11 bp11 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 6, 16 codes with the group b half
Nsw11_p bp11 th6b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore11_p buf11 tap11 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore11_n buf11 tap11 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive12_p tap12 buf11 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive12_n tap12 buf11 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap12_n bn12 tap12 bn12 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 5, 16 codes with the group b half
Nsw12_n bn12 th5 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap12_p bp12 tap12 bp12 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 5, 16 codes with the group b half
Nsw12_p bp12 th5b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore12_p buf12 tap12 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore12_n buf12 tap12 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive13_p tap13 buf12 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive13_n tap13 buf12 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap13_n bn13 tap13 bn13 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 4, 16 codes with the group b half
Nsw13_n bn13 th4 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap13_p bp13 tap13 bp13 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 4, 16 codes with the group b half
Nsw13_p bp13 th4b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore13_p buf13 tap13 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore13_n buf13 tap13 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive14_p tap14 buf13 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive14_n tap14 buf13 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap14_n bn14 tap14 bn14 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 3, 16 codes with the group b half
Nsw14_n bn14 th3 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap14_p bp14 tap14 bp14 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 3, 16 codes with the group b half
Nsw14_p bp14 th3b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore14_p buf14 tap14 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore14_n buf14 tap14 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive15_p tap15 buf14 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive15_n tap15 buf14 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap15_n bn15 tap15 bn15 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 2, 16 codes with the group b half
Nsw15_n bn15 th2 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap15_p bp15 tap15 bp15 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 2, 16 codes with the group b half
Nsw15_p bp15 th2b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Nrestore15_p buf15 tap15 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Nrestore15_n buf15 tap15 vss vss nmos_lvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ restores the slow tap edge
Ndrive16_p tap16 buf15 vdd vdd pmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ndrive16_n tap16 buf15 vss vss nmos_lvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ sets 2 ps a code at tt with 48-fin units
Ncap16_n bn16 tap16 bn16 vss nmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 1, 16 codes with the group b half
Nsw16_n bn16 th1 vss vss nmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
Ncap16_p bp16 tap16 bp16 vdd pmos_lvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ unit 1, 16 codes with the group b half
Nsw16_p bp16 th1b vdd vdd pmos_lvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ a quarter of the cap fins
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
Cw_bn1_3 bn1_3 vss {0.15f*wire_scale}
Cw_bp1_3 bp1_3 vss {0.15f*wire_scale}
Cw_bn1_2 bn1_2 vss {0.15f*wire_scale}
Cw_bp1_2 bp1_2 vss {0.15f*wire_scale}
Cw_bn1_1 bn1_1 vss {0.15f*wire_scale}
Cw_bp1_1 bp1_1 vss {0.15f*wire_scale}
Cw_bn1_0 bn1_0 vss {0.15f*wire_scale}
Cw_bp1_0 bp1_0 vss {0.15f*wire_scale}
Cw_buf1 buf1 vss {0.15f*wire_scale}
Cw_space1 space1 vss {0.15f*wire_scale}
Cw_space2 space2 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_bn2 bn2 vss {0.15f*wire_scale}
Cw_bp2 bp2 vss {0.15f*wire_scale}
Cw_buf2 buf2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_bn3 bn3 vss {0.15f*wire_scale}
Cw_bp3 bp3 vss {0.15f*wire_scale}
Cw_buf3 buf3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_bn4 bn4 vss {0.15f*wire_scale}
Cw_bp4 bp4 vss {0.15f*wire_scale}
Cw_buf4 buf4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_bn5 bn5 vss {0.15f*wire_scale}
Cw_bp5 bp5 vss {0.15f*wire_scale}
Cw_buf5 buf5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
Cw_bn6 bn6 vss {0.15f*wire_scale}
Cw_bp6 bp6 vss {0.15f*wire_scale}
Cw_buf6 buf6 vss {0.15f*wire_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale}
Cw_bn7 bn7 vss {0.15f*wire_scale}
Cw_bp7 bp7 vss {0.15f*wire_scale}
Cw_buf7 buf7 vss {0.15f*wire_scale}
Cw_tap8 tap8 vss {0.15f*wire_scale}
Cw_bn8 bn8 vss {0.15f*wire_scale}
Cw_bp8 bp8 vss {0.15f*wire_scale}
Cw_buf8 buf8 vss {0.15f*wire_scale}
Cw_flip flip vss {0.15f*wire_scale}
Cw_tap9 tap9 vss {0.15f*wire_scale}
Cw_bn9_3 bn9_3 vss {0.15f*wire_scale}
Cw_bp9_3 bp9_3 vss {0.15f*wire_scale}
Cw_bn9_2 bn9_2 vss {0.15f*wire_scale}
Cw_bp9_2 bp9_2 vss {0.15f*wire_scale}
Cw_bn9_1 bn9_1 vss {0.15f*wire_scale}
Cw_bp9_1 bp9_1 vss {0.15f*wire_scale}
Cw_bn9_0 bn9_0 vss {0.15f*wire_scale}
Cw_bp9_0 bp9_0 vss {0.15f*wire_scale}
Cw_buf9 buf9 vss {0.15f*wire_scale}
Cw_space3 space3 vss {0.15f*wire_scale}
Cw_space4 space4 vss {0.15f*wire_scale}
Cw_tap10 tap10 vss {0.15f*wire_scale}
Cw_bn10 bn10 vss {0.15f*wire_scale}
Cw_bp10 bp10 vss {0.15f*wire_scale}
Cw_buf10 buf10 vss {0.15f*wire_scale}
Cw_tap11 tap11 vss {0.15f*wire_scale}
Cw_bn11 bn11 vss {0.15f*wire_scale}
Cw_bp11 bp11 vss {0.15f*wire_scale}
Cw_buf11 buf11 vss {0.15f*wire_scale}
Cw_tap12 tap12 vss {0.15f*wire_scale}
Cw_bn12 bn12 vss {0.15f*wire_scale}
Cw_bp12 bp12 vss {0.15f*wire_scale}
Cw_buf12 buf12 vss {0.15f*wire_scale}
Cw_tap13 tap13 vss {0.15f*wire_scale}
Cw_bn13 bn13 vss {0.15f*wire_scale}
Cw_bp13 bp13 vss {0.15f*wire_scale}
Cw_buf13 buf13 vss {0.15f*wire_scale}
Cw_tap14 tap14 vss {0.15f*wire_scale}
Cw_bn14 bn14 vss {0.15f*wire_scale}
Cw_bp14 bp14 vss {0.15f*wire_scale}
Cw_buf14 buf14 vss {0.15f*wire_scale}
Cw_tap15 tap15 vss {0.15f*wire_scale}
Cw_bn15 bn15 vss {0.15f*wire_scale}
Cw_bp15 bp15 vss {0.15f*wire_scale}
Cw_buf15 buf15 vss {0.15f*wire_scale}
Cw_tap16 tap16 vss {0.15f*wire_scale}
Cw_bn16 bn16 vss {0.15f*wire_scale}
Cw_bp16 bp16 vss {0.15f*wire_scale}
Cw_buf16 buf16 vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}
.ends rx_deskew
