tx_mux2 block testbench: 2:1 at 4 GHz
* The mux runs as the last 2:1 stage. Both inputs change 40 ps after each
* rising clock edge, as the 4:2 stage outputs do, and q carries d0 while ck
* is high and d1 while ck is low.

.param period=250p t0=200p

.include $ROOT/benches/blocks/bench_driver.inc

Vdd vdd 0 {vdd}
Vclk vclk 0 {vdd}
Vdut vdut 0 {vdd}

* clocks, complementary at 4 GHz
Vck ck_src 0 pulse({vdd} 0 {t0} 10p 10p 115p {period})
Vckb ckb_src 0 pulse(0 {vdd} {t0} 10p 10p 115p {period})
Xck ck_src ck vclk 0 drv
Xckb ckb_src ckb vclk 0 drv

* data words, inverted at the source because the driver inverts
Vd0 d0_src 0 pwl(0p 0 490p 0 500p {vdd} 740p {vdd} 750p 0 1240p 0 1250p {vdd}
+ 1740p {vdd} 1750p 0 1990p 0 2000p {vdd} 2240p {vdd} 2250p 0 2990p 0 3000p {vdd}
+ 3740p {vdd} 3750p 0 3990p 0 4000p {vdd} 4240p {vdd} 4250p 0 4490p 0 4500p {vdd})
Vd1 d1_src 0 pwl(0p {vdd} 490p {vdd} 500p 0 990p 0 1000p {vdd} 1240p {vdd} 1250p 0
+ 1490p 0 1500p {vdd} 2240p {vdd} 2250p 0 2740p 0 2750p {vdd} 2990p {vdd} 3000p 0
+ 3740p 0 3750p {vdd} 4240p {vdd} 4250p 0 4490p 0 4500p {vdd})
Xd0 d0_src d0 vdd 0 drv
Xd1 d1_src d1 vdd 0 drv

* device under test, loaded by the tx_predrv d input (2.1 fF at tt) and wire
Xdut ck ckb d0 d1 q vdut 0 tx_mux2
Cq q 0 2.5f

.control
set num_threads=1
tran 0.2p 5.1n
if time[length(time)-1] lt 5.09e-9
  echo "tran_incomplete = 1"
  quit 1
end

* clock to q after a rising edge (word 6) and after a falling edge (word 4)
let supply = v(vdd)[0]
let half = 0.5*supply
meas tran ckr when v(ck)=$&half rise=1 from=1.9n
meas tran qr when v(q)=$&half cross=1 from=1.9n
meas tran ckf when v(ck)=$&half fall=1 from=1.55n
meas tran qf when v(q)=$&half cross=1 from=1.55n
let tcq_r = (qr - ckr)*1e12
let tcq_f = (qf - ckf)*1e12
let tcq_max = tcq_r
if tcq_f gt tcq_r
  let tcq_max = tcq_f
end

* q edges, 20-80
let lo = 0.2*supply
let hi = 0.8*supply
meas tran qr20 when v(q)=$&lo rise=1 from=1.9n
meas tran qr80 when v(q)=$&hi rise=1 from=1.9n
meas tran qf80 when v(q)=$&hi fall=1 from=1.65n
meas tran qf20 when v(q)=$&lo fall=1 from=1.65n
let edge_r = (qr80 - qr20)*1e12
let edge_f = (qf20 - qf80)*1e12
let edge_max = edge_r
if edge_f gt edge_r
  let edge_max = edge_f
end

* energy per output bit over 16 clock periods, in the cell and in its clock pins
meas tran idut avg i(vdut) from=0.7n to=4.7n
meas tran iclk avg i(vclk) from=0.7n to=4.7n
let ebit = -idut*supply*125e-12*1e15
let eclk = -iclk*supply*125e-12*1e15

* sample q at the middle of each output bit and compare
compose p0 values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 1 0
compose p1 values 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0 1 0
linearize v(q) v(vdd)
let threshold = 0.5*v(vdd)[0]
let rise0 = 200e-12
let errors = 0
let nbits = 0
let i = 0
while i lt 18
  let ts0 = rise0 + (i+1)*250e-12 + tran1.tcq_r*1e-12 + 62.5e-12
  let ts1 = rise0 + (i+1)*250e-12 + 125e-12 + tran1.tcq_f*1e-12 + 62.5e-12
  let k0 = floor(ts0/0.2e-12 + 0.5)
  let k1 = floor(ts1/0.2e-12 + 0.5)
  let b0 = v(q)[k0] gt threshold
  let b1 = v(q)[k1] gt threshold
  if b0 ne tran1.p0[$&i]
    let errors = errors + 1
  end
  if b1 ne tran1.p1[$&i]
    let errors = errors + 1
  end
  let nbits = nbits + 2
  let i = i + 1
end

* count q edges between the first and last sample; the stream has 17
let first = floor((rise0 + 250e-12 + tran1.tcq_r*1e-12 + 62.5e-12)/0.2e-12 + 0.5)
let above = v(q) gt threshold
let after = above[first+1,k1]
let before = above[first,k1-1]
let edges = mean(abs(after - before))*length(after)
let extra = edges - 17
echo "mux_errors = $&errors"
echo "mux_bits = $&nbits"
echo "q_extra_edges = $&extra"
setplot tran1
echo "ck_to_q_ps = $&tcq_max"
echo "ck_to_q_rise_ps = $&tcq_r"
echo "ck_to_q_fall_ps = $&tcq_f"
echo "q_edge_ps = $&edge_max"
echo "e_bit_fj = $&ebit"
echo "e_clock_pins_fj = $&eclk"
.endc
.end
