* lomrail hold-mode feedthrough of a 1 MHz input
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* 2.6 Vpp 1 MHz sine around mid-supply, starting 50 ns into hold
vsig vsig 0 dc {vdd/2} sin({vdd/2} 1.3 1meg 100n)

* hold command at 50 ns, comparator idle
vsample ctl_sample 0 pwl(0 {vddd} 49.9n {vddd} 50.1n 0)
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* The held node moves by well under a millivolt, so the tolerances are
* ten times tighter than in the other benches.
.option method=gear reltol=1e-5 vntol=1e-7 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
save v(vsig) v(vhold)

* peak to peak over the last two whole periods
tran 2n 3.1u 0 2n
meas tran hold_pp pp v(vhold) from=1.1u to=3.1u
meas tran input_pp pp v(vsig) from=1.1u to=3.1u
let ratio = hold_pp / input_pp
let feedthrough = 20 * log10(ratio)
let hold_uv = 1e6 * hold_pp
echo "hold_pp_uv = $&hold_uv"
echo "input_pp_v = $&input_pp"
echo "feedthrough_db = $&feedthrough"
.endc
.end
