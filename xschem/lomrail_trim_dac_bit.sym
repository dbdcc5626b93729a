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
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -140 0 -120 {}
T {vdd} 6 -115 1 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 120 0 140 {}
T {vss} 6 90 1 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=pgate dir=in sim_pinnumber=3}
L 4 -140 -80 -120 -80 {}
T {pgate} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ngate dir=in sim_pinnumber=4}
L 4 -140 -40 -120 -40 {}
T {ngate} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=code dir=in sim_pinnumber=5}
L 4 -140 80 -120 80 {}
T {code} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=source_gate dir=out sim_pinnumber=6}
L 4 120 -40 140 -40 {}
T {source_gate} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=sink_gate dir=out sim_pinnumber=7}
L 4 120 40 140 40 {}
T {sink_gate} 115 34 0 1 0.2 0.2 {}
T {@symname} -115 95 0 0 0.2 0.2 {}
T {@name} 10 -170 0 0 0.3 0.3 {}
