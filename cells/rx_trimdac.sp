* Receiver offset trim DAC
.subckt rx_trimdac enn5 enn4 enn3 enn2 enn1 enn0 enp5 enp4 enp3 enp2 enp1 enp0 enx en iref itrimp itrimn vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* bias reference
* The unit is a fixed share of iref, so the input-referred step follows the preamp's 1/gm over the
* corners (about 1.9 mV at ff_cold to 2.5 mV at ss_hot). Every source, the reference diode
* included, carries 0.2 V on its source resistor, which cuts the current error of a threshold
* offset by about four, so one instance serves each bit. A unit taken as the difference of two
* replica currents moved by 30% sigma under mismatch.
Nbias iref iref sbias vss nmos_lvt l=20n nfin=7 asej=7.56f adej=7.56f psej=458n pdej=458n $ 20 uA at the array's 2.9 uA a fin
Rbias sbias vss 10k $ 0.2 V, the unit's 8.75k scaled from eight fins to seven

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nunit_pass iref enb ug vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ passes the 0.5 V bias, only gate charge flows
Nunit_off ug enb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ holds the source gates at vss when idle

* One array serves both signs. The register enables the set bits toward itrimn while code6 is
* high, and the clear bits with the extra unit toward itrimp while it is low, so code 64 carries
* no current and both signs see the same sources. Every switch gate turns on slowly (about
* 200 ps) through its resistor and off at once through a diode to its enable, so at a carry the
* old switches stop before the new ones conduct even with the new enable 50 ps early. A faster or
* symmetric drive overlaps the two sets and sends the DAC toward code 0 or 127 for long enough to
* flip the comparator.

* Every switch carries at most about 15 uA a fin. A denser switch pulls its source node down
* far enough to push the source device out of saturation, which shortens its bit.

* extra unit toward itrimp
Nsrcx dx ug sx vss nmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ one unit, 22.8 uA
Rsrcx sx vss 8.75k $ 0.2 V
Nswx dx gx itrimp vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ one-unit switch
Rgx enx gx 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastx gx gx enx vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgx gx vss 6f

* bit 0, one unit
Rgn0 enn0 gn0 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn0 gn0 gn0 enn0 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn0 gn0 vss 6f
Rgp0 enp0 gp0 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp0 gp0 gp0 enp0 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp0 gp0 vss 6f
Nsrc0 d0 ug s0 vss nmos_lvt l=20n nfin=8 asej=8.64f adej=8.64f psej=512n pdej=512n $ one unit
Rsrc0 s0 vss 8.75k $ 0.2 V
Nswn0 d0 gn0 itrimn vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ one-unit switch toward itrimn
Nswp0 d0 gp0 itrimp vss nmos_slvt l=20n nfin=2 asej=2.16f adej=2.16f psej=188n pdej=188n $ one-unit switch toward itrimp

* bit 1, two units
Rgn1 enn1 gn1 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn1 gn1 gn1 enn1 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn1 gn1 vss 6f
Rgp1 enp1 gp1 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp1 gp1 gp1 enp1 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp1 gp1 vss 6f
Nsrc1 d1 ug s1 vss nmos_lvt l=20n nfin=16 asej=17.28f adej=17.28f psej=944n pdej=944n $ two units
Rsrc1 s1 vss 4.375k $ 0.2 V
Nswn1 d1 gn1 itrimn vss nmos_slvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ two-unit switch toward itrimn
Nswp1 d1 gp1 itrimp vss nmos_slvt l=20n nfin=3 asej=3.24f adej=3.24f psej=242n pdej=242n $ two-unit switch toward itrimp

