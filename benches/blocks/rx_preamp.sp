Receiver preamp testbench

.include $ROOT/benches/blocks/bench_driver.inc

* Feed each block from its own supply so that its current can be read
Vdd_pre vdd_pre 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Feed the bias references
Iref_pre vdd_bias iref_pre dc 20u
Rref_pre vdd_bias iref_pre 100k
Iref_dac vdd_bias iref_dac dc 20u
Rref_dac vdd_bias iref_dac 100k

* Drive enable and trim code 64 through inverting drivers
Ven en_in 0 dc 0
Xen en_in en vdd_drv 0 drv
Vcode6 c6_in 0 dc 0
Vcode5 c5_in 0 dc {vdd}
Vcode4 c4_in 0 dc {vdd}
Vcode3 c3_in 0 dc {vdd}
Vcode2 c2_in 0 dc {vdd}
Vcode1 c1_in 0 dc {vdd}
Vcode0 c0_in 0 dc {vdd}

* Decode the code into the trim enables as the register does, into inverting drivers
Benn5 enn5_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c5_in)/{vdd}))
Benn4 enn4_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c4_in)/{vdd}))
Benn3 enn3_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c3_in)/{vdd}))
Benn2 enn2_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c2_in)/{vdd}))
Benn1 enn1_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c1_in)/{vdd}))
Benn0 enn0_in 0 V={vdd}*(1-(1-v(c6_in)/{vdd})*(1-v(c0_in)/{vdd}))
Benp5 enp5_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c5_in)/{vdd})))
Benp4 enp4_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c4_in)/{vdd})))
Benp3 enp3_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c3_in)/{vdd})))
Benp2 enp2_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c2_in)/{vdd})))
Benp1 enp1_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c1_in)/{vdd})))
Benp0 enp0_in 0 V={vdd}*(1-(1-(1-v(c6_in)/{vdd}))*(1-(1-v(c0_in)/{vdd})))
Benx enx_in 0 V={vdd}*(1-v(c6_in)/{vdd})
Xenn5 enn5_in enn5 vdd_drv 0 drv
Xenn4 enn4_in enn4 vdd_drv 0 drv
Xenn3 enn3_in enn3 vdd_drv 0 drv
Xenn2 enn2_in enn2 vdd_drv 0 drv
Xenn1 enn1_in enn1 vdd_drv 0 drv
Xenn0 enn0_in enn0 vdd_drv 0 drv
Xenp5 enp5_in enp5 vdd_drv 0 drv
Xenp4 enp4_in enp4 vdd_drv 0 drv
Xenp3 enp3_in enp3 vdd_drv 0 drv
Xenp2 enp2_in enp2 vdd_drv 0 drv
Xenp1 enp1_in enp1 vdd_drv 0 drv
Xenp0 enp0_in enp0 vdd_drv 0 drv
Xenx enx_in enx vdd_drv 0 drv

* Drive the input through a receive coil stand-in, 30 Ohm and 0.5 nH
Vsig sig_p sig_n dc 0 ac 1
Rcoil_p sig_p coil_p 15
Lcoil_p coil_p inp 0.25n
Rcoil_n sig_n coil_n 15
Lcoil_n coil_n inn 0.25n

* Place the blocks
Xpre inp inn en iref_pre itrimp itrimn outp outn vdd_pre 0 rx_preamp
Xdac enn5 enn4 enn3 enn2 enn1 enn0 enp5 enp4 enp3 enp2 enp1 enp0 enx en iref_dac itrimp itrimn vdd_dac 0 rx_trimdac

* Load the outputs with an rx_hyst input pair of up to 24 fins a side (1.4 fF at tt with its Miller share) plus wire
Cload_p outp 0 {1.4f + 0.15f*wire_scale*front_wire_scale}
Cload_n outn 0 {1.4f + 0.15f*wire_scale*front_wire_scale}
Cwire_tp itrimp 0 {0.15f*wire_scale*front_wire_scale}
Cwire_tn itrimn 0 {0.15f*wire_scale*front_wire_scale}
Cwire_enn5 enn5 0 {0.15f*wire_scale}
Cwire_enn4 enn4 0 {0.15f*wire_scale}
Cwire_enn3 enn3 0 {0.15f*wire_scale}
Cwire_enn2 enn2 0 {0.15f*wire_scale}
Cwire_enn1 enn1 0 {0.15f*wire_scale}
Cwire_enn0 enn0 0 {0.15f*wire_scale}
Cwire_enp5 enp5 0 {0.15f*wire_scale}
Cwire_enp4 enp4 0 {0.15f*wire_scale}
Cwire_enp3 enp3 0 {0.15f*wire_scale}
Cwire_enp2 enp2 0 {0.15f*wire_scale}
Cwire_enp1 enp1 0 {0.15f*wire_scale}
Cwire_enp0 enp0 0 {0.15f*wire_scale}
Cwire_enx enx 0 {0.15f*wire_scale}
Cwire_inp inp 0 {0.15f*wire_scale*front_wire_scale}
Cwire_inn inn 0 {0.15f*wire_scale*front_wire_scale}
Cwire_en en 0 {0.15f*wire_scale}

.control
set num_threads=1

* Measure the operating point with en high
echo "preamp: operating point, en high"
op
let cm_out = 1000*(v(outp) + v(outn))/2
let ipre_on = -1e6*i(vdd_pre)
let idac_on = -1e6*i(vdd_dac)
let vcm_in = 1000*(v(inp) + v(inn))/2
let headroom = 1000*(v(xpre.tail) - @n.xpre.ntail[vdssat])

* Measure the differential gain and bandwidth
echo "preamp: ac response"
ac dec 40 1e8 2e11
let gdiff = mag(v(outp) - v(outn))
meas ac gain_lf find gdiff at=1e8
let g3 = gain_lf/sqrt(2)
meas ac f3db when gdiff=g3 fall=1
let bw = f3db/1e9

* Measure the gain at 110 mV of input in both signs against the small-signal gain
echo "preamp: dc transfer to 110 mV"
dc vsig -0.11 0.11 0.11
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
let gain_pos = vout_d[2]/vin_d[2]
let gain_neg = vout_d[0]/vin_d[0]
let gain_110 = min(gain_pos, gain_neg)

* Take en low and measure the idle currents
echo "preamp: operating point, en low"
let vsup = op1.v(vdd_pre)
alter ven dc = $&vsup
op
let ipre_off = -1e6*op2.i(vdd_pre)
let idac_off = -1e6*op2.i(vdd_dac)
let idle_min = 1000*min(op2.v(outp), op2.v(outn))
let itail = op1.ipre_on - ipre_off

* Report
let gain = ac1.gain_lf
let bw = ac1.bw
let cm_out = op1.cm_out
let vcm_in = op1.vcm_in
let ipre_on = op1.ipre_on
let headroom = op1.headroom
let gain_110 = dc1.gain_110
let linearity = gain_110/gain
let idac_on = op1.idac_on
echo "gain = $&gain"
echo "bw_ghz = $&bw"
echo "out_cm_mv = $&cm_out"
echo "in_cm_mv = $&vcm_in"
echo "tail_headroom_mv = $&headroom"
echo "gain_110mv = $&gain_110"
echo "gain_110mv_share = $&linearity"
echo "itail_ua = $&itail"
echo "ipre_ua = $&ipre_on"
echo "idac_ua = $&idac_on"
echo "ipre_idle_ua = $&ipre_off"
echo "idac_idle_ua = $&idac_off"
echo "idle_out_mv = $&idle_min"
.endc
.end
