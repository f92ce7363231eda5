* Receiver offset trim DAC
.subckt rx_trimdac enn5 enn4 enn3 enn2 enn1 enn0 enp5 enp4 enp3 enp2 enp1 enp0 enx en iref itrimp itrimn vdd vss

* bias reference
Nbias iref iref vss vss nmos_lvt l=20n nfin=8 $ same mirror diode as the preamp, so the replica tail matches its tail

* replica gate voltages, the preamp common mode and a step below it
Nref_sink vbp iref vss vss nmos_lvt l=20n nfin=2 $ about 6 uA from the reference
Nref_pd vbp vbp vdd vdd pmos_lvt l=20n nfin=2 $ pmos mirror diode
Nref_src vga vbp vdd vdd pmos_lvt l=20n nfin=4 $ 2:1 copy, half feeds the step resistor
Rshift vga vrep 30k
Nref_rep vrep vrep vss vss nmos_lvt l=20n nfin=2 $ pair replica at the pair's current density
Rstep vga vgb 10k
Nstep vgb iref vss vss nmos_lvt l=20n nfin=2 $ 6 uA sets the step, its drain near 0.42 V at every corner

* quarter-size replica of the preamp pair, split into unit instances to average mismatch
Nrep_tail rtail iref vss vss nmos_lvt l=20n nfin=7 $ quarter of the preamp tail
Nrep_a1 ra vga rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_a2 ra vga rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_a3 ra vga rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_a4 ra vga rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_b1 rb vgb rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_b2 rb vgb rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_b3 rb vgb rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density
Nrep_b4 rb vgb rtail vss nmos_lvt l=20n nfin=1 $ one fin of four, preamp density

* difference of the replica currents, gm times the step
Ndif_b1 rb rb vdd vdd pmos_lvt l=20n nfin=1 $ diode for the low side, two instances to average mismatch
Ndif_b2 rb rb vdd vdd pmos_lvt l=20n nfin=1 $ diode for the low side, two instances to average mismatch
Ndif_m1 ra rb vdd vdd pmos_lvt l=20n nfin=1 $ copies the low-side current onto the high side
Ndif_m2 ra rb vdd vdd pmos_lvt l=20n nfin=1 $ copies the low-side current onto the high side
Ndif_d ra ra vdd vdd pmos_lvt l=20n nfin=2 $ takes the difference, about 10 uA
Ndif_out vbu ra vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 copy into the unit diode
Nunit_d vbu vbu vss vss nmos_lvt l=20n nfin=2 $ unit reference, two units

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 $ minimum inverter, static
Nunit_pass vbu en ug vss nmos_lvt l=20n nfin=1 $ passes the unit bias, only gate charge flows
Nunit_off ug enb vss vss nmos_lvt l=20n nfin=1 $ holds the unit gates at vss when idle

* Sign and magnitude: the register enables the set bits of the itrimn array while
* code6 is high, and the clear bits with one extra unit of the itrimp array while
* it is low, so code 64 carries no current. Every switch gate turns on slowly
* (about 200 ps) through its resistor and off at once through a diode to its
* enable, so at a carry the old switches stop before the new ones conduct even with
* the new enable 50 ps early. A faster or symmetric drive overlaps the two sets and
* sends the DAC toward code 0 or 127 for long enough to flip the comparator.

* extra unit of the itrimp array
Nsrcx dx ug vss vss nmos_lvt l=20n nfin=1 $ one unit
Nswx dx gx itrimp vss nmos_slvt l=20n nfin=1 $ one-unit switch
Rgx enx gx 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastx gx gx enx vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgx gx vss 6f

* bit 0, one unit on each side
Rgn0 enn0 gn0 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn0 gn0 gn0 enn0 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn0 gn0 vss 6f
Rgp0 enp0 gp0 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp0 gp0 gp0 enp0 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp0 gp0 vss 6f
Nsrcn0 dn0 ug vss vss nmos_lvt l=20n nfin=1 $ one unit
Nswn0 dn0 gn0 itrimn vss nmos_slvt l=20n nfin=1 $ one-unit switch
Nsrcp0 dp0 ug vss vss nmos_lvt l=20n nfin=1 $ one unit
Nswp0 dp0 gp0 itrimp vss nmos_slvt l=20n nfin=1 $ one-unit switch

* bit 1, two units on each side
Rgn1 enn1 gn1 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn1 gn1 gn1 enn1 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn1 gn1 vss 6f
Rgp1 enp1 gp1 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp1 gp1 gp1 enp1 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp1 gp1 vss 6f
Nsrcn1 dn1 ug vss vss nmos_lvt l=20n nfin=2 $ two units
Nswn1 dn1 gn1 itrimn vss nmos_slvt l=20n nfin=1 $ two-unit switch
Nsrcp1 dp1 ug vss vss nmos_lvt l=20n nfin=2 $ two units
Nswp1 dp1 gp1 itrimp vss nmos_slvt l=20n nfin=1 $ two-unit switch

* bit 2, four units on each side
Rgn2 enn2 gn2 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn2 gn2 gn2 enn2 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn2 gn2 vss 6f
Rgp2 enp2 gp2 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp2 gp2 gp2 enp2 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp2 gp2 vss 6f
Nsrcn2 dn2 ug vss vss nmos_lvt l=20n nfin=4 $ four units
Nswn2 dn2 gn2 itrimn vss nmos_slvt l=20n nfin=2 $ four-unit switch
Nsrcp2 dp2 ug vss vss nmos_lvt l=20n nfin=4 $ four units
Nswp2 dp2 gp2 itrimp vss nmos_slvt l=20n nfin=2 $ four-unit switch

