Receiver front end and hysteresis comparator testbench

* A 1 TOhm shunt on every node keeps the operating point from diverging (NaN) at some
* corners when the input starts away from zero.
.option rshunt=1e12

.include $ROOT/benches/blocks/bench_driver.inc

* Stage 1 holds code 64, sweeps the input at dc for the trips, then sweeps the trim
* code in time. Stage 2 holds the midpoint code m6..m0, sweeps the input again at dc
* for the residual offset, then sends pulses and finally takes en low.
.param sw=1 pul=0 ten=20n vs={sw*vdd}
.param m6=1 m5=0 m4=0 m3=0 m2=0 m1=0 m0=0

* Feed each block from its own supply so that its current can be read
Vdd_pre vdd_pre 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_hys vdd_hys 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Feed the bias references
Iref_pre vdd_bias iref_pre dc 20u
Rref_pre vdd_bias iref_pre 100k
Iref_dac vdd_bias iref_dac dc 20u
Rref_dac vdd_bias iref_dac 100k
Iref_hys vdd_bias iref_hys dc 20u
Rref_hys vdd_bias iref_hys 100k

* Drive enable and hysteresis code 00 through inverting drivers
Ven en_in 0 pwl(0 0 {ten} 0 {ten+10p} {vdd})
Vhys1 hys1_in 0 dc {vdd}
Vhys0 hys0_in 0 dc {vdd}
Xen en_in en vdd_drv 0 drv
Xhys1 hys1_in hys1 vdd_drv 0 drv
Xhys0 hys0_in hys0 vdd_drv 0 drv

* Sweep the trim code (inverted for the drivers) from 64 up to 80 and down to 48 in
* 250 ps steps from 1 ns, every bit of a step switching at once as from a register.
Vsweep6 code6_sweep 0 pwl(0 0 9.25n 0 9.26n {vs})
Vsweep5 code5_sweep 0 pwl(0 {vs} 9.25n {vs} 9.26n 0)
Vsweep4 code4_sweep 0 pwl(0 {vs} 5n {vs} 5.01n 0 5.25n 0 5.26n {vs} 9.25n {vs} 9.26n 0)
Vsweep3 code3_sweep 0 pwl(0 {vs} 3n {vs} 3.01n 0 5n 0 5.01n {vs} 5.25n {vs} 5.26n 0
+ 7.25n 0 7.26n {vs} 9.25n {vs} 9.26n 0 11.25n 0 11.26n {vs})
Vsweep2 code2_sweep 0 pwl(0 {vs} 2n {vs} 2.01n 0 3n 0 3.01n {vs} 4n {vs} 4.01n 0 5n 0 5.01n {vs}
+ 5.25n {vs} 5.26n 0 6.25n 0 6.26n {vs} 7.25n {vs} 7.26n 0 8.25n 0 8.26n {vs} 9.25n {vs} 9.26n 0
+ 10.25n 0 10.26n {vs} 11.25n {vs} 11.26n 0 12.25n 0 12.26n {vs})
Vsweep1 code1_sweep 0 pwl(0 {vs} 1.5n {vs} 1.51n 0 2n 0 2.01n {vs} 2.5n {vs} 2.51n 0
+ 3n 0 3.01n {vs} 3.5n {vs} 3.51n 0 4n 0 4.01n {vs} 4.5n {vs} 4.51n 0 5n 0 5.01n {vs}
+ 5.25n {vs} 5.26n 0 5.75n 0 5.76n {vs} 6.25n {vs} 6.26n 0 6.75n 0 6.76n {vs} 7.25n {vs} 7.26n 0
+ 7.75n 0 7.76n {vs} 8.25n {vs} 8.26n 0 8.75n 0 8.76n {vs} 9.25n {vs} 9.26n 0 9.75n 0 9.76n {vs}
+ 10.25n {vs} 10.26n 0 10.75n 0 10.76n {vs} 11.25n {vs} 11.26n 0 11.75n 0 11.76n {vs}
+ 12.25n {vs} 12.26n 0 12.75n 0 12.76n {vs})
Vsweep0 code0_sweep 0 pwl(0 {vs} 1.25n {vs} 1.26n 0 1.5n 0 1.51n {vs} 1.75n {vs} 1.76n 0
+ 2n 0 2.01n {vs} 2.25n {vs} 2.26n 0 2.5n 0 2.51n {vs} 2.75n {vs} 2.76n 0 3n 0 3.01n {vs}
+ 3.25n {vs} 3.26n 0 3.5n 0 3.51n {vs} 3.75n {vs} 3.76n 0 4n 0 4.01n {vs} 4.25n {vs} 4.26n 0
+ 4.5n 0 4.51n {vs} 4.75n {vs} 4.76n 0 5n 0 5.01n {vs} 5.25n {vs} 5.26n 0 5.5n 0 5.51n {vs}
+ 5.75n {vs} 5.76n 0 6n 0 6.01n {vs} 6.25n {vs} 6.26n 0 6.5n 0 6.51n {vs} 6.75n {vs} 6.76n 0
+ 7n 0 7.01n {vs} 7.25n {vs} 7.26n 0 7.5n 0 7.51n {vs} 7.75n {vs} 7.76n 0 8n 0 8.01n {vs}
+ 8.25n {vs} 8.26n 0 8.5n 0 8.51n {vs} 8.75n {vs} 8.76n 0 9n 0 9.01n {vs} 9.25n {vs} 9.26n 0
+ 9.5n 0 9.51n {vs} 9.75n {vs} 9.76n 0 10n 0 10.01n {vs} 10.25n {vs} 10.26n 0 10.5n 0 10.51n {vs}
+ 10.75n {vs} 10.76n 0 11n 0 11.01n {vs} 11.25n {vs} 11.26n 0 11.5n 0 11.51n {vs}
+ 11.75n {vs} 11.76n 0 12n 0 12.01n {vs} 12.25n {vs} 12.26n 0 12.5n 0 12.51n {vs}
+ 12.75n {vs} 12.76n 0 13n 0 13.01n {vs})

