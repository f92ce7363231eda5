tx_predrv block testbench: gate drives into the bridge load
* Each output carries one leg of tx_hbridge. Its gate charge per edge, Miller
* included, is 128 fF times vdd at tt (141 fF at ff_cold), so p and n are
* loaded with 130 fF each.

.param cload=130f

.include $ROOT/benches/blocks/bench_driver.inc

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* 16 bits at 8 Gb/s from 0.2 ns with 10 edges, then en low from 2.4 ns
Vd d_src 0 pwl(0p 0 450p 0 460p {vdd} 575p {vdd} 585p 0 700p 0 710p {vdd} 950p {vdd}
+ 960p 0 1075p 0 1085p {vdd} 1200p {vdd} 1210p 0 1575p 0 1585p {vdd} 1825p {vdd} 1835p 0
+ 1950p 0 1960p {vdd} 2075p {vdd} 2085p 0)
Ven en_src 0 pwl(0 0 2400p 0 2410p {vdd})
Xd d_src d vdd 0 drv
Xen en_src en vdd 0 drv

Xdut d en p n vdut 0 tx_predrv
Cp p 0 {cload}
Cn n 0 {cload}

.control
set num_threads=1
tran 0.2p 3.2n
if time[length(time)-1] lt 3.19e-9
  echo "tran_incomplete = 1"
  quit 1
end
let supply = v(vdd)[0]
let half = 0.5*supply
let lo = 0.1*supply
let hi = 0.9*supply

* edges, 10-90, after d rises at 0.95 ns and falls at 1.575 ns
meas tran pr10 when v(p)=$&lo rise=1 from=0.95n
meas tran pr90 when v(p)=$&hi rise=1 from=0.95n
meas tran nf90 when v(n)=$&hi fall=1 from=0.95n
meas tran nf10 when v(n)=$&lo fall=1 from=0.95n
meas tran pf90 when v(p)=$&hi fall=1 from=1.575n
meas tran pf10 when v(p)=$&lo fall=1 from=1.575n
meas tran nr10 when v(n)=$&lo rise=1 from=1.575n
meas tran nr90 when v(n)=$&hi rise=1 from=1.575n
let p_rise = (pr90 - pr10)*1e12
let p_fall = (pf10 - pf90)*1e12
let n_rise = (nr90 - nr10)*1e12
let n_fall = (nf10 - nf90)*1e12
let edge = p_rise
if p_fall gt edge
  let edge = p_fall
end
if n_rise gt edge
  let edge = n_rise
end
if n_fall gt edge
  let edge = n_fall
end

* crossing of p and n, and the lead of the rising drive at half supply
meas tran d_a when v(d)=$&half rise=1 from=0.95n
meas tran p_a when v(p)=$&half rise=1 from=0.95n
meas tran n_a when v(n)=$&half fall=1 from=0.95n
meas tran d_b when v(d)=$&half fall=1 from=1.575n
meas tran p_b when v(p)=$&half fall=1 from=1.575n
meas tran n_b when v(n)=$&half rise=1 from=1.575n
meas tran x_a when v(p)=v(n) cross=1 from=0.95n
meas tran x_b when v(p)=v(n) cross=1 from=1.575n
meas tran v_a find v(p) at=x_a
meas tran v_b find v(p) at=x_b
let cross_low = v_a*1000
if v_b lt v_a
  let cross_low = v_b*1000
end
let lead_a = (n_a - p_a)*1e12
let lead_b = (p_b - n_b)*1e12
let lead = lead_a
if lead_b lt lead_a
  let lead = lead_b
end
let delay = (p_a - d_a)*1e12
if (p_b - d_b)*1e12 gt delay
  let delay = (p_b - d_b)*1e12
end

* energy per data edge over the 16 bits, and per bit at half an edge a bit
meas tran irun avg i(vdut) from=0.2n to=2.2n
let e_edge = -irun*supply*2e-9/10*1e15
let e_bit = 0.5*e_edge

* levels and current with en low
meas tran p_idle min v(p) from=2.8n to=3.2n
meas tran n_idle min v(n) from=2.8n to=3.2n
meas tran iidle avg i(vdut) from=2.8n to=3.2n
let p_idle_mv = p_idle*1000
let n_idle_mv = n_idle*1000
let idle_ua = -iidle*1e6

echo "p_rise_ps = $&p_rise"
echo "p_fall_ps = $&p_fall"
echo "n_rise_ps = $&n_rise"
echo "n_fall_ps = $&n_fall"
echo "edge_max_ps = $&edge"
echo "cross_low_mv = $&cross_low"
echo "rise_lead_ps = $&lead"
echo "d_to_p_ps = $&delay"
echo "e_edge_fj = $&e_edge"
echo "e_bit_fj = $&e_bit"
echo "p_idle_mv = $&p_idle_mv"
echo "n_idle_mv = $&n_idle_mv"
echo "idle_ua = $&idle_ua"
.endc
.end
