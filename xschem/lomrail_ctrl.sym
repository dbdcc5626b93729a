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
B 5 -52.5 -142.5 -47.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -50 -140 -50 -120 {}
T {vdd} -44 -115 1 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 -140 0 -120 {}
T {vss} 6 -115 1 0 0.2 0.2 {}
B 5 47.5 -142.5 52.5 -137.5 {name=vddd dir=inout sim_pinnumber=3}
L 4 50 -140 50 -120 {}
T {vddd} 56 -115 1 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=sample dir=in sim_pinnumber=4}
L 4 -120 -100 -100 -100 {}
T {sample} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pd dir=in sim_pinnumber=5}
L 4 -120 -60 -100 -60 {}
T {pd} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=phi dir=out sim_pinnumber=6}
L 4 100 -100 120 -100 {}
T {phi} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=phi_b dir=out sim_pinnumber=7}
L 4 100 -60 120 -60 {}
T {phi_b} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=phid dir=out sim_pinnumber=8}
L 4 100 -20 120 -20 {}
T {phid} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=phid_b dir=out sim_pinnumber=9}
L 4 100 20 120 20 {}
T {phid_b} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=pd_h dir=out sim_pinnumber=10}
L 4 100 60 120 60 {}
T {pd_h} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=pd_hb dir=out sim_pinnumber=11}
L 4 100 100 120 100 {}
T {pd_hb} 95 94 0 1 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -200 0 0 0.3 0.3 {}
