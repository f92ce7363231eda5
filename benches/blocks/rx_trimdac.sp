Receiver trim DAC testbench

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

* Drive enable and the trim code through inverting drivers, code 64 to start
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

* Short the input through a receive coil stand-in, 30 Ohm and 0.5 nH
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

* Measure the gain at code 64 to refer the output offset to the input
echo "trimdac: preamp gain at code 64"
ac lin 1 1e8 1e8
let gain_64 = mag(v(outp) - v(outn))
set gain = "$&gain_64"
echo "gain = $gain"
op
set vsup = "$&v(vdd_pre)"
let idac_bias = -1e6*i(vdd_dac)
set idac_bias = "$&idac_bias"

* Sweep the code with the input shorted by the coil
foreach code 0 32 63 64 65 96 127
  let c = $code
  let b6 = floor(c/64)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let vsup = $vsup
  let x6 = (1 - b6)*vsup
  let x5 = (1 - b5)*vsup
  let x4 = (1 - b4)*vsup
  let x3 = (1 - b3)*vsup
  let x2 = (1 - b2)*vsup
  let x1 = (1 - b1)*vsup
  let x0 = (1 - b0)*vsup
  alter vcode6 dc = $&x6
  alter vcode5 dc = $&x5
  alter vcode4 dc = $&x4
  alter vcode3 dc = $&x3
  alter vcode2 dc = $&x2
  alter vcode1 dc = $&x1
  alter vcode0 dc = $&x0
  op
  let offset = 1000*(v(outp) - v(outn))/$gain
  let ipre = -1e6*i(vdd_pre)
  echo "trimdac: code $code done"
  set off_$code = "$&offset"
  set ipre_$code = "$&ipre"
end

* Report
let step_mv = ($off_96 - $off_32)/64
let step_zero_mv = ($off_65 - $off_63)/2
echo "offset_code0_mv = $off_0"
echo "offset_code32_mv = $off_32"
echo "offset_code63_mv = $off_63"
echo "offset_code64_mv = $off_64"
echo "offset_code65_mv = $off_65"
echo "offset_code96_mv = $off_96"
echo "offset_code127_mv = $off_127"
echo "step_mv = $&step_mv"
echo "step_at_zero_mv = $&step_zero_mv"
echo "range_lo_mv = $off_0"
echo "range_hi_mv = $off_127"
let itrim_lo = $ipre_0 - $ipre_64
let itrim_hi = $ipre_127 - $ipre_64
echo "idac_bias_ua = $idac_bias"
echo "itrim_code0_ua = $&itrim_lo"
echo "itrim_code127_ua = $&itrim_hi"
.endc
.end
