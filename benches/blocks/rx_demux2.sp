Retiming demultiplexer testbench

.include $ROOT/benches/blocks/bench_driver.inc
.include $ROOT/benches/blocks/array_wire.inc

vdd vdd 0 {vdd}
vsampler vdd_sampler 0 {vdd}
vdivider vdd_divider 0 {vdd}
vdemux vdd_demux 0 {vdd}

* 4 GHz clock, ck rising near 138 ps and every 250 ps after
vck src_ck 0 pulse({vdd} 0 120p 10p 10p 115p 250p)
vckb src_ckb 0 pulse(0 {vdd} 120p 10p 10p 115p 250p)
xdrv_ck src_ck ck vdd 0 drv
xdrv_ckb src_ckb ckb vdd 0 drv

* Load the clock pins so that the edge is near the far-end edge of rx_clkbuf
Cck ck 0 3f
Cckb ckb 0 3f

* 8 Gb/s data centred on the clock edges, bit k from 75 ps plus k UI
vdata src_d 0 pwl(
+ 0p 0 315p 0 325p {vdd} 440p {vdd} 450p 0 940p 0
+ 950p {vdd} 1065p {vdd} 1075p 0 1315p 0 1325p {vdd} 1690p {vdd}
+ 1700p 0 1940p 0 1950p {vdd} 2065p {vdd} 2075p 0 2190p 0
+ 2200p {vdd} 2440p {vdd} 2450p 0 2565p 0 2575p {vdd} 2690p {vdd}
+ 2700p 0 3065p 0 3075p {vdd} 3190p {vdd} 3200p 0 3565p 0
+ 3575p {vdd} 3815p {vdd} 3825p 0 4065p 0 4075p {vdd} 4315p {vdd}
+ 4325p 0 4440p 0 4450p {vdd} 4565p {vdd} 4575p 0 4690p 0
+ 4700p {vdd} 4815p {vdd} 4825p 0 4940p 0 4950p {vdd} 5065p {vdd}
+ 5075p 0 5940p 0 5950p {vdd} 6690p {vdd} 6700p 0 6815p 0
+ 6825p {vdd} 7440p {vdd} 7450p 0)
xdrv_d src_d d vdd 0 drv

* Divider reset until 900 ps
vrst src_rstb 0 pwl(0 {vdd} 900p {vdd} 910p 0)
xdrv_rstb src_rstb rstb vdd 0 drv

xsampler d ck ckb qr qf vdd_sampler 0 rx_sampler
xdivider ck ckb rstb ck2 ck2b vdd_divider 0 rx_div2
xwire_ck2 ck2 ck2_far array_wire
xwire_ck2b ck2b ck2b_far array_wire
xdemux_rise qr ck2_far ck2b_far rise_q0 rise_q1 vdd_demux 0 rx_demux2
xdemux_fall qf ck2_far ck2b_far fall_q0 fall_q1 vdd_demux 0 rx_demux2

* Seven more bits of demux pins at 0.3 fF each, and the 2 fF host load
Cpins_ck2 ck2_far 0 6.2f
Cpins_ck2b ck2b_far 0 6.2f

* Host flops on the demux outputs
Crise_q0 rise_q0 0 1f
Crise_q1 rise_q1 0 1f
Cfall_q0 fall_q0 0 1f
Cfall_q1 fall_q1 0 1f

.control
set num_threads=1
echo "rx_demux2: sampler, divider and two demultiplexers with 8 Gb/s data"
tran 0.5p 7600p
let vh = v(vdd)[0]/2
meas tran m_isampler avg i(vsampler) from=1000p to=7000p
meas tran m_idivider avg i(vdivider) from=1000p to=7000p
meas tran m_idemux avg i(vdemux) from=1000p to=7000p
let supply_sampler = -m_isampler*1e6
let supply_divider = -m_idivider*1e6
let supply_demux = -m_idemux*1e6
let energy = -(m_isampler + m_idemux)*v(vdd)[0]/8e9*1e15
set s_sampler = "$&supply_sampler"
set s_divider = "$&supply_divider"
set s_demux = "$&supply_demux"
set s_energy = "$&energy"
set vhalf = "$&vh"

linearize v(qr) v(qf) v(ck2_far) v(ck2b_far) v(rise_q0) v(rise_q1) v(fall_q0) v(fall_q1)
let vh = $vhalf
let n = length(time)
compose expected values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1

* Transition times of the two demux inputs, padded far away elsewhere
let r_high = v(qr) gt vh
let f_high = v(qf) gt vh
let r_edge = r_high[1,n-1] ne r_high[0,n-2]
let f_edge = f_high[1,n-1] ne f_high[0,n-2]
let t_mid = time[1,n-1]
let r_before = r_edge*t_mid - (1 - r_edge)*1
let f_before = f_edge*t_mid - (1 - f_edge)*1
let r_after = r_edge*t_mid + (1 - r_edge)*1
let f_after = f_edge*t_mid + (1 - f_edge)*1

* Capture edges: ck2 rising loads q0, ck2b rising loads q1
let c_high = v(ck2_far) gt vh
let cb_high = v(ck2b_far) gt vh
let c_rise = c_high[1,n-1] gt c_high[0,n-2]
let cb_rise = cb_high[1,n-1] gt cb_high[0,n-2]

let errors = 0
let checked = 0
let setup_min = 1
let hold_min = 1
let i = 0
while i lt n-1
  if (c_rise[i] or cb_rise[i]) and (t_mid[i] gt 1200p) and (t_mid[i] lt 7250p)
    let t_cap = t_mid[i]
    let j = floor((t_cap - 263p)/250p)
    let probe = floor((t_cap + 250p)/0.5p)
    if c_rise[i]
      let got_r = v(rise_q0)[probe] gt vh
      let got_f = v(fall_q0)[probe] gt vh
    else
      let got_r = v(rise_q1)[probe] gt vh
      let got_f = v(fall_q1)[probe] gt vh
    end
    let errors = errors + (got_r ne expected[2*j]) + (got_f ne expected[2*j+1])
    let checked = checked + 2

    * Margins against the last and the next transition of each demux input
    let window_before = t_mid lt t_cap
    let window_after = t_mid gt t_cap
    let setup_r = t_cap - vecmax(r_before*window_before - (1 - window_before))
    let setup_f = t_cap - vecmax(f_before*window_before - (1 - window_before))
    let hold_r = vecmin(r_after*window_after + (1 - window_after)) - t_cap
    let hold_f = vecmin(f_after*window_after + (1 - window_after)) - t_cap
    let setup_min = min(setup_min, min(setup_r, setup_f))
    let hold_min = min(hold_min, min(hold_r, hold_f))
  end
  let i = i + 1
end
let setup_ps = setup_min*1e12
let hold_ps = hold_min*1e12

echo "demux_bits = $&checked"
echo "demux_errors = $&errors"
echo "demux_setup_margin_ps = $&setup_ps"
echo "demux_hold_margin_ps = $&hold_ps"
echo "sampler_supply_ua = $s_sampler"
echo "divider_supply_ua = $s_divider"
echo "demux_supply_ua = $s_demux"
echo "sampler_demux_fj_per_bit = $s_energy"
.endc
.end
