* Rail-to-rail buffer
.subckt lomrail_buffer vdd vss inp inn vout vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn pd_h pd_hb
+ tp5 tp4 tp3 tp2 tp1 tp0 tn5 tn4 tn3 tn2 tn1 tn0

xinput vdd vss inp inn ntop_a ntop_b pbot_a pbot_b vbnt vbp vbps vbsw trim_p trim_n lomrail_input
xfold vdd vss ntop_a ntop_b pbot_a pbot_b ga_p ga_n vbpf vbpc vbnc vbab_p vbab_n lomrail_fold
xoutput vdd vss ga_p ga_n ntop_b pbot_b vout vbp vbn vbab_p vbab_n pd_h pd_hb lomrail_output

* trim DACs, one a pair
xtrimp vdd vss pd_h pd_hb itp tp5 tp4 tp3 tp2 tp1 tp0 trim_p lomrail_trim_dac
xtrimn vdd vss pd_h pd_hb itn tn5 tn4 tn3 tn2 tn1 tn0 trim_n lomrail_trim_dac
.ends
