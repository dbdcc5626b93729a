v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Hold switch with dummies} 40 -280 0 0 0.6 0.6 {}
T {Main gate} 230 -70 0 0 0.3 0.3 {}
T {Dummies, source and drain on b} 770 -70 0 0 0.3 0.3 {}
T {Well on vdd so the junction
on the hold side stays reverse-
biased, wide for the body effect} 450 60 0 0 0.25 0.25 {layer=4}
T {Ron times 2 pF under 2 ns
together with M2, at slow,
85 C and 3.0 V} 450 490 0 0 0.25 0.25 {layer=4}
T {Half the width of M2 cancels
its overlap charge. The length
is set by the pedestal at the
top of the range.} 1040 60 0 0 0.25 0.25 {layer=4}
T {Half the width of M1 cancels
its overlap charge. The longer
gate takes the 55% of its
channel charge that reaches b.} 1040 490 0 0 0.25 0.25 {layer=4}
N 40 300 200 300 {lab=a}
N 270 120 200 120 {lab=a}
N 200 120 200 300 {lab=a}
N 200 300 200 480 {lab=a}
N 200 480 270 480 {lab=a}
N 330 120 420 120 {lab=b}
N 420 120 420 300 {lab=b}
N 420 300 420 480 {lab=b}
N 420 480 330 480 {lab=b}
N 420 300 800 300 {lab=b}
N 870 120 800 120 {lab=b}
N 800 120 800 300 {lab=b}
N 800 300 800 480 {lab=b}
N 800 480 870 480 {lab=b}
N 930 120 1000 120 {lab=b}
N 1000 120 1000 300 {lab=b}
N 1000 300 1000 480 {lab=b}
N 1000 480 930 480 {lab=b}
N 800 300 1000 300 {lab=b}
N 1000 300 1360 300 {lab=b}
N 40 40 300 40 {lab=phi_b}
N 300 40 300 80 {lab=phi_b}
N 40 0 900 0 {lab=phid_b}
N 900 0 900 80 {lab=phid_b}
N 40 560 300 560 {lab=phi}
N 300 560 300 520 {lab=phi}
N 40 600 900 600 {lab=phid}
N 900 600 900 520 {lab=phid}
N 300 120 300 220 {lab=vdd}
N 300 480 300 380 {lab=vss}
N 900 120 900 220 {lab=vdd}
N 900 480 900 380 {lab=vss}
C {iopin.sym} 40 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} 40 -160 0 1 {name=p8 lab=vss}
C {iopin.sym} 40 300 0 1 {name=p1 lab=a}
C {iopin.sym} 1360 300 0 0 {name=p2 lab=b}
C {ipin.sym} 40 560 0 0 {name=p3 lab=phi}
C {ipin.sym} 40 40 0 0 {name=p4 lab=phi_b}
C {ipin.sym} 40 600 0 0 {name=p5 lab=phid}
C {ipin.sym} 40 0 0 0 {name=p6 lab=phid_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 3 0 {name=M1 model=sg13_hv_nmos w=7u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 1 0 {name=M2 model=sg13_hv_pmos w=20u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 3 0 {name=M3 model=sg13_hv_nmos w=3.5u l=0.66u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 1 0 {name=M4 model=sg13_hv_pmos w=10u l=0.57u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 380 1 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 220 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 380 1 0 {name=l4 sig_type=std_logic lab=vss}
