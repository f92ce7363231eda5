tx_div2 block testbench: 4 GHz to 2 GHz
* Each output carries the clock pins of 18 tx_mux2 cells (9 lanes, two 4:2
* muxes each, 0.8 fF a pin), the memory-side RTL clock root (5 fF) and about
* 800 um of upper-metal trunk across the nine lanes (120 fF): 140 fF lumped.

.param period=250p t0=100p cload=140f

.include $ROOT/benches/blocks/bench_driver.inc

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clocks, complementary at 4 GHz
Vck ck_src 0 pulse({vdd} 0 {t0} 10p 10p 115p {period})
Vckb ckb_src 0 pulse(0 {vdd} {t0} 10p 10p 115p {period})
Xck ck_src ck vdd 0 drv
Xckb ckb_src ckb vdd 0 drv

* reset released while ck is low, enable dropped at 3.2 ns
Vrstb rstb_src 0 pwl(0 {vdd} 540p {vdd} 550p 0)
Ven en_src 0 pwl(0 0 3200p 0 3210p {vdd})
Xrstb rstb_src rstb vdd 0 drv
Xen en_src en vdd 0 drv

Xdut ck ckb rstb en ck2 ck2b vdut 0 tx_div2
Cck2 ck2 0 {cload}
Cck2b ck2b 0 {cload}

.control
set num_threads=1
tran 0.2p 4.2n
if time[length(time)-1] lt 4.19e-9
  echo "tran_incomplete = 1"
  quit 1
end
let supply = v(vdd)[0]
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply

* held low in reset
meas tran ck2_reset max v(ck2) from=0.1n to=0.55n

* period and duty cycle over four output periods
meas tran r1 when v(ck2)=$&half rise=2
meas tran r5 when v(ck2)=$&half rise=6
meas tran f1 when v(ck2)=$&half fall=2
let period_ps = (r5 - r1)/4*1e12
let duty = (f1 - r1)/(r5 - r1)*4*100

* ck rising to ck2 rising and falling
meas tran ck_a when v(ck)=$&half rise=1 from=1.05n
meas tran ck2_a when v(ck2)=$&half cross=1 from=1.05n
meas tran ck_b when v(ck)=$&half rise=1 from=1.3n
meas tran ck2_b when v(ck2)=$&half cross=1 from=1.3n
let delay_a = (ck2_a - ck_a)*1e12
let delay_b = (ck2_b - ck_b)*1e12
let delay_max = delay_a
if delay_b gt delay_a
  let delay_max = delay_b
end

* ck2 against ck2b crossing
meas tran ck2b_a when v(ck2b)=$&half cross=1 from=1.05n
let skew = abs(ck2_a - ck2b_a)*1e12

* ck2 edge, 20-80
meas tran e20 when v(ck2)=$&lo rise=1 from=1.05n
meas tran e80 when v(ck2)=$&hi rise=1 from=1.05n
let edge = (e80 - e20)*1e12

* supply current running and with en low
meas tran irun avg i(vdut) from=r1 to=r5
meas tran iidle avg i(vdut) from=3.6n to=4.2n
meas tran ck2_idle max v(ck2) from=3.6n to=4.2n
meas tran ck2b_idle min v(ck2b) from=3.6n to=4.2n
let irun_ua = -irun*1e6
let iidle_ua = -iidle*1e6
let reset_mv = ck2_reset*1000
let idle_hi_mv = ck2_idle*1000
let idle_lo_mv = ck2b_idle*1000

echo "ck2_period_ps = $&period_ps"
echo "ck2_duty_pct = $&duty"
echo "ck_to_ck2_ps = $&delay_max"
echo "ck2_skew_ps = $&skew"
echo "ck2_edge_ps = $&edge"
echo "supply_ua = $&irun_ua"
echo "idle_ua = $&iidle_ua"
echo "ck2_in_reset_mv = $&reset_mv"
echo "ck2_idle_mv = $&idle_hi_mv"
echo "ck2b_idle_mv = $&idle_lo_mv"
.endc
.end
