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
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 110 80 -110 80 {}
L 4 -110 80 -110 -80 {}
B 5 -72.5 -102.5 -67.5 -97.5 {name=a dir=inout sim_pinnumber=1}
L 4 -70 -100 -70 -80 {}
T {a} -64 -75 1 0 0.2 0.2 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=b dir=inout sim_pinnumber=2}
L 4 -20 -100 -20 -80 {}
T {b} -14 -75 1 0 0.2 0.2 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=phi dir=in sim_pinnumber=3}
L 4 -130 -60 -110 -60 {}
T {phi} -105 -66 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=phi_b dir=in sim_pinnumber=4}
L 4 -130 -20 -110 -20 {}
T {phi_b} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=phid dir=in sim_pinnumber=5}
L 4 -130 20 -110 20 {}
T {phid} -105 14 0 0 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=phid_b dir=in sim_pinnumber=6}
L 4 -130 60 -110 60 {}
T {phid_b} -105 54 0 0 0.2 0.2 {}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout sim_pinnumber=7}
L 4 20 -100 20 -80 {}
T {vdd} 26 -75 1 0 0.2 0.2 {}
B 5 67.5 -102.5 72.5 -97.5 {name=vss dir=inout sim_pinnumber=8}
L 4 70 -100 70 -80 {}
T {vss} 76 -75 1 0 0.2 0.2 {}
T {@symname} -110 85 0 0 0.3 0.3 {}
T {@name} -110 -160 0 0 0.3 0.3 {}
