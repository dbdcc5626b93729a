* lomrail output noise while tracking, from .noise
.include fixtures/sampler.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vdd}
vcmp vcmp 0 {vdd}

* tracking at mid-supply, untrimmed, comparator idle
vsig vsig 0 dc {vdd/2} ac 1
vsample ctl_sample 0 {vddd}
vpd ctl_pd 0 0
vcmpclk ctl_cmp 0 0

xbench vsig ctl_sample ctl_pd ctl_cmp vhold vdd vddd vref vcmp
+ 0 0 0 0 0 0 0 0 0 0 0 0 bench_sampler

* poly resistor alone, to show that the kit's rppd makes thermal noise
icheck 0 rcheck dc 10u ac 1
xrcheck rcheck 0 0 rppd w=1u l=19u

* the circuit's temperature, for kT/C
btemperature temperature 0 v = temper

* KLU returns wrong noise figures, so this bench keeps the Sparse solver.
.option method=gear reltol=1e-4 noopiter itl2=20 gminfactor=30
.control
set num_threads=1
let boltzmann = 1.380649e-23
let hold_capacitance = 2e-12
let fmin = 1e3
let fmax = 1e9

* rppd check: integrated noise over 4kTR across 1 kHz to 1 MHz
op
let kelvin = v(temperature) + 273.15
let rcheck_ohm = v(rcheck) / 10e-6
set kelvin = "$&kelvin"
set rcheck_ohm = "$&rcheck_ohm"
noise v(rcheck) icheck dec 20 1k 1meg
let expected = sqrt(4 * boltzmann * $kelvin * $rcheck_ohm * (1e6 - 1e3))
let rppd_ratio = onoise_total / expected
echo "rppd_noise_ratio = $&rppd_ratio"
if rppd_ratio < 0.9
  echo "noise: the rppd check makes too little noise, the sampler figure would read low"
  quit 1
end

* hold node, with the 1 kohm source resistor of the bench and without it
noise v(vhold) vsig dec 20 $&fmin $&fmax
set with_source = "$&onoise_total"
alter @r.xbench.xopen.rsource[noisy] = 0
noise v(vhold) vsig dec 20 $&fmin $&fmax
let tracking = onoise_total

* spectrum of that run, from the plot made before its total
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
setplot noise6
if tracking <= 0
  echo "noise: no output noise"
  quit 1
end

* sampled noise: tracking noise and kT/C of the hold capacitor, added in power
let ktc = sqrt(boltzmann * $kelvin / hold_capacitance)
let total = sqrt(tracking^2 + ktc^2)
let with_source_uv = 1e6 * $with_source
let tracking_uv = 1e6 * tracking
let ktc_uv = 1e6 * ktc
let total_uv = 1e6 * total
echo "noise_with_source_uv = $&with_source_uv"
echo "noise_tracking_uv = $&tracking_uv"
echo "noise_ktc_uv = $&ktc_uv"
echo "noise_total_uv = $&total_uv"
.endc
.end