* bit 2, four units
Rgn2 enn2 gn2 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn2 gn2 gn2 enn2 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn2 gn2 vss 6f
Rgp2 enp2 gp2 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp2 gp2 gp2 enp2 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp2 gp2 vss 6f
Nsrc2 d2 ug s2 vss nmos_lvt l=20n nfin=32 asej=34.56f adej=34.56f psej=1808n pdej=1808n $ four units
Rsrc2 s2 vss 2.1875k $ 0.2 V
Nswn2 d2 gn2 itrimn vss nmos_slvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ four-unit switch toward itrimn
Nswp2 d2 gp2 itrimp vss nmos_slvt l=20n nfin=6 asej=6.48f adej=6.48f psej=404n pdej=404n $ four-unit switch toward itrimp

* bit 3, eight units
Rgn3 enn3 gn3 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn3 gn3 gn3 enn3 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn3 gn3 vss 6f
Rgp3 enp3 gp3 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp3 gp3 gp3 enp3 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp3 gp3 vss 6f
Nsrc3 d3 ug s3 vss nmos_lvt l=20n nfin=64 asej=69.12f adej=69.12f psej=3536n pdej=3536n $ eight units
Rsrc3 s3 vss 1.09375k $ 0.2 V
Nswn3 d3 gn3 itrimn vss nmos_slvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ eight-unit switch toward itrimn
Nswp3 d3 gp3 itrimp vss nmos_slvt l=20n nfin=12 asej=12.96f adej=12.96f psej=728n pdej=728n $ eight-unit switch toward itrimp

* bit 4, sixteen units
Rgn4 enn4 gn4 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn4 gn4 gn4 enn4 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn4 gn4 vss 6f
Rgp4 enp4 gp4 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp4 gp4 gp4 enp4 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp4 gp4 vss 6f
Nsrc4 d4 ug s4 vss nmos_lvt l=20n nfin=128 asej=138.24f adej=138.24f psej=6992n pdej=6992n $ sixteen units
Rsrc4 s4 vss 546.875 $ 0.2 V
Nswn4 d4 gn4 itrimn vss nmos_slvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ sixteen-unit switch toward itrimn
Nswp4 d4 gp4 itrimp vss nmos_slvt l=20n nfin=24 asej=25.92f adej=25.92f psej=1376n pdej=1376n $ sixteen-unit switch toward itrimp

* bit 5, thirty-two units
Rgn5 enn5 gn5 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn5 gn5 gn5 enn5 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgn5 gn5 vss 6f
Rgp5 enp5 gp5 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp5 gp5 gp5 enp5 vss nmos_slvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ diode to the enable, pulls the gate to about its threshold at once
Cgp5 gp5 vss 6f
Nsrc5 d5 ug s5 vss nmos_lvt l=20n nfin=256 asej=276.48f adej=276.48f psej=13.904u pdej=13.904u $ thirty-two units
Rsrc5 s5 vss 273.4375 $ 0.2 V
Nswn5 d5 gn5 itrimn vss nmos_slvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ thirty-two-unit switch toward itrimn
Nswp5 d5 gp5 itrimp vss nmos_slvt l=20n nfin=48 asej=51.84f adej=51.84f psej=2672n pdej=2672n $ thirty-two-unit switch toward itrimp

* wire load
Cw_sbias sbias vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_ug ug vss {0.15f*wire_scale}
Cw_sx sx vss {0.15f*wire_scale}
Cw_dx dx vss {0.15f*wire_scale}
Cw_gx gx vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_gn0 gn0 vss {0.15f*wire_scale}
Cw_gp0 gp0 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_gn1 gn1 vss {0.15f*wire_scale}
Cw_gp1 gp1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_gn2 gn2 vss {0.15f*wire_scale}
Cw_gp2 gp2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_gn3 gn3 vss {0.15f*wire_scale}
Cw_gp3 gp3 vss {0.15f*wire_scale}
Cw_s4 s4 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_gn4 gn4 vss {0.15f*wire_scale}
Cw_gp4 gp4 vss {0.15f*wire_scale}
Cw_s5 s5 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_gn5 gn5 vss {0.15f*wire_scale}
Cw_gp5 gp5 vss {0.15f*wire_scale}
.ends
