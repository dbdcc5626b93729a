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
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
B 5 -32.5 -202.5 -27.5 -197.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -30 -200 -30 -180 {}
T {vdd} -24 -175 1 0 0.2 0.2 {}
B 5 27.5 -202.5 32.5 -197.5 {name=vss dir=inout sim_pinnumber=2}
L 4 30 -200 30 -180 {}
T {vss} 36 -175 1 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=ntop_a dir=in sim_pinnumber=3}
L 4 -120 -160 -100 -160 {}
T {ntop_a} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=ntop_b dir=in sim_pinnumber=4}
L 4 -120 -120 -100 -120 {}
T {ntop_b} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pbot_a dir=in sim_pinnumber=5}
L 4 -120 -80 -100 -80 {}
T {pbot_a} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pbot_b dir=in sim_pinnumber=6}
L 4 -120 -40 -100 -40 {}
T {pbot_b} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=ga_p dir=out sim_pinnumber=7}
L 4 100 -160 120 -160 {}
T {ga_p} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=ga_n dir=out sim_pinnumber=8}
L 4 100 -120 120 -120 {}
T {ga_n} 95 -126 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbpf dir=in sim_pinnumber=9}
L 4 -120 0 -100 0 {}
T {vbpf} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbpc dir=in sim_pinnumber=10}
L 4 -120 40 -100 40 {}
T {vbpc} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbnc dir=in sim_pinnumber=11}
L 4 -120 80 -100 80 {}
T {vbnc} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbab_p dir=in sim_pinnumber=12}
L 4 -120 120 -100 120 {}
T {vbab_p} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbab_n dir=in sim_pinnumber=13}
L 4 -120 160 -100 160 {}
T {vbab_n} -95 154 0 0 0.2 0.2 {}
T {@symname} -100 185 0 0 0.3 0.3 {}
T {@name} -100 -260 0 0 0.3 0.3 {}
