* Receiver preamp
.subckt rx_preamp inp inn en iref itrimp itrimn outp outn vdd vss
* Junctions from the fin count: 27 nm by 40 nm of diffusion a fin, the merged region's perimeter

* bias reference and common-mode level
* The reference current itself drops across Rref_shift, so the iref pin is the common-mode
* reference for the inputs. No mirror sits between iref and the shift, which keeps the spread of
* the tail's headroom to the threshold offsets of Nbias and the pair.
Rref_shift iref biasg 8.75k $ 0.175 V at 20 uA, the tail's drain this far above the bias diode's source
Nbias biasg biasg vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n m=8 $ 2.5 uA a fin, the tail's and the pair's density, so the pair's vgs matches it
Cref iref vss 20f $ holds the common mode against the inputs' coupling

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ minimum inverter, static
Ntail_pass biasg en tailg vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ passes the 0.3 V bias, only gate charge flows
Ntail_off tailg enb vss vss nmos_lvt l=20n nfin=1 asej=1.08f adej=1.08f psej=134n pdej=134n $ holds the tail gate at vss when idle

* input pair and tail
* The gain is the pair's gm/Id times the loads' drop, which the output common mode fixes at about
* 0.16 V, so gain 3 needs about 19 per volt and leaves no room for source degeneration. The
* bandwidth comes from current instead, about 210 uA a side into 760 Ohm. Each group is one
* device with m, which the offset bench expands into its instances.
Ntail tail tailg vss vss nmos_lvt l=20n nfin=20 asej=21.6f adej=21.6f psej=1160n pdej=1160n m=8 $ 20x mirror in eight parts, about 415 uA with 0.18 V across it
Npair_p outn inp tail vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=20 $ 2.6 uA a fin, gm about 4 mS, in twenty parts against offset
Npair_n outp inn tail vss nmos_lvt l=20n nfin=4 asej=4.32f adej=4.32f psej=296n pdej=296n m=20 $ matches Npair_p

* loads, the trim current enters at the taps (itrimp, itrimn)
* The taps sit close to vdd because the DAC switches' drains load them, and a low tap resistance
* keeps that capacitance out of the output pole. The DAC unit is sized up to match.
Rtop_p vdd itrimp 287 $ sets the trim step with the DAC unit, 22.8 uA times 287 Ohm over the gain
Rbot_p itrimp outp 473 $ 760 Ohm in all, 0.16 V at 208 uA keeps the output common mode
Rtop_n vdd itrimn 287 $ matches Rtop_p
Rbot_n itrimn outn 473 $ matches Rbot_p

* input bias
Rbias_p inp iref 10k
Rbias_n inn iref 10k

* wire load
Cw_biasg biasg vss {0.15f*wire_scale*front_wire_scale}
Cw_enb enb vss {0.15f*wire_scale*front_wire_scale}
Cw_tailg tailg vss {0.15f*wire_scale*front_wire_scale}
Cw_tail tail vss {0.15f*wire_scale*front_wire_scale}
.ends
