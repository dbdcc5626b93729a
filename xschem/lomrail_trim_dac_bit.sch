v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {One bit of the trim DAC} -240 -460 0 0 0.6 0.6 {}
T {The DAC's line switches choose
the side: the line of the side
that the sign turns off sits
at its rail, so a set bit there
passes the rail} -240 -300 0 0 0.25 0.25 {layer=4}
T {Inverter at the smallest
width and the rated length} 100 -300 0 0 0.25 0.25 {layer=4}
T {Pulls the gate to vdd
when the bit is off} 860 -140 0 0 0.25 0.25 {layer=4}
T {Passes the source line to
the gate, carries no DC current} 860 140 0 0 0.25 0.25 {layer=4}
T {Passes the sink line to
the gate, carries no DC current} 860 600 0 0 0.25 0.25 {layer=4}
T {Pulls the gate to vss
when the bit is off} 860 860 0 0 0.25 0.25 {layer=4}
N -240 0 200 0 {lab=code}
N 200 -80 200 0 {lab=code}
N 200 0 200 80 {lab=code}
N 200 -80 220 -80 {lab=code}
N 200 80 220 80 {lab=code}
N 260 -110 260 -160 {lab=vdd}
N 260 -50 260 0 {lab=code_b}
N 260 0 260 50 {lab=code_b}
N 260 110 260 260 {lab=vss}
N 260 -80 320 -80 {lab=vdd}
N 260 80 320 80 {lab=vss}
N 260 0 660 0 {lab=code_b}
N 660 0 660 160 {lab=code_b}
N 660 160 700 160 {lab=code_b}
N 680 -80 700 -80 {lab=code}
N 740 -110 740 -160 {lab=vdd}
N 740 -50 740 40 {lab=source_gate}
N 740 40 740 130 {lab=source_gate}
N 740 40 900 40 {lab=source_gate}
N 740 190 740 330 {lab=pgate}
N -240 330 740 330 {lab=pgate}
N 740 -80 800 -80 {lab=vdd}
N 740 160 800 160 {lab=vdd}
N 260 -160 740 -160 {lab=vdd}
N 740 670 740 760 {lab=sink_gate}
N 740 760 740 850 {lab=sink_gate}
N 740 760 900 760 {lab=sink_gate}
N 740 610 740 440 {lab=ngate}
N -240 440 740 440 {lab=ngate}
N 740 910 740 980 {lab=vss}
N 740 640 800 640 {lab=vss}
N 740 880 800 880 {lab=vss}
N 680 640 700 640 {lab=code}
N 680 880 700 880 {lab=code_b}
C {iopin.sym} -240 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -320 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 330 0 0 {name=p3 lab=pgate}
C {ipin.sym} -240 440 0 0 {name=p4 lab=ngate}
C {ipin.sym} -240 0 0 0 {name=p7 lab=code}
C {opin.sym} 900 40 0 0 {name=p8 lab=source_gate}
C {opin.sym} 900 760 0 0 {name=p9 lab=sink_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -80 0 0 {name=M1 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=M2 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 160 2 1 {name=M7 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -80 0 0 {name=M8 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 2 1 {name=M15 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=M16 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 260 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -80 0 0 {name=l1 sig_type=std_logic lab=code}
C {lab_pin.sym} 800 -80 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 160 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l13 sig_type=std_logic lab=code}
C {lab_pin.sym} 680 880 0 0 {name=l20 sig_type=std_logic lab=code_b}
C {lab_pin.sym} 800 640 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 980 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 440 0 0 0 {name=l26 sig_type=std_logic lab=code_b}
