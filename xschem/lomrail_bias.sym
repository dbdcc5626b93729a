v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
B 5 -32.5 -222.5 -27.5 -217.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -30 -220 -30 -200 {}
T {vdd} -24 -195 1 0 0.2 0.2 {}
B 5 27.5 -222.5 32.5 -217.5 {name=vss dir=inout sim_pinnumber=2}
L 4 30 -220 30 -200 {}
T {vss} 36 -195 1 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=ibias dir=in sim_pinnumber=3}
L 4 -120 -180 -100 -180 {}
T {ibias} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=pd_h dir=in sim_pinnumber=4}
L 4 -120 -140 -100 -140 {}
T {pd_h} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pd_hb dir=in sim_pinnumber=5}
L 4 -120 -100 -100 -100 {}
T {pd_hb} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=vbn dir=out sim_pinnumber=6}
L 4 100 -180 120 -180 {}
T {vbn} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=vbnt dir=out sim_pinnumber=7}
L 4 100 -140 120 -140 {}
T {vbnt} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vbp dir=out sim_pinnumber=8}
L 4 100 -100 120 -100 {}
T {vbp} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vbpf dir=out sim_pinnumber=9}
L 4 100 -60 120 -60 {}
T {vbpf} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vbpc dir=out sim_pinnumber=10}
L 4 100 -20 120 -20 {}
T {vbpc} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vbnc dir=out sim_pinnumber=11}
L 4 100 20 120 20 {}
T {vbnc} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vbps dir=out sim_pinnumber=12}
L 4 100 60 120 60 {}
T {vbps} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vbsw dir=out sim_pinnumber=13}
L 4 100 100 120 100 {}
T {vbsw} 95 94 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=itp dir=out sim_pinnumber=14}
L 4 100 140 120 140 {}
T {itp} 95 134 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=itn dir=out sim_pinnumber=15}
L 4 100 180 120 180 {}
T {itn} 95 174 0 1 0.2 0.2 {}
T {@symname} -100 205 0 0 0.3 0.3 {}
T {@name} -100 -280 0 0 0.3 0.3 {}
