* lomrail terminal voltages over the wake and acquire stimuli
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* The sources start with three power-down releases, the hold node far from the input,
* and are altered to the acquire steps later, so every source is a PWL that alter can replace.
vsig vsig 0 pwl(0 {vdd-0.1} 0.4u {vdd-0.1} 0.401u 0.1 2.1u 0.1 2.101u {vdd-0.1} 3.8u {vdd-0.1} 3.801u {vdd/2})
vsample ctl_sample 0 pwl(0 {vddd} 5.4u {vddd})
vpd ctl_pd 0 pwl(0 0 0.3u 0 0.3002u {vddd} 0.8u {vddd} 0.8002u 0 2.0u 0 2.0002u {vddd} 2.5u {vddd} 2.5002u 0
+ 3.7u 0 3.7002u {vddd} 4.2u {vddd} 4.2002u 0)
vcmpclk ctl_cmp 0 pwl(0 0 5.4u 0)

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

.option method=gear reltol=1e-4 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
set filetype=binary

* Save every node, since the post finds each device's terminals in the
* netlist that signoff writes and no list of them is kept here. This saves
* the kit models' internal nodes too (2704 vectors, some 250 MB for the
* wake run), so the runs go to binary raw files.
save all

* wake: three releases of pd
tran 0.5n 5.4u
write stress_wake.raw
destroy all

* acquire: hold 100 ns after the step begins, comparator clocked during hold
let supply = @vdd[dc]
let logic = @vddd[dc]
alter @vsample[pwl] = [ 0 $&logic 105n $&logic 105.2n 0 ]
alter @vpd[pwl] = [ 0 0 127n 0 ]
alter @vcmpclk[pwl] = [ 0 0 106n 0 106.2n $&supply ]

* bottom, middle and top windows of 2.4 V
set places = ( bottom middle top )
let lows = vector(3)
let lows[0] = 0.1
let lows[1] = supply / 2 - 1.2
let lows[2] = supply - 2.5

* each window up, then down, from the operating point at the initial input
foreach window 1 2 3
  set place = $places[$window]
  let low = lows[$window - 1]
  let high = low + 2.4
  alter @vsig[pwl] = [ 0 $&low 5n $&low 6n $&high ]
  tran 0.2n 127n
  write stress_acquire_{$place}_rise.raw
  destroy all
  alter @vsig[pwl] = [ 0 $&high 5n $&high 6n $&low ]
  tran 0.2n 127n
  write stress_acquire_{$place}_fall.raw
  destroy all
end
.endc
.end
