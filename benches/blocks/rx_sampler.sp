Receive sampler testbench

.include $ROOT/benches/blocks/bench_driver.inc

* Stimulus settings, search times in ps at the source
.param d_pol=1 d_t1=3000 d_t2=4000 tunit=1p bits_on=0
.param step_level={(1-bits_on)*vdd} pattern_level={bits_on*vdd}

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* Clock, ck rising near 138 ps and every 250 ps after
vck src_ck 0 pulse({vdd} 0 120p 10p 10p 115p 250p)
vckb src_ckb 0 pulse(0 {vdd} 120p 10p 10p 115p 250p)
xdrv_ck src_ck ck vdd 0 drv
xdrv_ckb src_ckb ckb vdd 0 drv

* Load the clock pins so that the edge is near the far-end edge of rx_clkbuf
Cck ck 0 3f
Cckb ckb 0 3f

* Data, a step for the searches in series with the 8 Gb/s pattern
vstep src_step 0 pwl(0 {d_pol*step_level} {d_t1*tunit} {d_pol*step_level} {d_t1*tunit+10p} {(1-d_pol)*step_level}
+ {d_t2*tunit} {(1-d_pol)*step_level} {d_t2*tunit+10p} {d_pol*step_level})
vpattern src_d src_step pwl(
+ 0p 0 315p 0 325p {pattern_level} 440p {pattern_level} 450p 0 940p 0
+ 950p {pattern_level} 1065p {pattern_level} 1075p 0 1315p 0 1325p {pattern_level} 1690p {pattern_level}
+ 1700p 0 1940p 0 1950p {pattern_level} 2065p {pattern_level} 2075p 0 2190p 0
+ 2200p {pattern_level} 2440p {pattern_level} 2450p 0 2565p 0 2575p {pattern_level} 2690p {pattern_level}
+ 2700p 0 3065p 0 3075p {pattern_level} 3190p {pattern_level} 3200p 0 3565p 0
+ 3575p {pattern_level} 3815p {pattern_level} 3825p 0 4065p 0 4075p {pattern_level} 4315p {pattern_level}
+ 4325p 0 4440p 0 4450p {pattern_level} 4565p {pattern_level} 4575p 0 4690p 0
+ 4700p {pattern_level} 4815p {pattern_level} 4825p 0 4940p 0 4950p {pattern_level} 5065p {pattern_level}
+ 5075p 0 5940p 0 5950p {pattern_level})
xdrv_d src_d d vdd 0 drv

xdut d ck ckb qr qf vdd_dut 0 rx_sampler

* Each output drives one rx_demux2 d pin and its wire
Cqr qr 0 0.5f
Cqf qf 0 0.5f

.control
set num_threads=1
echo "rx_sampler: setup and hold searches over the data phase"
set setup_rise = -999
set hold_rise = -999
set setup_fall = -999
set hold_fall = -999
set tcq_qr = 0
set tcq_qf = 0

