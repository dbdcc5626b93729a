* lomrail loop gain across the common-mode range
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* tracking, comparator idle
vsig vsig 0 dc {vdd/2}
vsample ctl_sample 0 {vddd}
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vout inn vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler_open

* probes in the feedback wire, injection at node j
vmeter j inn dc 0
vinject j vout dc 0 ac 1
iinject 0 j dc 0 ac 0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Factor with KLU, and tie every node to ground through 1 Tohm so that nodes
* held only by capacitors (extracted wire pieces) leave the matrix regular;
* this takes a quarter off each operating point and moves no figure. Faster
* gmin stepping (noopiter, gminfactor=30) lost the operating point of a
* mismatch sample at vdd - 0.1 V, so it is not used here.
option klu rshunt=1e12
save v(inn) v(vout) vmeter#branch vinject#branch
let index = 0
set volts = ""

* common modes from 0.1 V in 0.1 V steps, the last one exactly vdd - 0.1 V
let top = @vdd[dc] - 0.1
let step = 1
let last = 0
while last < 1
  let cm = 0.1 * step
  if cm > top - 1e-3
    let cm = top
    let last = 1
  end
  alter vsig dc = cm

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 10 10k 1g
  let vx = v(inn)
  let vy = v(vout)
  set voltage_run = $curplot

  * Read the output devices after the AC run, whose own operating point
  * they hold, so that the common mode costs no third operating point.
  let nsat = @n.xbench.xdut.xbuffer.xoutput.xmon.nsg13_hv_nmos[vds] - @n.xbench.xdut.xbuffer.xoutput.xmon.nsg13_hv_nmos[vdss]
  let psat = @n.xbench.xdut.xbuffer.xoutput.xmop.nsg13_hv_pmos[vds] - @n.xbench.xdut.xbuffer.xoutput.xmop.nsg13_hv_pmos[vdss]
  echo "output margin at $&cm V: nmos $&nsat V, pmos $&psat V"

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 10 10k 1g
  let ix = i(vmeter)
  let iy = -i(vinject)
  let vx = {$voltage_run}.vx
  let vy = {$voltage_run}.vy
  set file = "loop_{$&index}.txt"
  wrdata $file vx vy ix iy
  set volts = "$volts $&cm"
  let index = index + 1
  let step = step + 1
end
echo "$volts" > loop_cm.txt
.endc
.end
