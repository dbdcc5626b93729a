* lomrail hold droop and pedestal on the whole sampler
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* held level and the input during hold, set by the control section
vsig vsig 0 pwl(0 0.1 150n 0.1 151n 0.1)

* hold command at 50 ns, comparator idle
vsample ctl_sample 0 pwl(0 {vddd} 49.9n {vddd} 50.1n 0)
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

.option method=gear reltol=1e-4 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
save v(vhold)
let supply = @vdd[dc]
let low = 0.1
let high = supply - 0.1
let middle = supply / 2

* held level, then the input from 150 ns on: still at low, middle and high,
* then moved to the far end after holding low and after holding high
let held_levels = vector(5)
let later_inputs = vector(5)
let held_levels[0] = low
let later_inputs[0] = low
let held_levels[1] = middle
let later_inputs[1] = middle
let held_levels[2] = high
let later_inputs[2] = high
let held_levels[3] = low
let later_inputs[3] = high
let held_levels[4] = high
let later_inputs[4] = low

* drift from 0.5 us to 10.5 us after the hold command, pedestal 20 ns after it
foreach case 0 1 2 3 4
  let level = held_levels[$case]
  let later = later_inputs[$case]
  alter @vsig[pwl] = [ 0 $&level 150n $&level 151n $&later ]
  tran 10n 10.6u
  meas tran tracked find v(vhold) at=49n

  * A measured value keeps only seven digits, so the drift is read off
  * the hold node less its tracked value.
  let moved = v(vhold) - tracked
  meas tran settled find moved at=70n
  meas tran first find moved at=0.55u
  meas tran second find moved at=10.55u
  let pedestal = 1000 * settled
  let droop = 1e6 * (second - first) / 10
  echo "held $&level V, input at $&later V: pedestal $&pedestal mV, droop $&droop uV/us"
  set droop_$case = "$&droop"
  set pedestal_$case = "$&pedestal"
end

* figures: each still input, the far-end cases, and the worst magnitude
let droop_low = $droop_0
let droop_middle = $droop_1
let droop_high = $droop_2
let droop_low_far = $droop_3
let droop_high_far = $droop_4
let droop_worst = max(abs(droop_low), abs(droop_middle))
let droop_worst = max(droop_worst, abs(droop_high))
let droop_worst = max(droop_worst, abs(droop_low_far))
let droop_worst = max(droop_worst, abs(droop_high_far))
let pedestal_low = $pedestal_0
let pedestal_middle = $pedestal_1
let pedestal_high = $pedestal_2
echo "droop_low_uv_per_us = $&droop_low"
echo "droop_mid_uv_per_us = $&droop_middle"
echo "droop_high_uv_per_us = $&droop_high"
echo "droop_low_far_uv_per_us = $&droop_low_far"
echo "droop_high_far_uv_per_us = $&droop_high_far"
echo "droop_max_uv_per_us = $&droop_worst"
echo "pedestal_low_mv = $&pedestal_low"
echo "pedestal_mid_mv = $&pedestal_middle"
echo "pedestal_high_mv = $&pedestal_high"
.endc
.end
