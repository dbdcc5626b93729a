* lomrail tracking error and gain across the input range
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* tracking at DC, untrimmed, comparator idle
vsig vsig 0 dc 0
vsample ctl_sample 0 {vddd}
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

.option method=gear reltol=1e-4 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
let supply = @vdd[dc]
let step = 0.05

* sweep the input from 0 to vdd, stopping half a step past so that vdd is the last point
let stop = supply + step / 2
dc vsig 0 $&stop $&step
let vin = v(vsig)
let error = v(vhold) - v(vsig)
let count = length(vin)
let last = count - 1
let end_level = vin[last]
if abs(end_level - supply) > 1e-6
  echo "transfer: the sweep ends at $&end_level V, not at vdd"
  quit 1
end

* errors at the rails and 0.1 V inside them
let inner_low = 2
let inner_high = last - 2
let error_0v = 1000 * error[0]
let error_0p1v = 1000 * error[inner_low]
let error_top = 1000 * error[inner_high]
let error_vdd = 1000 * error[last]
echo "error_0v_mv = $&error_0v"
echo "error_0p1v_mv = $&error_0p1v"
echo "error_top_mv = $&error_top"
echo "error_vdd_mv = $&error_vdd"

* least-squares line through vhold against vin from 0.1 V to vdd - 0.1 V
let x = vin[$&inner_low,$&inner_high]
let y = v(vhold)[$&inner_low,$&inner_high]
let dx = x - mean(x)
let dy = y - mean(y)
let slope = mean(dx * dy) / mean(dx * dx)
let gain_error = 100 * (slope - 1)
let residual = 1000 * vecmax(abs(dy - slope * dx))
echo "gain_error_pct = $&gain_error"
echo "fit_residual_max_mv = $&residual"

* the whole sweep, for the record
let index = 0
while index < count
  let level = vin[index]
  let value = 1000 * error[index]
  echo "vin $&level V: error $&value mV"
  let index = index + 1
end
.endc
.end
