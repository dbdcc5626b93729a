trim DAC transfer, compliance and power-down leakage

.param pd=0 sign=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 level={vdd/2}
.option method=gear reltol=1e-4

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 {2u*(1-pd)}

* static vdd-level pins
vpd pd_h 0 {vdd*pd}
vpdb pd_hb 0 {vdd*(1-pd)}
vcode5 code5 0 {vdd*sign}
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}

* output held at a fixed voltage, positive current flows out of iout
vout iout 0 {level}

xdac vdd vss pd_h pd_hb iref code5 code4 code3 code2 code1 code0 iout lomrail_trim_dac

.save i(vout) i(vsupply) v(vdd)

.control
set num_threads=1

* keep results in the constants plot, since every op opens a new plot
setplot const
let nominal = 31*60e-9
let vddv = 0
let half = 0
let top = 0
let current = vector(63)
let index = 0
let source_pct = 0
let sink_pct = 0
let leak_source = 0

* read the supply of this corner
op
let vddv = v(vdd)
echo "trim_dac: vdd $&vddv V"

* step every signed code at vdd/2; each op starts from scratch, so altering
* the sources gives what changing the parameters and re-parsing gave
let half = vddv/2
alter vout dc = $&half
let index = 0
while index < 63
  let code = index - 31
  let magnitude = abs(code)
  let sign = code > 0
  let b4 = floor(magnitude/16)
  let rest = magnitude - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v5 = vddv*sign
  let v4 = vddv*b4
  let v3 = vddv*b3
  let v2 = vddv*b2
  let v1 = vddv*b1
  let v0 = vddv*b0
  alter vcode5 dc = $&v5
  alter vcode4 dc = $&v4
  alter vcode3 dc = $&v3
  alter vcode2 dc = $&v2
  alter vcode1 dc = $&v1
  alter vcode0 dc = $&v0
  op
  let current[index] = i(vout)
  let index = index + 1
end
echo "trim_dac: 63 codes stepped"

* derive LSB, full scale and DNL
let source_full = current[62]
let sink_full = -current[0]
let lsb = (current[62] - current[0])/62
let dnl_max = 0
let step_min = 1
let index = 1
while index < 63
  let step = (current[index] - current[index-1])/lsb
  let error = abs(step - 1)
  if error > dnl_max
    let dnl_max = error
  end
  if step < step_min
    let step_min = step
  end
  let index = index + 1
end
let lsb_na = lsb*1e9
let source_ua = source_full*1e6
let sink_ua = sink_full*1e6
let step_min_lsb = step_min
echo "lsb_na = $&lsb_na"
echo "full_scale_source_ua = $&source_ua"
echo "full_scale_sink_ua = $&sink_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "step_min_lsb = $&step_min_lsb"

* full-code current and supply at vdd/2
alter vcode5 dc = $&vddv
alter vcode4 dc = $&vddv
alter vcode3 dc = $&vddv
alter vcode2 dc = $&vddv
alter vcode1 dc = $&vddv
alter vcode0 dc = $&vddv
op
let supply_ua = -i(vsupply)*1e6
echo "supply_ua = $&supply_ua"

* source compliance, vdd/2 to vdd - 0.08 V
let top = vddv - 0.08
dc vout $&half $&top 0.01
let source_pct = 100*vecmin(i(vout))/nominal
echo "source_compliance_pct = $&source_pct"

* sink compliance, 0.8 V to vdd - 0.5 V
alter vcode5 dc = 0
let top = vddv - 0.5
dc vout 0.8 $&top 0.01
let sink_pct = -100*vecmax(i(vout))/nominal
echo "sink_compliance_pct = $&sink_pct"
let compliance = min(source_pct, sink_pct)
echo "compliance_pct = $&compliance"

* power-down leakage, both signs at full code
alter vpd dc = $&vddv
alter vpdb dc = 0
alter iref dc = 0
alter vcode5 dc = $&vddv
alter vout dc = $&half
op
let leak_source = abs(i(vout))
alter vcode5 dc = 0
op
let leak_sink = abs(i(vout))
let off_leak_na = max(leak_source, leak_sink)*1e9
echo "off_leak_na = $&off_leak_na"
let pd_supply_na = -i(vsupply)*1e9
echo "pd_supply_na = $&pd_supply_na"
.endc
.end
