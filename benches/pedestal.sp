lomrail pedestal and hold droop against held level
.include ../build/xschem/lomrail_ctrl.spice
.include ../build/xschem/lomrail_switch.spice
.include fixtures/comparator.spice

.param level1=0.1
.param level2={0.1+(vdd-0.2)/6}
.param level3={0.1+2*(vdd-0.2)/6}
.param level4={0.1+3*(vdd-0.2)/6}
.param level5={0.1+4*(vdd-0.2)/6}
.param level6={0.1+5*(vdd-0.2)/6}
.param level7={vdd-0.1}
.param thold=12n
.param edge_fast=0.2n
.param edge_slow=1n
.param dummy_delay=0.3n

* supplies and comparator reference
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vref vref 0 {vdd/2}

* control pins, hold at 10 ns
vsample sample_src 0 pwl(0 {vddd} 10n {vddd} 10.2n 0)
vpd pd_src 0 0

* comparator clock, 5 ns into hold
vclk clk 0 pwl(0 0 17n 0 17.2n {vdd})

* ideal gate phases, 0.2 ns edges from 12 ns, about where lomrail_ctrl opens the switch
vphi02 phi02 0 pwl(0 {vdd} {thold} {vdd} {thold+edge_fast} 0)
vphib02 phib02 0 pwl(0 0 {thold} 0 {thold+edge_fast} {vdd})
vphid02 phid02 0 pwl(0 0 {thold+edge_fast+dummy_delay} 0 {thold+2*edge_fast+dummy_delay} {vdd})
vphidb02 phidb02 0 pwl(0 {vdd} {thold+edge_fast+dummy_delay} {vdd} {thold+2*edge_fast+dummy_delay} 0)

* ideal gate phases, 1 ns edges
vphi1 phi1 0 pwl(0 {vdd} {thold} {vdd} {thold+edge_slow} 0)
vphib1 phib1 0 pwl(0 0 {thold} 0 {thold+edge_slow} {vdd})
vphid1 phid1 0 pwl(0 0 {thold+edge_slow+dummy_delay} 0 {thold+edge_slow+edge_fast+dummy_delay} {vdd})
vphidb1 phidb1 0 pwl(0 {vdd} {thold+edge_slow+dummy_delay} {vdd} {thold+edge_slow+edge_fast+dummy_delay} 0)

* buffer output resistance, switch, hold capacitor and comparator
.subckt sampler hold src phi phi_b phid phid_b clk vref vdd
ra src a 200
xswitch a hold phi phi_b phid phid_b vdd 0 lomrail_switch
xhold hold 0 cap_cmim w=36.5u l=36.5u
* bottom plate on vss, so only the vhold route is loaded
xwire hold 0 cparasitic C=10f
xcomparator hold vref clk vdd 0 bench_comparator
.ends

* sampler run by its own lomrail_ctrl from the sample pin
.subckt controlled hold src sample_src pd_src clk vref vdd vddd
rsample sample_src sample 100
rpd pd_src pd 100
xctrl vdd 0 vddd sample pd phi phi_b phid phid_b pd_h pd_hb lomrail_ctrl
xsampler hold src phi phi_b phid phid_b clk vref vdd sampler
.ends

* held levels
vlevel1 in1 0 {level1}
vlevel2 in2 0 {level2}
vlevel3 in3 0 {level3}
vlevel4 in4 0 {level4}
vlevel5 in5 0 {level5}
vlevel6 in6 0 {level6}
vlevel7 in7 0 {level7}

* case 1, lomrail_ctrl
xc1 hc1 in1 sample_src pd_src clk vref vdd vddd controlled
xc2 hc2 in2 sample_src pd_src clk vref vdd vddd controlled
xc3 hc3 in3 sample_src pd_src clk vref vdd vddd controlled
xc4 hc4 in4 sample_src pd_src clk vref vdd vddd controlled
xc5 hc5 in5 sample_src pd_src clk vref vdd vddd controlled
xc6 hc6 in6 sample_src pd_src clk vref vdd vddd controlled
xc7 hc7 in7 sample_src pd_src clk vref vdd vddd controlled

* case 2, ideal 0.2 ns edges
xf1 hf1 in1 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf2 hf2 in2 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf3 hf3 in3 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf4 hf4 in4 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf5 hf5 in5 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf6 hf6 in6 phi02 phib02 phid02 phidb02 clk vref vdd sampler
xf7 hf7 in7 phi02 phib02 phid02 phidb02 clk vref vdd sampler

