lomrail switch on-resistance against level
.include ../build/xschem/lomrail_switch.spice

vvdd vdd 0 {vdd}
vlevel a 0 dc 0.1

* test current out of the hold side
isense b 0 dc 10u

* switch closed, dummies off
xswitch a b vdd 0 0 vdd vdd 0 lomrail_switch

* tight tolerances because the drop is only a few millivolts
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
op
let top = v(vdd) - 0.1
dc vlevel 0.1 $&top 0.02

* stop unless the sweep reached vdd - 0.1 V
let points = length(v(a))
let last_level = v(a)[points - 1]
if last_level < top - 0.021
  echo "switch_ron: sweep failed, no figures"
  quit 1
end

let ron = (v(a) - v(b))/10u
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let worst_level = vecmax((ron ge ron_max)*v(a))
let rc_max = ron_max*2p/1n
echo "switch_ron: $&points levels, on-resistance $&ron_min to $&ron_max ohm, worst at $&worst_level V"
echo "ron_max_ohm = $&ron_max"
echo "rc_max_ns = $&rc_max"
.endc
.end
