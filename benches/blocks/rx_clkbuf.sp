Strobe clock buffer testbench

.include $ROOT/benches/blocks/bench_driver.inc
.include $ROOT/benches/blocks/array_wire.inc

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vrep vdd_replica 0 {vdd}

* Strobe buffer: 4 GHz delayed strobe in, full array load out
vin src_in 0 pulse({vdd} 0 120p 10p 10p 115p 250p)
xdrv_in src_in in vdd 0 drv
xdut in out outb vdd_dut 0 rx_clkbuf
xwire_out out out_far array_wire
xwire_outb outb outb_far array_wire

* One real sampler at the far end; seven more at 0.6 fF a pin, and rx_div2 at 0.5 fF
vd src_d 0 0
xdrv_d src_d d vdd 0 drv
xsampler d out_far outb_far qr qf vdd 0 rx_sampler
Cqr qr 0 0.5f
Cqf qf 0 0.5f
Cpins_out out_far 0 4.7f
Cpins_outb outb_far 0 4.7f

* Replica in a data path: 8 Gb/s pattern in, out to rx_deskew (1 fF), outb open
vdata src_data 0 pwl(
+ 0p 0 315p 0 325p {vdd} 440p {vdd} 450p 0 940p 0
+ 950p {vdd} 1065p {vdd} 1075p 0 1315p 0 1325p {vdd} 1690p {vdd}
+ 1700p 0 1940p 0 1950p {vdd} 2065p {vdd} 2075p 0 2190p 0
+ 2200p {vdd} 2440p {vdd} 2450p 0 2565p 0 2575p {vdd} 2690p {vdd}
+ 2700p 0 3065p 0 3075p {vdd} 3190p {vdd} 3200p 0 3565p 0
+ 3575p {vdd} 3815p {vdd} 3825p 0 4065p 0 4075p {vdd})
xdrv_data src_data data vdd 0 drv
xreplica data data_out data_outb vdd_replica 0 rx_clkbuf
Cdeskew data_out 0 1f

.control
set num_threads=1
echo "rx_clkbuf: full array load at 4 GHz, and the unloaded replica with 8 Gb/s data"
tran 0.5p 4300p
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9

* Delay to the far end and the out/outb skew, from the fifth clock period
meas tran m_in_up when v(in)=$&vh rise=5
meas tran m_in_down when v(in)=$&vh fall=5
meas tran m_out_up when v(out_far)=$&vh rise=1 td=$&m_in_up
meas tran m_out_down when v(out_far)=$&vh fall=1 td=$&m_in_down
meas tran m_outb_down when v(outb_far)=$&vh fall=1 td=$&m_in_up
meas tran m_outb_up when v(outb_far)=$&vh rise=1 td=$&m_in_down
let delay_rise = (m_out_up - m_in_up)*1e12
let delay_fall = (m_out_down - m_in_down)*1e12
let skew = max(abs(m_outb_down - m_out_up), abs(m_outb_up - m_out_down))*1e12

* 10-90 edges at the far end
meas tran m_out_rise trig v(out_far) val=$&v10 rise=5 targ v(out_far) val=$&v90 rise=5
meas tran m_out_fall trig v(out_far) val=$&v90 fall=5 targ v(out_far) val=$&v10 fall=5
meas tran m_outb_rise trig v(outb_far) val=$&v10 rise=5 targ v(outb_far) val=$&v90 rise=5
meas tran m_outb_fall trig v(outb_far) val=$&v90 fall=5 targ v(outb_far) val=$&v10 fall=5
let edge = max(max(m_out_rise, m_out_fall), max(m_outb_rise, m_outb_fall))*1e12

* Supply over four whole clock periods
meas tran m_idd avg i(vdut) from=1000p to=2000p
let supply = -m_idd*1e6

* Replica delay over every data edge
let n = length(time)
let high = v(data) gt vh
let rises = high[1,n-1] gt high[0,n-2]
let n_rise = mean(rises)*length(rises)
set n_edges = "$&n_rise"
set rep_rise_min = 999
set rep_rise_max = 0
set rep_fall_min = 999
set rep_fall_max = 0
let k = 1
while k le $n_edges
  meas tran m_rep_up trig v(data) val=$&vh rise=$&k targ v(data_out) val=$&vh rise=$&k
  meas tran m_rep_down trig v(data) val=$&vh fall=$&k targ v(data_out) val=$&vh fall=$&k
  let up = m_rep_up*1e12
  let down = m_rep_down*1e12
  if up lt $rep_rise_min
    set rep_rise_min = "$&up"
  end
  if up gt $rep_rise_max
    set rep_rise_max = "$&up"
  end
  if down lt $rep_fall_min
    set rep_fall_min = "$&down"
  end
  if down gt $rep_fall_max
    set rep_fall_max = "$&down"
  end
  let k = k + 1
end
meas tran m_irep avg i(vrep) from=300p to=4100p
let replica_supply = -m_irep*1e6

echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "skew_ps = $&skew"
echo "edge_far_ps = $&edge"
echo "supply_ua = $&supply"
echo "replica_rise_ps = $rep_rise_max"
echo "replica_fall_ps = $rep_fall_max"
let spread = max($rep_rise_max - $rep_rise_min, $rep_fall_max - $rep_fall_min)
echo "replica_spread_ps = $&spread"
echo "replica_supply_ua = $&replica_supply"
.endc
.end
