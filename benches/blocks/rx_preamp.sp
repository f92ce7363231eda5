Receiver preamp testbench

* Digital input driver
.subckt drv in out vdd vss
Ndrv_p out in vdd vdd pmos_lvt l=20n nfin=4
Ndrv_n out in vss vss nmos_lvt l=20n nfin=4
.ends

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
Xc6 c6_in code6 vdd_drv 0 drv
Xc5 c5_in code5 vdd_drv 0 drv
Xc4 c4_in code4 vdd_drv 0 drv
Xc3 c3_in code3 vdd_drv 0 drv
Xc2 c2_in code2 vdd_drv 0 drv
Xc1 c1_in code1 vdd_drv 0 drv
Xc0 c0_in code0 vdd_drv 0 drv

* Drive the input through a receive coil stand-in, 30 Ohm and 0.5 nH
Vsig sig_p sig_n dc 0 ac 1
Rcoil_p sig_p coil_p 15
Lcoil_p coil_p inp 0.25n
Rcoil_n sig_n coil_n 15
Lcoil_n coil_n inn 0.25n

* Place the blocks
Xpre inp inn en iref_pre itrimp itrimn outp outn vdd_pre 0 rx_preamp
Xdac code6 code5 code4 code3 code2 code1 code0 en iref_dac itrimp itrimn vdd_dac 0 rx_trimdac

* Load the outputs with the rx_hyst input (0.45 fF a side at tt) plus wire
Cload_p outp 0 {0.45f + 0.15f*wire_scale}
Cload_n outn 0 {0.45f + 0.15f*wire_scale}
Cwire_tp itrimp 0 {0.15f*wire_scale}
Cwire_tn itrimn 0 {0.15f*wire_scale}

.control
set num_threads=1

* Measure the operating point with en high
echo "preamp: operating point, en high"
op
let cm_out = 1000*(v(outp) + v(outn))/2
let ipre_on = -1e6*i(vdd_pre)
let idac_on = -1e6*i(vdd_dac)
let vcm_in = 1000*(v(inp) + v(inn))/2

* Measure the differential gain and bandwidth
echo "preamp: ac response"
ac dec 40 1e8 2e11
let gdiff = mag(v(outp) - v(outn))
meas ac gain_lf find gdiff at=1e8
let g3 = gain_lf/sqrt(2)
meas ac f3db when gdiff=g3 fall=1
let bw = f3db/1e9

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
let idac_on = op1.idac_on
echo "gain = $&gain"
echo "bw_ghz = $&bw"
echo "out_cm_mv = $&cm_out"
echo "in_cm_mv = $&vcm_in"
echo "itail_ua = $&itail"
echo "ipre_ua = $&ipre_on"
echo "idac_ua = $&idac_on"
echo "ipre_idle_ua = $&ipre_off"
echo "idac_idle_ua = $&idac_off"
echo "idle_out_mv = $&idle_min"
.endc
.end