* Hold the trim code at the midpoint in stage 2
Vhold6 code6_in code6_sweep dc {(1-sw)*vdd*(1-m6)}
Vhold5 code5_in code5_sweep dc {(1-sw)*vdd*(1-m5)}
Vhold4 code4_in code4_sweep dc {(1-sw)*vdd*(1-m4)}
Vhold3 code3_in code3_sweep dc {(1-sw)*vdd*(1-m3)}
Vhold2 code2_in code2_sweep dc {(1-sw)*vdd*(1-m2)}
Vhold1 code1_in code1_sweep dc {(1-sw)*vdd*(1-m1)}
Vhold0 code0_in code0_sweep dc {(1-sw)*vdd*(1-m0)}

* Decode the code into the trim enables as the register does, into inverting drivers
Benn5 enn5_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code5_in)/{vdd}))
Benn4 enn4_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code4_in)/{vdd}))
Benn3 enn3_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code3_in)/{vdd}))
Benn2 enn2_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code2_in)/{vdd}))
Benn1 enn1_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code1_in)/{vdd}))
Benn0 enn0_in 0 V={vdd}*(1-(1-v(code6_in)/{vdd})*(1-v(code0_in)/{vdd}))
Benp5 enp5_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code5_in)/{vdd})))
Benp4 enp4_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code4_in)/{vdd})))
Benp3 enp3_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code3_in)/{vdd})))
Benp2 enp2_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code2_in)/{vdd})))
Benp1 enp1_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code1_in)/{vdd})))
Benp0 enp0_in 0 V={vdd}*(1-(1-(1-v(code6_in)/{vdd}))*(1-(1-v(code0_in)/{vdd})))
Benx enx_in 0 V={vdd}*(1-v(code6_in)/{vdd})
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