* case 3, ideal 1 ns edges
xs1 hs1 in1 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs2 hs2 in2 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs3 hs3 in3 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs4 hs4 in4 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs5 hs5 in5 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs6 hs6 in6 phi1 phib1 phid1 phidb1 clk vref vdd sampler
xs7 hs7 in7 phi1 phib1 phid1 phidb1 clk vref vdd sampler

* droop, the buffer side swings 2.4 V during hold
vfall infall 0 pwl(0 2.7 25n 2.7 26n 0.3)
vrise inrise 0 pwl(0 0.3 25n 0.3 26n 2.7)
xdfall hdfall infall sample_src pd_src clk vref vdd vddd controlled
xdrise hdrise inrise sample_src pd_src clk vref vdd vddd controlled

* rshunt, because the operating point does not converge at fast without it
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save hc1 hc2 hc3 hc4 hc5 hc6 hc7 hf1 hf2 hf3 hf4 hf5 hf6 hf7 hs1 hs2 hs3 hs4 hs5 hs6 hs7 hdfall hdrise
let points = 0
tran 10p 125n

* stop unless the run reached its end
let points = length(time)
if points < 10
  echo "pedestal: transient failed, no figures"
  quit 1
end
let stop_time = time[points - 1]
if stop_time < 124.9n
  echo "pedestal: transient stopped early, no figures"
  quit 1
end

* pedestal 4.9 ns after the hold edge, kickback 7 ns after the comparator clock
let pedestal_ctrl = vector(7)
let pedestal_fast = vector(7)
let pedestal_slow = vector(7)
let kickback = vector(7)
foreach k 1 2 3 4 5 6 7
  meas tran c_before find v(hc$k) at=9.9n
  meas tran c_after find v(hc$k) at=16.9n
  meas tran c_clocked find v(hc$k) at=24n
  meas tran f_before find v(hf$k) at=9.9n
  meas tran f_after find v(hf$k) at=16.9n
  meas tran s_before find v(hs$k) at=9.9n
  meas tran s_after find v(hs$k) at=16.9n
  let index = $k - 1
  let pedestal_ctrl[index] = 1000*(c_after - c_before)
  let pedestal_fast[index] = 1000*(f_after - f_before)
  let pedestal_slow[index] = 1000*(s_after - s_before)
  let kickback[index] = 1000*(c_clocked - c_after)
  let level = c_before
  let ctrl_mv = pedestal_ctrl[index]
  let fast_mv = pedestal_fast[index]
  let slow_mv = pedestal_slow[index]
  let kick_mv = kickback[index]
  echo "level $&level V: pedestal $&ctrl_mv mV (lomrail_ctrl), $&fast_mv mV (0.2 ns), $&slow_mv mV (1 ns), kickback $&kick_mv mV"
end

* droop over 100 ns while the buffer side swings
meas tran fall_start find v(hdfall) at=24.9n
meas tran fall_max max v(hdfall) from=24.9n to=125n
meas tran fall_min min v(hdfall) from=24.9n to=125n
meas tran rise_start find v(hdrise) at=24.9n
meas tran rise_max max v(hdrise) from=24.9n to=125n
meas tran rise_min min v(hdrise) from=24.9n to=125n
let droop_fall = 1000*max(abs(fall_max - fall_start), abs(fall_min - fall_start))
let droop_rise = 1000*max(abs(rise_max - rise_start), abs(rise_min - rise_start))
echo "droop: $&droop_fall mV with a falling 2.7 to 0.3 V, $&droop_rise mV with a rising 0.3 to 2.7 V"

* report the worst of each case
let pedestal_max = vecmax(abs(pedestal_ctrl))
let pedestal_edge02_max = vecmax(abs(pedestal_fast))
let pedestal_edge1_max = vecmax(abs(pedestal_slow))
let kickback_max = vecmax(abs(kickback))
let droop_max = max(droop_fall, droop_rise)
echo "pedestal_max_mv = $&pedestal_max"
echo "pedestal_edge02_max_mv = $&pedestal_edge02_max"
echo "pedestal_edge1_max_mv = $&pedestal_edge1_max"
echo "kickback_max_mv = $&kickback_max"
echo "droop_max_mv = $&droop_max"
.endc
.end
