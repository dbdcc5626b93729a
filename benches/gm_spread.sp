lomrail_input summed transconductance against common mode
.include fixtures/bias_fold.spice
* Every operating point here needs gmin stepping, so the plain Newton attempt
* is skipped and gmin stepped as in the sampler's decks: 35 to 41% fewer
* iterations at the four corners of run H, the same figures.
.option method=gear reltol=1e-4 noopiter itl2=12 gminfactor=10

* Feed the supply, 10 uA into the bias generator and its trim references
vsupply vdd 0 {vdd}
xibias ibias vdd 0 bench_ibias
vpdh pd_h 0 0
vpdhb pd_hb vdd 0
xbias vdd 0 ibias pd_h pd_hb vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn lomrail_bias
vitp vdd itp 0
vitn vdd itn 0

* Class-AB gate biases for the floating source
xstacks vdd 0 vbn vbp vbab_p vbab_n nsp nsn bench_classab_stacks

* Hold the fold's outputs at the stacks' mid nodes, where the output gates sit in the buffer
egap ga_p 0 nsp 0 1
egan ga_n 0 nsn 0 1
xfold vdd 0 fold_na fold_nb fold_pa fold_pb ga_p ga_n vbpf vbpc vbnc vbab_p vbab_n lomrail_fold

* Measure the currents between the stage and the fold nodes
vna fold_na ntop_a 0
vnb fold_nb ntop_b 0
vpa pbot_a fold_pa 0
vpb pbot_b fold_pb 0

* Drive 1 V of differential small signal about the common mode. The trim nodes
* carry no DAC current and sit on their resistors.
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
xdut vdd 0 inp inn ntop_a ntop_b pbot_a pbot_b vbnt vbp vbps vbsw trim_p trim_n lomrail_input

.csparam supply = {vdd}
.control
set num_threads=1
save vna#branch vnb#branch vpa#branch vpb#branch egap#branch egan#branch

* Prepare the common-mode steps and their results
setplot const
let points = floor((supply - 0.2)/0.1 + 1.5)
let common = vector(points)*0.1 + 0.1
let gm_n = vector(points)
let gm_p = vector(points)
let gm_out = vector(points)
let mid = vector(3)

* Take the transconductance at mid-supply first
let level = supply/2
alter vcm dc = $&level
ac lin 1 1k 1k
let mid[0] = 1e6*real(i(vnb) - i(vna))
let mid[1] = 1e6*real(i(vpa) - i(vpb))
let mid[2] = 1e6*abs(real(i(egap) + i(egan)))
setplot const
let gmn_mid = mid[0]
let gmp_mid = mid[1]
let gm_mid_us = gmn_mid + gmp_mid
let gm_out_mid_us = mid[2]
echo "gm_spread: mid-supply $&level V, N $&gmn_mid uS, P $&gmp_mid uS, fold outputs $&gm_out_mid_us uS"

* Step the common mode from 0.1 V to vdd - 0.1 V
setplot const
let index = 0
while index < points
  let level = common[index]
  alter vcm dc = $&level
  ac lin 1 1k 1k
  let gm_n[index] = 1e6*real(i(vnb) - i(vna))
  let gm_p[index] = 1e6*real(i(vpa) - i(vpb))
  let gm_out[index] = 1e6*abs(real(i(egap) + i(egan)))
  setplot const
  let gmn_now = gm_n[index]
  let gmp_now = gm_p[index]
  let gm_now = gmn_now + gmp_now
  let out_now = gm_out[index]
  echo "gm_spread: common mode $&level V, N $&gmn_now uS, P $&gmp_now uS, sum $&gm_now uS, fold outputs $&out_now uS"
  let index = index + 1
end

* Report the largest deviation from the mid-supply value, at the fold nodes
* and, for comparison, at the fold's held outputs
let gm_total = gm_n + gm_p
let deviation = 100*abs(gm_total/gm_mid_us - 1)
let spread_pct = vecmax(deviation)
let gm_min_us = vecmin(gm_total)
let gm_max_us = vecmax(gm_total)
let fold_out_spread_pct = vecmax(100*abs(gm_out/gm_out_mid_us - 1))
echo "gm_mid_us = $&gm_mid_us"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "spread_pct = $&spread_pct"
echo "fold_out_spread_pct = $&fold_out_spread_pct"
.endc
.end
