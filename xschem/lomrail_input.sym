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
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -60 -140 -60 -120 {}
T {vdd} -54 -115 1 0 0.2 0.2 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -20 -140 -20 -120 {}
T {vss} -14 -115 1 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in sim_pinnumber=3}
L 4 -120 -100 -100 -100 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in sim_pinnumber=4}
L 4 -120 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ntop_a dir=out sim_pinnumber=5}
L 4 100 -100 120 -100 {}
T {ntop_a} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ntop_b dir=out sim_pinnumber=6}
L 4 100 -60 120 -60 {}
T {ntop_b} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pbot_a dir=out sim_pinnumber=7}
L 4 100 -20 120 -20 {}
T {pbot_a} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=pbot_b dir=out sim_pinnumber=8}
L 4 100 20 120 20 {}
T {pbot_b} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbnt dir=in sim_pinnumber=9}
L 4 -120 -20 -100 -20 {}
T {vbnt} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in sim_pinnumber=10}
L 4 -120 20 -100 20 {}
T {vbp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbps dir=in sim_pinnumber=11}
L 4 -120 60 -100 60 {}
T {vbps} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbsw dir=in sim_pinnumber=12}
L 4 -120 100 -100 100 {}
T {vbsw} -95 94 0 0 0.2 0.2 {}
B 5 17.5 -142.5 22.5 -137.5 {name=trim_p dir=inout sim_pinnumber=13}
L 4 20 -140 20 -120 {}
T {trim_p} 26 -115 1 0 0.2 0.2 {}
B 5 57.5 -142.5 62.5 -137.5 {name=trim_n dir=inout sim_pinnumber=14}
L 4 60 -140 60 -120 {}
T {trim_n} 66 -115 1 0 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -200 0 0 0.3 0.3 {}
