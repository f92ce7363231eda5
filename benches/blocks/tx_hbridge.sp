tx_hbridge block testbench: predriver and bridge at 8 Gb/s
* The coil and feed line are a series 45 ohm and 0.5 nH until the channel
* netlist lands. The resistance follows the corner spread (rc_scale) and
* copper's temperature coefficient. The headroom is also reported at the
* design limit of the loop, 55 ohm at tt.

.param rloop=45

.include $ROOT/benches/blocks/bench_driver.inc

Vdd vdd 0 {vdd}
Vpre vpre 0 {vdd}
Vhb vhb 0 {vdd}
Iref vdd iref dc 20u
Rref vdd iref 100k

* 40 bits of PRBS7 from 0.2 ns, then idle from 5.3 ns and wake at 6.4 ns
Vd d_src 0 pwl(0p 0 450p 0 460p {vdd} 575p {vdd} 585p 0 1075p 0 1085p {vdd} 1200p {vdd}
+ 1210p 0 1450p 0 1460p {vdd} 1825p {vdd} 1835p 0 2075p 0 2085p {vdd} 2200p {vdd}
+ 2210p 0 2325p 0 2335p {vdd} 2575p {vdd} 2585p 0 2700p 0 2710p {vdd} 2825p {vdd}
+ 2835p 0 3200p 0 3210p {vdd} 3325p {vdd} 3335p 0 3700p 0 3710p {vdd} 3950p {vdd}
+ 3960p 0 4200p 0 4210p {vdd} 4450p {vdd} 4460p 0 4575p 0 4585p {vdd} 4700p {vdd}
+ 4710p 0 4825p 0 4835p {vdd} 4950p {vdd} 4960p 0 5075p 0 5085p {vdd})
Ven en_src 0 pwl(0 0 5300p 0 5310p {vdd} 6400p {vdd} 6410p 0)
Xd d_src d vdd 0 drv
Xen en_src en vdd 0 drv

Xpre d en p n vpre 0 tx_predrv
Xhb p n en iref coilp coiln vhb 0 tx_hbridge
Rloop coilp mid {rloop*rc_scale} tc1=3.9e-3
Lcoil mid coiln 0.5n

.control
set num_threads=1

* tail headroom with the current steady, at the bench load and at the design limit
op
let head = (v(xhb.tail) - @n.xhb.nt[vdssat])*1000
echo "headroom_mv = $&head"
alterparam rloop=55
reset
op
let head55 = (v(xhb.tail) - @n.xhb.nt[vdssat])*1000
let i55 = i(lcoil)*1000
echo "headroom_55ohm_mv = $&head55"
echo "i_55ohm_ma = $&i55"
alterparam rloop=45
reset

tran 0.2p 14n
if time[length(time)-1] lt 13.99e-9
  echo "tran_incomplete = 1"
  quit 1
end
let supply = v(vdd)[0]
let icoil = i(lcoil)*1000

* steady current after four ones (bits 3-6) and three zeros (bits 10-12)
meas tran ipos find icoil at=1.08n
meas tran ineg find icoil at=1.83n

* reversal 10-90 after each of those runs
let th10 = ineg + 0.1*(ipos - ineg)
let th90 = ineg + 0.9*(ipos - ineg)
meas tran fall90 when icoil=$&th90 fall=1 from=1.08n
meas tran fall10 when icoil=$&th10 fall=1 from=1.08n
meas tran rise10 when icoil=$&th10 rise=1 from=1.83n
meas tran rise90 when icoil=$&th90 rise=1 from=1.83n
let trev_f = (fall10 - fall90)*1e12
let trev_r = (rise90 - rise10)*1e12
let trev = trev_f
if trev_r gt trev_f
  let trev = trev_r
end

* gate drives into the real bridge, 10-90, at the d edge of 1.825 ns
let lo = 0.1*supply
let hi = 0.9*supply
meas tran pr10 when v(p)=$&lo rise=1 from=1.8n
meas tran pr90 when v(p)=$&hi rise=1 from=1.8n
meas tran nf90 when v(n)=$&hi fall=1 from=1.8n
meas tran nf10 when v(n)=$&lo fall=1 from=1.8n
meas tran xgate when v(p)=v(n) cross=1 from=1.8n
meas tran vgate find v(p) at=xgate
let gate_edge = (pr90 - pr10)*1e12
if (nf10 - nf90)*1e12 gt gate_edge
  let gate_edge = (nf10 - nf90)*1e12
end
let gate_cross = vgate*1000

* largest slope of the coil current over the pattern
let slope = abs(deriv(icoil))*1e-12
meas tran slope_max max slope from=0.3n to=5.2n

* supply and energy over the 40 bits
meas tran ihb avg i(vhb) from=0.2n to=5.2n
meas tran ipre avg i(vpre) from=0.2n to=5.2n
let ihb_ma = -ihb*1000
let ipre_ua = -ipre*1e6
let ebit_hb = -ihb*supply*125e-12*1e12
let ebit_pre = -ipre*supply*125e-12*1e15

* idle current and wake
meas tran ihb_idle avg i(vhb) from=5.8n to=6.3n
meas tran ipre_idle avg i(vpre) from=5.8n to=6.3n
let idle_ua = -(ihb_idle + ipre_idle)*1e6
let half = 0.5*supply
meas tran ten when v(en)=$&half rise=1 from=6.3n
meas tran ifinal avg icoil from=13.8n to=14n
let outside = abs(icoil - ifinal) gt 0.02*abs(ifinal)
let wake = (vecmax(outside*time) - ten)*1e9

echo "i_pos_ma = $&ipos"
echo "i_neg_ma = $&ineg"
echo "t_rev_ps = $&trev"
echo "didt_max_ma_per_ps = $&slope_max"
echo "gate_edge_ps = $&gate_edge"
echo "gate_cross_mv = $&gate_cross"
echo "supply_ma = $&ihb_ma"
echo "e_bit_pj = $&ebit_hb"
echo "predrv_supply_ua = $&ipre_ua"
echo "predrv_e_bit_fj = $&ebit_pre"
echo "idle_ua = $&idle_ua"
echo "wake_ns = $&wake"
.endc
.end
