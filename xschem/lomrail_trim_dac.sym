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
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
B 5 -42.5 -202.5 -37.5 -197.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -40 -200 -40 -180 {}
T {vdd} -34 -175 1 0 0.2 0.2 {}
B 5 37.5 -202.5 42.5 -197.5 {name=vss dir=inout sim_pinnumber=2}
L 4 40 -200 40 -180 {}
T {vss} 46 -175 1 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=pd_h dir=in sim_pinnumber=3}
L 4 -140 -160 -120 -160 {}
T {pd_h} -115 -166 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=pd_hb dir=in sim_pinnumber=4}
L 4 -140 -120 -120 -120 {}
T {pd_hb} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=iref dir=in sim_pinnumber=5}
L 4 -140 -80 -120 -80 {}
T {iref} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=code5 dir=in sim_pinnumber=6}
L 4 -140 -40 -120 -40 {}
T {code5} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=code4 dir=in sim_pinnumber=7}
L 4 -140 0 -120 0 {}
T {code4} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=code3 dir=in sim_pinnumber=8}
L 4 -140 40 -120 40 {}
T {code3} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=code2 dir=in sim_pinnumber=9}
L 4 -140 80 -120 80 {}
T {code2} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=code1 dir=in sim_pinnumber=10}
L 4 -140 120 -120 120 {}
T {code1} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=code0 dir=in sim_pinnumber=11}
L 4 -140 160 -120 160 {}
T {code0} -115 154 0 0 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=iout dir=out sim_pinnumber=12}
L 4 120 -160 140 -160 {}
T {iout} 115 -166 0 1 0.2 0.2 {}
T {@symname} -120 185 0 0 0.3 0.3 {}
T {@name} -120 -260 0 0 0.3 0.3 {}
