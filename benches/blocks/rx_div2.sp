Receive strobe divider testbench

.include $ROOT/benches/blocks/bench_driver.inc
.include $ROOT/benches/blocks/array_wire.inc

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* 4 GHz strobe clock, ck rising near 138 ps and every 250 ps after
vck src_ck 0 pulse({vdd} 0 120p 10p 10p 115p 250p)
vckb src_ckb 0 pulse(0 {vdd} 120p 10p 10p 115p 250p)
xdrv_ck src_ck ck vdd 0 drv
xdrv_ckb src_ckb ckb vdd 0 drv

* Load the clock pins so that the edge is near the far-end edge of rx_clkbuf
Cck ck 0 3f
Cckb ckb 0 3f

* Reset until 1 ns, then again at 3.25 ns while ck2 is high
vrst src_rstb 0 pwl(0 {vdd} 1000p {vdd} 1010p 0 3250p 0 3260p {vdd})
xdrv_rstb src_rstb rstb vdd 0 drv

xdut ck ckb rstb ck2 ck2b vdd_dut 0 rx_div2

* Sixteen rx_demux2 clock pins of 0.3 fF and the 2 fF host load at the far end
xwire_ck2 ck2 ck2_far array_wire
xwire_ck2b ck2b ck2b_far array_wire
Cpins_ck2 ck2_far 0 6.8f
Cpins_ck2b ck2b_far 0 6.8f

.control
set num_threads=1
echo "rx_div2: reset, release and toggling at 4 GHz"
tran 0.5p 3700p
let vh = v(vdd)[0]/2

* Reset levels, in mV from the rail
meas tran m_ck2_max_first max v(ck2_far) from=300p to=990p
meas tran m_ck2b_min_first min v(ck2b_far) from=300p to=990p
meas tran m_ck2_max_second max v(ck2_far) from=3450p to=3700p
meas tran m_ck2b_min_second min v(ck2b_far) from=3450p to=3700p
let reset_ck2 = max(m_ck2_max_first, m_ck2_max_second)*1e3
let reset_ck2b = (v(vdd)[0] - min(m_ck2b_min_first, m_ck2b_min_second))*1e3

* Count the ck2 edges between release and the second reset
let n = length(time)
let high = v(ck2_far) gt vh
let window = (time gt 1000p) and (time lt 3250p)
let rises = (high[1,n-1] gt high[0,n-2]) and window[1,n-1]
let edges = mean(rises)*length(rises)

* Period and duty at the far end, from the third and fourth ck2 periods
meas tran m_up3 when v(ck2_far)=$&vh rise=3
meas tran m_down3 when v(ck2_far)=$&vh fall=3
meas tran m_up4 when v(ck2_far)=$&vh rise=4
meas tran m_bup3 when v(ck2b_far)=$&vh rise=3
meas tran m_bdown4 when v(ck2b_far)=$&vh fall=4
meas tran m_bup4 when v(ck2b_far)=$&vh rise=4
let period = (m_up4 - m_up3)*1e12
let duty = (m_down3 - m_up3)/(m_up4 - m_up3)*100
let duty_b = (m_bdown4 - m_bup3)/(m_bup4 - m_bup3)*100

* Delay from the ck edge that toggles, and the ck2 to ck2b skew
meas tran m_ck_rise when v(ck)=$&vh rise=1 td=2600p
meas tran m_ck2_up when v(ck2_far)=$&vh rise=1 td=2600p
meas tran m_ck2b_down when v(ck2b_far)=$&vh fall=1 td=2600p
meas tran m_ck_rise2 when v(ck)=$&vh rise=1 td=2850p
meas tran m_ck2_down when v(ck2_far)=$&vh fall=1 td=2850p
meas tran m_ck2b_up when v(ck2b_far)=$&vh rise=1 td=2850p
let delay_rise = (m_ck2_up - m_ck_rise)*1e12
let delay_fall = (m_ck2_down - m_ck_rise2)*1e12
let skew = max(abs(m_ck2b_down - m_ck2_up), abs(m_ck2b_up - m_ck2_down))*1e12

* Reset while ck2 is high
meas tran m_rst when v(rstb)=$&vh fall=1
meas tran m_ck2_reset when v(ck2_far)=$&vh fall=1 td=3250p
let reset_delay = (m_ck2_reset - m_rst)*1e12

meas tran m_idd avg i(vdut) from=1500p to=2500p
let supply = -m_idd*1e6

echo "ck2_period_ps = $&period"
echo "ck2_duty_pct = $&duty"
echo "ck2b_duty_pct = $&duty_b"
echo "ck_to_ck2_rise_ps = $&delay_rise"
echo "ck_to_ck2_fall_ps = $&delay_fall"
echo "ck2_skew_ps = $&skew"
echo "ck2_edges = $&edges"
echo "reset_ck2_high_mv = $&reset_ck2"
echo "reset_ck2b_low_mv = $&reset_ck2b"
echo "reset_to_ck2_ps = $&reset_delay"
echo "supply_ua = $&supply"
.endc
.end
