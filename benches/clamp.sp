* lomrail follower-source clamp against input level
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vsig) v(xbench.xopen.xdut.xbuffer.xinput.sfp) v(xbench.xopen.xdut.xbuffer.xinput.clamp_gate)
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmir1.nsg13_hv_pmos[ids] @n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[ids]
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmcl1.nsg13_hv_pmos[ids] @n.xbench.xopen.xdut.xbuffer.xinput.xmcl2.nsg13_hv_pmos[ids]
+ @n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[vds] @n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[vdss]

* sweep the input from rail to rail in 50 mV steps
let supply = @vdd[dc]
dc vsig 0 $&supply 0.05

* stop unless the sweep reached the supply
let points = length(v(vsig))
let last_level = v(vsig)[points - 1]
if last_level < supply - 0.001
  echo "clamp: sweep failed, no figures"
  quit 1
end

* shift and clamp currents of both sides
let shift_n = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmir1.nsg13_hv_pmos[ids])
let shift_p = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[ids])
let clamp_n = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmcl1.nsg13_hv_pmos[ids])
let clamp_p = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmcl2.nsg13_hv_pmos[ids])

* clamp current up to 1.5 V of input, against the shift current
let below = v(vsig) le 1.5001
let leak_n = vecmax(below * clamp_n / shift_n) * 100
let leak_p = vecmax(below * clamp_p / shift_p) * 100
let leak = leak_p
if leak_n > leak_p
  let leak = leak_n
end

* pick the points at mid-supply and vdd - 0.1 V, one point in each mask
let middle = abs(v(vsig) - supply / 2) lt 0.001
let top = abs(v(vsig) - supply + 0.1) lt 0.001
if vecmax(middle) < 0.5 or vecmax(top) < 0.5
  echo "clamp: mid-supply or vdd - 0.1 V not on the sweep, no figures"
  quit 1
end

* shift current at vdd - 0.1 V against mid-supply, the larger change of the two sides
let change_n = (vecmax(top * shift_n) / vecmax(middle * shift_n) - 1) * 100
let change_p = (vecmax(top * shift_p) / vecmax(middle * shift_p) - 1) * 100
let change = change_p
if abs(change_n) > abs(change_p)
  let change = change_n
end

* clamp level and the shift source's saturation margin at the top
let level = vecmax(top * v(xbench.xopen.xdut.xbuffer.xinput.sfp))
let gate = vecmax(top * v(xbench.xopen.xdut.xbuffer.xinput.clamp_gate))
let headroom = abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[vds]) - abs(@n.xbench.xopen.xdut.xbuffer.xinput.xmir2.nsg13_hv_pmos[vdss])
let margin = vecmax(top * headroom) + vecmin(top * headroom)
let shift_middle = vecmax(middle * shift_p) * 1e6
let shift_top = vecmax(top * shift_p) * 1e6
echo "clamp: vdd $&supply V, shift current $&shift_middle uA at mid-supply, $&shift_top uA at vdd - 0.1 V"
echo "clamp: clamp gate $&gate V, follower source held at $&level V, shift source vds - vdsat $&margin V"
echo "clamp_leak_pct = $&leak"
echo "shift_change_pct = $&change"
echo "clamp_level_v = $&level"
echo "shift_margin_v = $&margin"
.endc
.end
