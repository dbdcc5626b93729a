lomrail_fold branch-current balance
.include fixtures/bias.spice

.param plow=0
.option method=gear reltol=1e-4

* supply, the fold's through an ammeter
vsupply vdd 0 {vdd}
vfold vdd vddf 0

* Bias from the chip's bias generator, fed 10 uA from the bench mirror
xibias ibias vdd 0 bench_ibias
vpdh pd_h 0 0
vpdhb pd_hb vdd 0
xbias vdd 0 ibias pd_h pd_hb vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn lomrail_bias
vitp vdd itp 0
vitn vdd itn 0

* Class-AB gate biases for the floating source
xstacks vdd 0 vbn vbp vbab_p vbab_n nbabp nbabn bench_classab_stacks

* Output nodes held at the mid nodes of the class-AB stacks, where the output
* devices' gates sit in the buffer (within 15 mV at typical and fast). The
* class-AB link between them cancels in the difference of the two currents.
vgap ga_p sgap 0
egap sgap 0 nbabp 0 1
vgan ga_n sgan 0
egan sgan 0 nbabn 0 1

xdut vddf 0 ntop_a ntop_b pbot_a pbot_b ga_p ga_n vbpf vbpc vbnc vbab_p vbab_n lomrail_fold

* N-pair halves, 20 uA each, on at every common mode
* (below the switch point the tail switch carries them)
xmna sna vbn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=1
vna ntop_a sna 0
xmnb snb vbn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=1
vnb ntop_b snb 0

* P-pair halves, 20 uA each, on at low common mode only
egate pgate vdd vbp vdd {plow}
xmpa pbot_a pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
xmpb pbot_b pgate vdd vdd sg13_hv_pmos w=16u l=2u ng=1 m=1

.control
set num_threads=1
setplot const
let results = vector(6)

* mid common mode, N pair alone
alterparam plow = 0
reset
op
let top_ua = i(vfold)*1e6/2
let branch_ua = (i(vgap) - i(vgan))*1e6/2
let imbalance_ua = (i(vgap) + i(vgan))*1e6
let results[0] = branch_ua
let results[1] = imbalance_ua
let results[2] = 100*abs(imbalance_ua)/branch_ua
echo "fold_balance: mid common mode, top sources $&top_ua uA, output branch $&branch_ua uA"

* low common mode, P pair on as well
alterparam plow = 1
reset
op
let top_ua = i(vfold)*1e6/2
let branch_ua = (i(vgap) - i(vgan))*1e6/2
let imbalance_ua = (i(vgap) + i(vgan))*1e6
let results[3] = branch_ua
let results[4] = imbalance_ua
let results[5] = 100*abs(imbalance_ua)/branch_ua
echo "fold_balance: low common mode, top sources $&top_ua uA, output branch $&branch_ua uA"

let branch_mid_ua = results[0]
let imbalance_mid_ua = results[1]
let balance_mid_pct = results[2]
let branch_low_ua = results[3]
let imbalance_low_ua = results[4]
let balance_low_pct = results[5]
let balance_pct = balance_mid_pct
if balance_low_pct > balance_mid_pct
  let balance_pct = balance_low_pct
end
echo "branch_mid_ua = $&branch_mid_ua"
echo "imbalance_mid_ua = $&imbalance_mid_ua"
echo "balance_mid_pct = $&balance_mid_pct"
echo "branch_low_ua = $&branch_low_ua"
echo "imbalance_low_ua = $&imbalance_low_ua"
echo "balance_low_pct = $&balance_low_pct"
echo "balance_pct = $&balance_pct"
.endc
.end