* Flop 0 captures on the second ck rise, flop 1 on the second ck fall
foreach flop 0 1
  if $flop eq 0
    set tc_src = 370
    set ck_dir = rise
    set node = xdut.rsb
    set t_stop = 460p
  else
    set tc_src = 495
    set ck_dir = fall
    set node = qf
    set t_stop = 580p
  end

  * Kind 0 is setup and kind 1 hold, each for both data polarities
  foreach kind 0 1
    foreach pol 1 0
      alterparam d_pol = $pol
      if $kind eq 0
        let x_pass = $tc_src - 80
        let x_fail = $tc_src + 20
        alterparam d_t1 = $&x_pass
        alterparam d_t2 = 4000
      else
        let x_pass = $tc_src + 50
        let x_fail = $tc_src - 50
        let x_first = $tc_src - 100
        alterparam d_t1 = $&x_first
        alterparam d_t2 = $&x_pass
      end
      set pass_x = "$&x_pass"
      set fail_x = "$&x_fail"

      * Take the clock-to-q with the data edge far from the clock
      reset
      tran 0.5p 560p
      let vh = v(vdd)[0]/2
      let m_tck = -1
      let m_tq = -1
      meas tran m_tck when v(ck)=$&vh $ck_dir=2
      let t_from = m_tck - 5p
      meas tran m_tq when v($node)=$&vh cross=1 td=$&t_from
      if m_tq lt 0
        echo "error: no capture with the data edge far from the clock"
      end
      let tcq_nominal = m_tq - m_tck
      set tcq_nom = "$&tcq_nominal"
      if $flop eq 0
        let m_tckf = -1
        let m_tqr = -1
        meas tran m_tckf when v(ck)=$&vh fall=2
        meas tran m_tqr when v(qr)=$&vh cross=1 td=$&m_tckf
        let tcq_r = (m_tqr - m_tckf)*1e12
        if (m_tqr lt 0) or (m_tckf lt 0)
          let tcq_r = 999
        end
        if tcq_r gt $tcq_qr
          set tcq_qr = "$&tcq_r"
        end
      else
        let tcq_f = tcq_nominal*1e12
        if tcq_f gt $tcq_qf
          set tcq_qf = "$&tcq_f"
        end
      end

      * Bisect on the data edge; a pass has q past mid-rail by 1.1 times that clock-to-q
      set margin = 999
      repeat 9
        let x_mid = ($pass_x + $fail_x)/2
        set x = "$&x_mid"
        if $kind eq 0
          alterparam d_t1 = $x
        else
          alterparam d_t2 = $x
        end
        reset
        tran 0.5p $t_stop
        let vh = v(vdd)[0]/2
        let m_tck = -1
        let m_td = -1
        meas tran m_tck when v(ck)=$&vh $ck_dir=2
        let t_late = m_tck + 1.1*$tcq_nom
        meas tran m_vq find v($node) at=$&t_late
        if $kind eq 0
          meas tran m_td when v(d)=$&vh cross=1
          let edge_margin = (m_tck - m_td)*1e12
        else
          meas tran m_td when v(d)=$&vh cross=2
          let edge_margin = (m_td - m_tck)*1e12
        end
        let ok = (m_td gt 0) and ((m_vq gt vh) eq $pol)
        if ok
          set pass_x = "$x"
          set margin = "$&edge_margin"
        else
          set fail_x = "$x"
        end
      end
      echo "flop $flop kind $kind data polarity $pol: $margin ps"
      if $flop eq 0
        if $kind eq 0
          if $margin gt $setup_rise
            set setup_rise = "$margin"
          end
        else
          if $margin gt $hold_rise
            set hold_rise = "$margin"
          end
        end
      else
        if $kind eq 0
          if $margin gt $setup_fall
            set setup_fall = "$margin"
          end
        else
          if $margin gt $hold_fall
            set hold_fall = "$margin"
          end
        end
      end
    end
  end
end

* Check an 8 Gb/s pattern bit by bit
echo "rx_sampler: 8 Gb/s pattern with a 4 GHz clock"
alterparam bits_on = 1
reset
tran 0.5p 6.6n
let vh = v(vdd)[0]/2
meas tran m_isupply avg i(vdut) from=1n to=6.5n
let isupply = -m_isupply*1e6
set supply = "$&isupply"
set vhalf = "$&vh"
linearize v(qr) v(qf)
let vh = $vhalf
compose expected values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0
let errors = 0
let checked = 0
let j = 1
while j lt 25
  let idx = floor((493p + 250p*j)/0.5p)
  let got_r = v(qr)[idx] gt vh
  let got_f = v(qf)[idx] gt vh
  let errors = errors + (got_r ne expected[2*j]) + (got_f ne expected[2*j+1])
  let checked = checked + 2
  let j = j + 1
end

let setup_r = $setup_rise
let hold_r = $hold_rise
let setup_f = $setup_fall
let hold_f = $hold_fall
let aperture_r = setup_r + hold_r
let aperture_f = setup_f + hold_f
echo "setup_rise_ps = $&setup_r"
echo "hold_rise_ps = $&hold_r"
echo "aperture_rise_ps = $&aperture_r"
echo "setup_fall_ps = $&setup_f"
echo "hold_fall_ps = $&hold_f"
echo "aperture_fall_ps = $&aperture_f"
echo "tcq_qr_ps = $tcq_qr"
echo "tcq_qf_ps = $tcq_qf"
echo "sampler_bits = $&checked"
echo "sampler_errors = $&errors"
echo "supply_ua = $supply"
.endc
.end
