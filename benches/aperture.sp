* lomrail aperture delay on a slow ramp
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* 10 V/us ramp from 5 ns to 85 ns that passes mid-supply at 65 ns, set by the control section
vsig vsig 0 pwl(0 {vdd/2-0.6} 5n {vdd/2-0.6} 85n {vdd/2+0.2})

* hold command at 65 ns, comparator idle
vsample ctl_sample 0 pwl(0 {vddd} 64.9n {vddd} 65.1n 0)
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

.option method=gear reltol=1e-4 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
save v(vhold) v(xbench.xopen.sample)
let middle = @vdd[dc] / 2
let logic = @vddd[dc]
let half = logic / 2

* each ramp direction: a run that holds, then a run that keeps tracking
foreach sign 1 -1
  let start = middle - 0.6 * $sign
  let finish = middle + 0.2 * $sign
  alter @vsig[pwl] = [ 0 $&start 5n $&start 85n $&finish ]

  * The held value is read 30 ns into hold, 10 ns after the ramp stops.
  alter @vsample[pwl] = [ 0 $&logic 64.9n $&logic 65.1n 0 ]
  tran 0.05n 95n 0 0.05n
  meas tran hold_time when v(xbench.xopen.sample)=$&half fall=1
  meas tran held find v(vhold) at=95n
  set hold_at = "$&hold_time"
  set held_level = "$&held"

  * the tracked hold node reaches the held value at the sampling instant
  alter @vsample[pwl] = [ 0 $&logic 95n $&logic ]
  tran 0.05n 95n 0 0.05n
  meas tran track_time when v(vhold)=$held_level cross=1
  let delay = 1e9 * (track_time - $hold_at)
  if $sign > 0
    set rise_delay = "$&delay"
  else
    set fall_delay = "$&delay"
  end
end

* The pedestal moves the two directions' figures apart by the same amount
* each way, so their mean is the delay without it.
let rise = $rise_delay
let fall = $fall_delay
let both = (rise + fall) / 2
echo "aperture_rise_ns = $&rise"
echo "aperture_fall_ns = $&fall"
echo "aperture_ns = $&both"
.endc
.end
