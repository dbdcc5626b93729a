* lomrail input stage shift, summed gm and switch point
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

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* The step from the ground rail to 0.05 V needs more than the default 50
* iterations at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12 itl2=200
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsig) v(vdd) v(xbench.xopen.xdut.vbsw) v(xbench.xopen.xdut.xbuffer.xinput.gpp)
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmn2.nsg13_hv_nmos[gm] @n.xbench.xopen.xdut.xbuffer.xinput.xmp2.nsg13_hv_pmos[gm]
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmp1.nsg13_hv_pmos[ids] @n.xbench.xopen.xdut.xbuffer.xinput.xmp2.nsg13_hv_pmos[ids]
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmnt.nsg13_hv_nmos[vds] @n.xbench.xopen.xdut.xbuffer.xinput.xmnt.nsg13_hv_nmos[vdss]

* sweep the common mode from rail to rail at the corner's supply, then at both battery ends
let supplies = vector(3)
let supplies[0] = @vdd[dc]
let supplies[1] = 3.0
let supplies[2] = 3.6
let index = 0
while index < 3
  let supply = supplies[index]
  alter vdd dc = supply
  alter vref dc = supply
  alter vcmp dc = supply
  dc vsig 0 $&supply 0.05
  let vin = v(vsig)
  let shift = v(xbench.xopen.xdut.xbuffer.xinput.gpp) - v(vsig)
  let gmn = @n.xbench.xopen.xdut.xbuffer.xinput.xmn2.nsg13_hv_nmos[gm]
  let gmp = @n.xbench.xopen.xdut.xbuffer.xinput.xmp2.nsg13_hv_pmos[gm]
  let ip = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmp1.nsg13_hv_pmos[ids] + @n.xbench.xopen.xdut.xbuffer.xinput.xmp2.nsg13_hv_pmos[ids])
  let vbsw = v(xbench.xopen.xdut.vbsw)
  let tail = @n.xbench.xopen.xdut.xbuffer.xinput.xmnt.nsg13_hv_nmos[vds] - @n.xbench.xopen.xdut.xbuffer.xinput.xmnt.nsg13_hv_nmos[vdss]
  set file = "input_gm_{$&index}.txt"
  wrdata $file vin shift gmn gmp ip vbsw tail
  let index = index + 1
end
let first = supplies[0]
echo "$&first 3.0 3.6" > input_supplies.txt
.endc
.end
