* lomrail acquisition time against step size
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* input step at 5 ns, levels set by the control section
vsig vsig 0 pwl(0 {vdd/2} 5n {vdd/2} 6n {vdd/2})

* tracking throughout, comparator idle
vsample ctl_sample 0 {vddd}
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* Same solver settings as the acquire bench: gmin stepping straight away,
* KLU for the factoring.
.option method=gear reltol=1e-4 klu noopiter itl2=20 gminfactor=30
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsig) v(vhold)
let middle = @vdd[dc] / 2

* each step size centred on mid-supply, up, then down
let index = 0
foreach size 0.1 0.3 0.6 1.2 2.4
  let low = middle - $size / 2
  let high = middle + $size / 2
  alter @vsig[pwl] = [ 0 $&low 5n $&low 6n $&high ]
  tran 0.2n 165n
  set rising_run = $curplot
  alter @vsig[pwl] = [ 0 $&high 5n $&high 6n $&low ]
  tran 0.2n 165n
  set falling_run = $curplot

  * The first point of each run is the operating point at the other run's
  * final input with the switch closed, so it gives that run's settled value.
  foreach rising 1 0
    if $rising
      setplot $rising_run
      let settled = 0 * v(vhold) + {$falling_run}.v(vhold)[0]
    else
      setplot $falling_run
      let settled = 0 * v(vhold) + {$rising_run}.v(vhold)[0]
    end
    let vin = v(vsig)
    let vhold = v(vhold)
    set file = "acquisition_{$&index}.txt"
    wrdata $file vin vhold settled
    let index = index + 1
  end
end
.endc
.end
