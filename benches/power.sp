* lomrail active power at 5 MS/s
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* a new level every 200 ns, tracked for 100 ns and held for 100 ns, tracking at the start
vsig vsig 0 pwl(0 0.5 200n 0.5 201n 2.6 400n 2.6 401n 1.2 600n 1.2 601n 3.0 800n 3.0 801n 0.3 1000n 0.3
+ 1001n 2.2 1200n 2.2 1201n 0.9 1400n 0.9 1401n 2.9)
vsample ctl_sample 0 pulse({vddd} 0 100n 0.2n 0.2n 99.8n 200n)
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 pulse(0 {vdd} 101n 0.2n 0.2n 97.8n 200n)

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* gmin stepped as in the acquire deck; the mean power needs no more than
* ngspice's own relative tolerance (1e-3): against 2e-4 it takes 40% less CPU
* and moved the power by 0.3 uW (typical)
.option method=gear reltol=1e-3 klu rshunt=1e12 noopiter itl2=12 gminfactor=10
.control
set num_threads=1
save v(vdd) v(vddd) v(vref) i(vdd) i(vddd) i(vref)
* steps of at most 5 ns moved the power by under 0.01 uW (typical)
tran 0.5n 1.6u 0 5n
let vdd = v(vdd)
let ivdd = -i(vdd)
let vddd = v(vddd)
let ivddd = -i(vddd)
let vref = v(vref)
let ivref = -i(vref)
set wr_singlescale
set wr_vecnames
wrdata power.txt vdd ivdd vddd ivddd vref ivref
.endc
.end
