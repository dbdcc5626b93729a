* lomrail wake-up from power-down
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* tracking at the far end, then three releases with the hold node far from the input,
* each held in power-down for 0.5 us and tracked for 1.2 us after its release
vsig vsig 0 pwl(0 {vdd-0.1} 0.4u {vdd-0.1} 0.401u 0.1 2.1u 0.1 2.101u {vdd-0.1} 3.8u {vdd-0.1} 3.801u {vdd/2})
vsample ctl_sample 0 {vddd}
vpd ctl_pd 0 pwl(0 0 0.3u 0 0.3002u {vddd} 0.8u {vddd} 0.8002u 0 2.0u 0 2.0002u {vddd} 2.5u {vddd} 2.5002u 0
+ 3.7u 0 3.7002u {vddd} 4.2u {vddd} 4.2002u 0)
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

.option method=gear reltol=1e-4 klu rshunt=1e12
.control
set num_threads=1
save v(vsig) v(vhold) v(ctl_pd)
tran 1n 5.4u
let vin = v(vsig)
let vhold = v(vhold)
let pd = v(ctl_pd)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vin vhold pd
.endc
.end