* Set q low with a -60 mV pulse at 0.3 ns. In stage 2, from 1 ns, send alternating
* pulses of 30 ps FWHM every 3 UI, eight of 120 mV and eight of 250 mV, each followed
* 150 ps later by an excursion of 9% of the pulse back toward the old level (ring and neighbour).
Vin sig_p sig_mid pwl(0 0 0.3n 0 0.4n -0.06 0.5n -0.06 0.6n 0)
Bpulse sig_mid sig_n V = {pul*((time < 1n) || (time >= 7n) ? 0 :
+ (1 - 2*(floor((time-1n)/375p) - 2*floor((time-1n)/750p)))
+ * ((floor((time-1n)/375p) < 8 ? 0.12 : 0.25)
+ * exp(-pow((time - 1n - 375p*floor((time-1n)/375p) - 187.5p)/18p, 2))
+ - 0.09*(floor((time-1n)/375p) < 8 ? 0.12 : 0.25)
+ * exp(-pow((time - 1n - 375p*floor((time-1n)/375p) - 337.5p)/18p, 2))))}

* Drive the input through a receive coil stand-in, 30 Ohm and 0.5 nH
Rcoil_p sig_p coil_p 15
Lcoil_p coil_p inp 0.25n
Rcoil_n sig_n coil_n 15
Lcoil_n coil_n inn 0.25n

* Place the blocks
Xpre inp inn en iref_pre itrimp itrimn outp outn vdd_pre 0 rx_preamp
Xdac enn5 enn4 enn3 enn2 enn1 enn0 enp5 enp4 enp3 enp2 enp1 enp0 enx en iref_dac itrimp itrimn vdd_dac 0 rx_trimdac
Xhys outp outn en iref_hys hys1 hys0 q qb vdd_hys 0 rx_hyst

* Load the nets between blocks with wire, and q and qb with the data path input (1 fF)
Cwire_op outp 0 {0.15f*wire_scale*front_wire_scale}
Cwire_on outn 0 {0.15f*wire_scale*front_wire_scale}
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
Cload_q q 0 1f
Cload_qb qb 0 1f

.control
set num_threads=1