* bit 3, eight units on each side
Rgn3 enn3 gn3 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn3 gn3 gn3 enn3 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn3 gn3 vss 6f
Rgp3 enp3 gp3 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp3 gp3 gp3 enp3 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp3 gp3 vss 6f
Nsrcn3a dn3 ug vss vss nmos_lvt l=20n nfin=4 $ four units of eight, separate instances average mismatch
Nsrcn3b dn3 ug vss vss nmos_lvt l=20n nfin=4 $ four units of eight, separate instances average mismatch
Nswn3 dn3 gn3 itrimn vss nmos_slvt l=20n nfin=4 $ eight-unit switch
Nsrcp3a dp3 ug vss vss nmos_lvt l=20n nfin=4 $ four units of eight, separate instances average mismatch
Nsrcp3b dp3 ug vss vss nmos_lvt l=20n nfin=4 $ four units of eight, separate instances average mismatch
Nswp3 dp3 gp3 itrimp vss nmos_slvt l=20n nfin=4 $ eight-unit switch

* bit 4, sixteen units on each side
Rgn4 enn4 gn4 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn4 gn4 gn4 enn4 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn4 gn4 vss 6f
Rgp4 enp4 gp4 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp4 gp4 gp4 enp4 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp4 gp4 vss 6f
Nsrcn4a dn4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcn4b dn4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcn4c dn4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcn4d dn4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nswn4 dn4 gn4 itrimn vss nmos_slvt l=20n nfin=8 $ sixteen-unit switch
Nsrcp4a dp4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcp4b dp4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcp4c dp4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nsrcp4d dp4 ug vss vss nmos_lvt l=20n nfin=4 $ four units of sixteen, separate instances average mismatch
Nswp4 dp4 gp4 itrimp vss nmos_slvt l=20n nfin=8 $ sixteen-unit switch

* bit 5, thirty-two units on each side
Rgn5 enn5 gn5 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastn5 gn5 gn5 enn5 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgn5 gn5 vss 6f
Rgp5 enp5 gp5 30k $ slow turn-on, about 200 ps with its 6 fF and the switch gate
Nfastp5 gp5 gp5 enp5 vss nmos_slvt l=20n nfin=1 $ diode to the enable, pulls the gate to about its threshold at once
Cgp5 gp5 vss 6f
Nsrcn5a dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5b dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5c dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5d dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5e dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5f dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5g dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcn5h dn5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nswn5 dn5 gn5 itrimn vss nmos_slvt l=20n nfin=16 $ thirty-two-unit switch
Nsrcp5a dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5b dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5c dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5d dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5e dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5f dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5g dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nsrcp5h dp5 ug vss vss nmos_lvt l=20n nfin=4 $ four units of thirty-two, separate instances average mismatch
Nswp5 dp5 gp5 itrimp vss nmos_slvt l=20n nfin=16 $ thirty-two-unit switch

* wire load
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vga vga vss {0.15f*wire_scale}
Cw_vgb vgb vss {0.15f*wire_scale}
Cw_vrep vrep vss {0.15f*wire_scale}
Cw_rtail rtail vss {0.15f*wire_scale}
Cw_ra ra vss {0.15f*wire_scale}
Cw_rb rb vss {0.15f*wire_scale}
Cw_vbu vbu vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_ug ug vss {0.15f*wire_scale}
Cw_dn0 dn0 vss {0.15f*wire_scale}
Cw_dp0 dp0 vss {0.15f*wire_scale}
Cw_dn1 dn1 vss {0.15f*wire_scale}
Cw_dp1 dp1 vss {0.15f*wire_scale}
Cw_dn2 dn2 vss {0.15f*wire_scale}
Cw_dp2 dp2 vss {0.15f*wire_scale}
Cw_dn3 dn3 vss {0.15f*wire_scale}
Cw_dp3 dp3 vss {0.15f*wire_scale}
Cw_dn4 dn4 vss {0.15f*wire_scale}
Cw_dp4 dp4 vss {0.15f*wire_scale}
Cw_dn5 dn5 vss {0.15f*wire_scale}
Cw_dp5 dp5 vss {0.15f*wire_scale}
Cw_dx dx vss {0.15f*wire_scale}
Cw_gn0 gn0 vss {0.15f*wire_scale}
Cw_gp0 gp0 vss {0.15f*wire_scale}
Cw_gn1 gn1 vss {0.15f*wire_scale}
Cw_gp1 gp1 vss {0.15f*wire_scale}
Cw_gn2 gn2 vss {0.15f*wire_scale}
Cw_gp2 gp2 vss {0.15f*wire_scale}
Cw_gn3 gn3 vss {0.15f*wire_scale}
Cw_gp3 gp3 vss {0.15f*wire_scale}
Cw_gn4 gn4 vss {0.15f*wire_scale}
Cw_gp4 gp4 vss {0.15f*wire_scale}
Cw_gn5 gn5 vss {0.15f*wire_scale}
Cw_gp5 gp5 vss {0.15f*wire_scale}
Cw_gx gx vss {0.15f*wire_scale}
.ends
