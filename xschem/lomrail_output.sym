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
L 4 -110 -120 110 -120 {}
L 4 110 -120 110 120 {}
L 4 110 120 -110 120 {}
L 4 -110 120 -110 -120 {}
B 5 -72.5 -142.5 -67.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -70 -140 -70 -120 {}
T {vdd} -64 -115 1 0 0.2 0.2 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -20 -140 -20 -120 {}
T {vss} -14 -115 1 0 0.2 0.2 {}
B 5 -132.5 -102.5 -127.5 -97.5 {name=ga_p dir=in sim_pinnumber=3}
L 4 -130 -100 -110 -100 {}
T {ga_p} -105 -106 0 0 0.2 0.2 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=ga_n dir=in sim_pinnumber=4}
L 4 -130 -60 -110 -60 {}
T {ga_n} -105 -66 0 0 0.2 0.2 {}
B 5 17.5 -142.5 22.5 -137.5 {name=cas_p dir=inout sim_pinnumber=5}
L 4 20 -140 20 -120 {}
T {cas_p} 26 -115 1 0 0.2 0.2 {}
B 5 67.5 -142.5 72.5 -137.5 {name=cas_n dir=inout sim_pinnumber=6}
L 4 70 -140 70 -120 {}
T {cas_n} 76 -115 1 0 0.2 0.2 {}
B 5 127.5 -102.5 132.5 -97.5 {name=vout dir=out sim_pinnumber=7}
L 4 110 -100 130 -100 {}
T {vout} 105 -106 0 1 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vbp dir=in sim_pinnumber=8}
L 4 -130 -20 -110 -20 {}
T {vbp} -105 -26 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=vbn dir=in sim_pinnumber=9}
L 4 -130 20 -110 20 {}
T {vbn} -105 14 0 0 0.2 0.2 {}
B 5 127.5 -62.5 132.5 -57.5 {name=vbab_p dir=out sim_pinnumber=10}
L 4 110 -60 130 -60 {}
T {vbab_p} 105 -66 0 1 0.2 0.2 {}
B 5 127.5 -22.5 132.5 -17.5 {name=vbab_n dir=out sim_pinnumber=11}
L 4 110 -20 130 -20 {}
T {vbab_n} 105 -26 0 1 0.2 0.2 {}
B 5 -132.5 57.5 -127.5 62.5 {name=pd_h dir=in sim_pinnumber=12}
L 4 -130 60 -110 60 {}
T {pd_h} -105 54 0 0 0.2 0.2 {}
B 5 -132.5 97.5 -127.5 102.5 {name=pd_hb dir=in sim_pinnumber=13}
L 4 -130 100 -110 100 {}
T {pd_hb} -105 94 0 0 0.2 0.2 {}
T {@symname} -110 125 0 0 0.3 0.3 {}
T {@name} -110 -200 0 0 0.3 0.3 {}