foreach stage 1 2
  if $stage = 2
    echo "hyst: stage 2, code held at $code_mid"
    alterparam sw=0
    alterparam pul=1
    alterparam ten=7.1n
    alterparam m6=$m6
    alterparam m5=$m5
    alterparam m4=$m4
    alterparam m3=$m3
    alterparam m2=$m2
    alterparam m1=$m1
    alterparam m0=$m0
    reset
  end

  * Find the trips with a dc sweep of the input up from -50 mV and down from +50 mV
  echo "hyst: stage $stage, dc trips"
  dc vin -0.05 0.05 0.25m
  let half = v(vdd_hys)[0]/2
  let n = length(v(q))
  let trip_up = 999
  let i = 1
  while i < n
    if trip_up = 999
      if v(q)[i] > half
        if v(q)[i-1] <= half
          let trip_up = 1000*(v(inp)[i] - v(inn)[i])
        end
      end
    end
    let i = i + 1
  end
  set trip_up_$stage = "$&trip_up"
  dc vin 0.05 -0.05 -0.25m
  let half = v(vdd_hys)[0]/2
  let n = length(v(q))
  let trip_dn = -999
  let i = 1
  while i < n
    if trip_dn = -999
      if v(q)[i] < half
        if v(q)[i-1] >= half
          let trip_dn = 1000*(v(inp)[i] - v(inn)[i])
        end
      end
    end
    let i = i + 1
  end
  set trip_dn_$stage = "$&trip_dn"

  * Run the code sweep in stage 1, the pulses and idle in stage 2
  echo "hyst: stage $stage, transient"
  if $stage = 1
    tran 0.5p 13.3n
  else
    tran 0.5p 8.2n
  end

  * List every crossing of q through half supply
  let half = v(vdd_hys)[0]/2
  let n = length(time)
  let above = v(q) gt half
  let edge = above[1,n-1] - above[0,n-2]
  let ct = vector(200)*0
  let cd = vector(200)*0
  let nc = 0
  let i = 0
  let m = n - 1
  while i < m
    if edge[i] ne 0
      if nc < 200
        let t0 = time[i]
        let t1 = time[i+1]
        let q0 = v(q)[i]
        let q1 = v(q)[i+1]
        let ct[nc] = t0 + (half - q0)*(t1 - t0)/(q1 - q0)
        let cd[nc] = edge[i]
      end
      let nc = nc + 1
    end
    let i = i + 1
  end

  if $stage = 1
    * Take the code in force at the first rise going up and the first fall going down
    let code_up = -1
    let code_dn = -1
    let k = 0
    while k < nc
      if ct[k] > 1n
        if ct[k] < 5n
          if cd[k] > 0
            if code_up = -1
              let code_up = 64 + floor((ct[k] - 1n)/250p)
            end
          end
        end
        if ct[k] > 5n
          if cd[k] < 0
            if code_dn = -1
              let code_dn = 80 - floor((ct[k] - 5n)/250p)
            end
          end
        end
      end
      let k = k + 1
    end
    let code_mid = floor((code_up + code_dn)/2 + 0.5)
    if code_up < 0
      let code_mid = 64
    end
    if code_dn < 0
      let code_mid = 64
    end
    set code_up = "$&code_up"
    set code_dn = "$&code_dn"
    set code_mid = "$&code_mid"
    let c = code_mid
    let b = floor(c/64)
    set m6 = "$&b"
    let b = floor(c/32) - 2*floor(c/64)
    set m5 = "$&b"
    let b = floor(c/16) - 2*floor(c/32)
    set m4 = "$&b"
    let b = floor(c/8) - 2*floor(c/16)
    set m3 = "$&b"
    let b = floor(c/4) - 2*floor(c/8)
    set m2 = "$&b"
    let b = floor(c/2) - 2*floor(c/4)
    set m1 = "$&b"
    let b = c - 2*floor(c/2)
    set m0 = "$&b"
  else
    * Match each pulse peak with an edge of its sign within -50 to +150 ps
    let delay = vector(16)*0
    let missed = 0
    let matched = 0
    let p = 0
    while p < 16
      let tpk = 1n + 187.5p + p*375p
      let dir = 1 - 2*(p - 2*floor(p/2))
      let found = 0
      let k = 0
      while k < nc
        if found = 0
          if ct[k] > tpk - 50p
            if ct[k] < tpk + 150p
              if cd[k] = dir
                let delay[p] = 1e12*(ct[k] - tpk)
                let found = 1
              end
            end
          end
        end
        let k = k + 1
      end
      if found = 0
        let missed = missed + 1
      end
      let matched = matched + found
      let p = p + 1
    end

    * Count every other crossing in the pulse train as a false flip
    let ntrain = 0
    let k = 0
    while k < nc
      if ct[k] > 1n
        if ct[k] < 7.05n
          let ntrain = ntrain + 1
        end
      end
      let k = k + 1
    end
    let false_flips = ntrain - matched

    let dsmall = delay[0,7]
    let dlarge = delay[8,15]
    let dsmall_rise = (delay[0] + delay[2] + delay[4] + delay[6])/4
    let dsmall_fall = (delay[1] + delay[3] + delay[5] + delay[7])/4
    let dlarge_rise = (delay[8] + delay[10] + delay[12] + delay[14])/4
    let dlarge_fall = (delay[9] + delay[11] + delay[13] + delay[15])/4
    let spread = max(vecmax(dsmall), vecmax(dlarge)) - min(vecmin(dsmall), vecmin(dlarge))
    if missed > 0
      let spread = 999
    end

    * Average the supply currents: static with en high, over the pulses, and idle
    meas tran ipre_static avg i(vdd_pre) from=0.75n to=0.95n
    meas tran idac_static avg i(vdd_dac) from=0.75n to=0.95n
    meas tran ihys_static avg i(vdd_hys) from=0.75n to=0.95n
    meas tran ibias_static avg i(vdd_bias) from=0.75n to=0.95n
    meas tran ipre_pulses avg i(vdd_pre) from=1n to=7n
    meas tran idac_pulses avg i(vdd_dac) from=1n to=7n
    meas tran ihys_pulses avg i(vdd_hys) from=1n to=7n
    meas tran ipre_idle avg i(vdd_pre) from=7.6n to=8.1n
    meas tran idac_idle avg i(vdd_dac) from=7.6n to=8.1n
    meas tran ihys_idle avg i(vdd_hys) from=7.6n to=8.1n
    meas tran q_idle find v(q) at=8.1n
    meas tran qb_idle find v(qb) at=8.1n
    let vsup = 2*half
    let p_rx = -1e6*vsup*(ipre_pulses + idac_pulses + ihys_pulses)
    let e_bit = p_rx*1e-6/8e9*1e12
  end
