Strobe gate testbench

.include $ROOT/benches/blocks/bench_driver.inc

* Stimulus settings: enable phase in ps, and the mode of each run
.param phase=0 tunit=1p
.param clock_on=1 pattern_on=0 enable_static=0 reset_pulse=0
.param clock_level={clock_on*vdd} pattern_level={pattern_on*vdd}
.param enable_off_level={(1-enable_static)*vdd} reset_level={reset_pulse*vdd}

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* Strobe, a 4 GHz clock rising near 135 ps, in series with an 8 Gb/s pattern
vstb_clock src_stb_clock 0 pulse({clock_level} 0 120p 10p 10p 115p 250p)
vstb_pattern src_stb src_stb_clock pwl(
+ 0p 0 565p 0 575p {pattern_level} 690p {pattern_level} 700p 0 1190p 0
+ 1200p {pattern_level} 1315p {pattern_level} 1325p 0 1565p 0 1575p {pattern_level} 1940p {pattern_level}
+ 1950p 0 2190p 0 2200p {pattern_level} 2315p {pattern_level} 2325p 0 2440p 0
+ 2450p {pattern_level} 2690p {pattern_level} 2700p 0 2815p 0 2825p {pattern_level} 2940p {pattern_level}
+ 2950p 0 3315p 0 3325p {pattern_level} 3440p {pattern_level} 3450p 0 3815p 0
+ 3825p {pattern_level} 4065p {pattern_level} 4075p 0 4315p 0 4325p {pattern_level})
xdrv_stb src_stb stb vdd 0 drv

* Enable high for four strobe periods from 400 ps plus the phase
ven src_en 0 pwl(0 {enable_off_level} {400p+phase*tunit} {enable_off_level} {410p+phase*tunit} 0
+ {1400p+phase*tunit} 0 {1410p+phase*tunit} {enable_off_level})
xdrv_en src_en en vdd 0 drv

* Reset until 200 ps, and again from 1.5 ns to 2.3 ns in the reset run
vrstb src_rstb 0 pwl(0 {vdd} 200p {vdd} 210p 0 1500p 0 1510p {reset_level} 2300p {reset_level} 2310p 0)
xdrv_rstb src_rstb rstb vdd 0 drv

xdut stb en rstb stbg vdd_dut 0 rx_gate

* The rx_deskew input
Cdeskew stbg 0 1f

.control
set num_threads=1
echo "rx_gate: enable swept over one strobe period in 10 ps steps"
set min_pulse = 999
set min_gap = 999
set passed_min = 999
set passed_max = 0
set runts = 0
set phase = 0
while $phase lt 250
  alterparam phase = $phase
  reset
  tran 0.5p 2200p
  let vh = v(vdd)[0]/2
  let n = length(time)

  * Count pulses at 10%, 50% and 90% of the rail; a runt shows as a difference
  let high10 = v(stbg) gt 0.1*v(vdd)[0]
  let high50 = v(stbg) gt vh
  let high90 = v(stbg) gt 0.9*v(vdd)[0]
  let rises10 = high10[1,n-1] gt high10[0,n-2]
  let rises50 = high50[1,n-1] gt high50[0,n-2]
  let rises90 = high90[1,n-1] gt high90[0,n-2]
  let count10 = mean(rises10)*length(rises10)
  let count50 = mean(rises50)*length(rises50)
  let count90 = mean(rises90)*length(rises90)
  let runt_here = abs(count10 - count90) + abs(count50 - count90)
  let runts_total = $runts + runt_here
  set runts = "$&runts_total"
  set count = "$&count50"
  if count50 lt $passed_min
    set passed_min = "$&count50"
  end
  if count50 gt $passed_max
    set passed_max = "$&count50"
  end

  * Widths of every passed pulse and of the gaps between them
  let k = 1
  while k le $count
    meas tran m_up when v(stbg)=$&vh rise=$&k
    meas tran m_down when v(stbg)=$&vh fall=$&k
    let width = (m_down - m_up)*1e12
    if width lt $min_pulse
      set min_pulse = "$&width"
    end
    if k gt 1
      let gap = (m_up - last_down)*1e12
      if gap lt $min_gap
        set min_gap = "$&gap"
      end
    end
    let last_down = m_down
    let k = k + 1
  end
  echo "phase $phase ps: $count pulses passed"
  let next = $phase + 10
  set phase = "$&next"
end

echo "rx_gate: reset while open"
alterparam phase = 0
alterparam enable_static = 1
alterparam reset_pulse = 1
reset
tran 0.5p 3300p
let vh = v(vdd)[0]/2
meas tran m_reset_max max v(stbg) from=1650p to=2300p
let reset_stbg = m_reset_max*1e3
let n = length(time)
let high50 = v(stbg) gt vh
let after = time gt 2300p
let rises = (high50[1,n-1] gt high50[0,n-2]) and after[1,n-1]
let release_pulses = mean(rises)*length(rises)
meas tran m_idd avg i(vdut) from=700p to=1450p
let supply = -m_idd*1e6
set reset_mv = "$&reset_stbg"
set release = "$&release_pulses"
set supply_open = "$&supply"

echo "rx_gate: replica with 8 Gb/s data on stb"
alterparam clock_on = 0
alterparam pattern_on = 1
alterparam reset_pulse = 0
reset
tran 0.5p 4500p
let vh = v(vdd)[0]/2
let n = length(time)
let high = v(stb) gt vh
let after = time gt 1500p
let rises = (high[1,n-1] gt high[0,n-2]) and after[1,n-1]
let falls = (high[1,n-1] lt high[0,n-2]) and after[1,n-1]
let n_pairs = min(mean(rises)*length(rises), mean(falls)*length(falls))
set n_edges = "$&n_pairs"
set rise_min = 999
set rise_max = 0
set fall_min = 999
set fall_max = 0
let k = 1
while k le $n_edges
  meas tran m_rep_up trig v(stb) val=$&vh rise=$&k td=1500p targ v(stbg) val=$&vh rise=$&k td=1500p
  meas tran m_rep_down trig v(stb) val=$&vh fall=$&k td=1500p targ v(stbg) val=$&vh fall=$&k td=1500p
  let up = m_rep_up*1e12
  let down = m_rep_down*1e12
  if up lt $rise_min
    set rise_min = "$&up"
  end
  if up gt $rise_max
    set rise_max = "$&up"
  end
  if down lt $fall_min
    set fall_min = "$&down"
  end
  if down gt $fall_max
    set fall_max = "$&down"
  end
  let k = k + 1
end
meas tran m_irep avg i(vdut) from=1500p to=4300p
let replica_supply = -m_irep*1e6
let spread = max($rise_max - $rise_min, $fall_max - $fall_min)

echo "min_pulse_ps = $min_pulse"
echo "min_gap_ps = $min_gap"
echo "passed_min = $passed_min"
echo "passed_max = $passed_max"
echo "runts = $runts"
echo "reset_stbg_mv = $reset_mv"
echo "release_pulses = $release"
echo "supply_ua = $supply_open"
echo "replica_rise_ps = $rise_max"
echo "replica_fall_ps = $fall_max"
echo "replica_spread_ps = $&spread"
echo "replica_supply_ua = $&replica_supply"
.endc
.end
