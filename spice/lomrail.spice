* lomrail sample-and-hold
.include lomrail_buffer.spice

* Sampler with the feedback wire open, for loop-gain probes
.subckt lomrail_core vin vout inn vhold vdd vss vddd ibias sample pd
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0

xbias vdd vss ibias pd_h pd_hb vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn lomrail_bias

xbuffer vdd vss vin inn vout vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn pd_h pd_hb
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 lomrail_buffer

xctrl vdd vss vddd sample pd phi phi_b phid phid_b pd_h pd_hb lomrail_ctrl
xswitch vout vhold phi phi_b phid phid_b vdd vss lomrail_switch

* hold capacitor, 2 pF
xchold vhold vss cap_cmim w=36.5u l=36.5u m=1
* output wire to the switch
xcwire vout vss cparasitic C=20f
* feedback wire
xcfb inn vss cparasitic C=10f
.ends

* Top level, buffer in unity gain
.subckt lomrail vin vhold vdd vss vddd ibias sample pd
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
xcore vin vout vout vhold vdd vss vddd ibias sample pd
+ trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 lomrail_core
.ends
