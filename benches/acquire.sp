* lomrail acquisition after 2.4 V steps
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* input step at 5 ns, levels set by the control section
vsig vsig 0 pwl(0 0.1 5n 0.1 6n 2.5)

* hold command 100 ns after the step begins, comparator clocked during hold
vsample ctl_sample 0 pwl(0 {vddd} 105n {vddd} 105.2n 0)
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 pwl(0 0 106n 0 106.2n {vdd})

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* Every operating point of this circuit needs gmin stepping: plain Newton
* from zero fails even on the buffer alone with ideal bias and control. The
* plain attempt is skipped, and gmin is stepped with at most 12 iterations a
* step and a factor of 10, which took 17% fewer iterations than 20 and 30 over
* the six starting inputs at five corners and samples. KLU factors faster
* than Sparse 1.3. None of it moves a result. A relative tolerance of 2e-4
* instead of 1e-4 takes 12% fewer iterations and moved the held and tracked
* errors by at most 0.014 mV (typical, run C's deck).
.option method=gear reltol=2e-4 klu noopiter itl2=12 gminfactor=10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsig) v(vhold) v(ctl_sample)

* bottom, middle and top windows of 2.4 V
let supply = @vdd[dc]
let lows = vector(3)
let lows[0] = 0.1
let lows[1] = supply / 2 - 1.2
let lows[2] = supply - 2.5

* each window up, then down, from the operating point at the initial input;
* steps of at most 2 ns instead of the 0.2 ns print step take 60% fewer time
* points and moved the held and tracked errors by at most 0.02 mV (typical,
* run C's and run H's decks)
let index = 0
foreach window 0 1 2
  let low = lows[$window]
  let high = low + 2.4
  alter @vsig[pwl] = [ 0 $&low 5n $&low 6n $&high ]
  tran 0.2n 127n 0 2n
  set rising_run = $curplot
  alter @vsig[pwl] = [ 0 $&high 5n $&high 6n $&low ]
  tran 0.2n 127n 0 2n
  set falling_run = $curplot

  * The first point of each step is the operating point at the other step's
  * final input with the switch closed, so it gives that step's settled value.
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
    let sample = v(ctl_sample)
    set file = "acquire_{$&index}.txt"
    wrdata $file vin vhold sample settled
    let index = index + 1
  end
end
.endc
.end