end

* Report hysteresis, residual offset and margins (22.5 mV largest excursion, 120 mV smallest pulse)
let hys = ($trip_up_1 - ($trip_dn_1))/2
let residual = ($trip_up_2 + ($trip_dn_2))/2
let hys_mid = ($trip_up_2 - ($trip_dn_2))/2
let hmin = min($trip_up_2, -($trip_dn_2))
let hmax = max($trip_up_2, -($trip_dn_2))
let margin_xtalk = hmin - 22.5
let margin_xtalk_limit = hys_mid - 22.5 - 8
let margin_pulse = 120 - hmax
let i_pre = -1e6*ipre_static
let i_dac = -1e6*idac_static
let i_hys = -1e6*ihys_static
let i_bias = -1e6*ibias_static
let i_pre_idle = -1e6*ipre_idle
let i_dac_idle = -1e6*idac_idle
let i_hys_idle = -1e6*ihys_idle
let i_hys_pulses = -1e6*ihys_pulses
let q_idle_mv = 1000*q_idle
let qb_idle_mv = 1000*qb_idle

echo "trip_up_mv = $trip_up_1"
echo "trip_dn_mv = $trip_dn_1"
echo "hys_mv = $&hys"
echo "code_up = $code_up"
echo "code_dn = $code_dn"
echo "code_mid = $code_mid"
echo "trip_up_mid_mv = $trip_up_2"
echo "trip_dn_mid_mv = $trip_dn_2"
echo "residual_mv = $&residual"
echo "hys_mid_mv = $&hys_mid"
echo "margin_xtalk_mv = $&margin_xtalk"
echo "margin_xtalk_8mv_offset_mv = $&margin_xtalk_limit"
echo "margin_pulse_mv = $&margin_pulse"
echo "delay_small_rise_ps = $&dsmall_rise"
echo "delay_small_fall_ps = $&dsmall_fall"
echo "delay_large_rise_ps = $&dlarge_rise"
echo "delay_large_fall_ps = $&dlarge_fall"
echo "delay_spread_ps = $&spread"
echo "missed = $&missed"
echo "false_flips = $&false_flips"
echo "ipre_ua = $&i_pre"
echo "idac_ua = $&i_dac"
echo "ihys_ua = $&i_hys"
echo "ihys_pulses_ua = $&i_hys_pulses"
echo "ibias_ua = $&i_bias"
echo "ipre_idle_ua = $&i_pre_idle"
echo "idac_idle_ua = $&i_dac_idle"
echo "ihys_idle_ua = $&i_hys_idle"
echo "q_idle_mv = $&q_idle_mv"
echo "qb_idle_mv = $&qb_idle_mv"
echo "p_rx_uw = $&p_rx"
echo "e_bit_pj = $&e_bit"
.endc
.end
