v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {One bit of the trim DAC} -240 -460 0 0 0.6 0.6 {}
T {Logic at the smallest width
and the rated length} -40 -300 0 0 0.25 0.25 {layer=4}
T {Pulls the gate to vdd
when the bit is off} 860 -140 0 0 0.25 0.25 {layer=4}
T {Passes the reference to the
gate, carries no DC current} 860 140 0 0 0.25 0.25 {layer=4}
T {Passes the sink bias to the
gate, carries no DC current} 860 600 0 0 0.25 0.25 {layer=4}
T {Pulls the gate to vss
when the bit is off} 860 860 0 0 0.25 0.25 {layer=4}
N -20 -80 -40 -80 {lab=source_enable}
N -40 -80 -40 0 {lab=source_enable}
N -40 0 -40 80 {lab=source_enable}
N -40 80 -20 80 {lab=source_enable}
N -240 0 -40 0 {lab=source_enable}
N 20 -50 20 0 {lab=source_off}
N 20 0 20 50 {lab=source_off}
N 20 0 260 0 {lab=source_off}
N 260 -50 260 0 {lab=source_off}
N 20 110 20 150 {lab=source_stack}
N 20 150 20 190 {lab=source_stack}
N 20 250 20 260 {lab=vss}
N -320 220 -280 220 {lab=code}
N -280 220 -20 220 {lab=code}
N -280 220 -280 940 {lab=code}
N -280 940 -20 940 {lab=code}
N 220 -80 180 -80 {lab=code}
N 20 -110 20 -160 {lab=vdd}
N 260 -110 260 -160 {lab=vdd}
N 20 -80 80 -80 {lab=vdd}
N 20 80 80 80 {lab=vss}
N 20 220 80 220 {lab=vss}
N 260 -80 320 -80 {lab=vdd}
N 260 0 440 0 {lab=source_off}
N 460 -80 440 -80 {lab=source_off}
N 440 -80 440 0 {lab=source_off}
N 440 0 440 80 {lab=source_off}
N 440 80 460 80 {lab=source_off}
N 500 -50 500 0 {lab=source_on}
N 500 0 500 50 {lab=source_on}
N 500 -110 500 -160 {lab=vdd}
N 500 110 500 260 {lab=vss}
N 500 -80 560 -80 {lab=vdd}
N 500 80 560 80 {lab=vss}
N 500 0 680 0 {lab=source_on}
N 680 0 680 -80 {lab=source_on}
N 680 -80 700 -80 {lab=source_on}
N 740 -110 740 -160 {lab=vdd}
N 740 -50 740 40 {lab=source_gate}
N 740 40 740 130 {lab=source_gate}
N 740 40 900 40 {lab=source_gate}
N 700 160 660 160 {lab=source_off}
N 740 190 740 330 {lab=pgate}
N -240 330 740 330 {lab=pgate}
N 740 -80 800 -80 {lab=vdd}
N 740 160 800 160 {lab=vdd}
N 20 -160 740 -160 {lab=vdd}
N 20 260 500 260 {lab=vss}
N -20 640 -40 640 {lab=sink_enable}
N -40 640 -40 720 {lab=sink_enable}
N -40 720 -40 800 {lab=sink_enable}
N -40 800 -20 800 {lab=sink_enable}
N -240 720 -40 720 {lab=sink_enable}
N 20 670 20 720 {lab=sink_off}
N 20 720 20 770 {lab=sink_off}
N 20 720 260 720 {lab=sink_off}
N 260 670 260 720 {lab=sink_off}
N 20 830 20 870 {lab=sink_stack}
N 20 870 20 910 {lab=sink_stack}
N 20 970 20 980 {lab=vss}
N 220 640 180 640 {lab=code}
N 20 610 20 560 {lab=vdd}
N 260 610 260 560 {lab=vdd}
N 20 640 80 640 {lab=vdd}
N 20 800 80 800 {lab=vss}
N 20 940 80 940 {lab=vss}
N 260 640 320 640 {lab=vdd}
N 260 720 440 720 {lab=sink_off}
N 460 640 440 640 {lab=sink_off}
N 440 640 440 720 {lab=sink_off}
N 440 720 440 800 {lab=sink_off}
N 440 800 460 800 {lab=sink_off}
N 500 670 500 720 {lab=sink_on}
N 500 720 500 770 {lab=sink_on}
N 500 610 500 560 {lab=vdd}
N 500 830 500 980 {lab=vss}
N 500 640 560 640 {lab=vdd}
N 500 800 560 800 {lab=vss}
N 500 720 680 720 {lab=sink_on}
N 680 720 680 640 {lab=sink_on}
N 680 640 700 640 {lab=sink_on}
N 740 670 740 760 {lab=sink_gate}
N 740 760 740 850 {lab=sink_gate}
N 740 760 900 760 {lab=sink_gate}
N 700 880 660 880 {lab=sink_off}
N 740 610 740 440 {lab=ngate}
N -240 440 740 440 {lab=ngate}
N 740 910 740 980 {lab=vss}
N 740 640 800 640 {lab=vss}
N 740 880 800 880 {lab=vss}
N 20 560 500 560 {lab=vdd}
N 20 980 740 980 {lab=vss}
C {iopin.sym} -240 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -320 0 1 {name=p2 lab=vss}
C {ipin.sym} -240 330 0 0 {name=p3 lab=pgate}
C {ipin.sym} -240 440 0 0 {name=p4 lab=ngate}
C {ipin.sym} -240 0 0 0 {name=p5 lab=source_enable}
C {ipin.sym} -240 720 0 0 {name=p6 lab=sink_enable}
C {ipin.sym} -320 220 0 0 {name=p7 lab=code}
C {opin.sym} 900 40 0 0 {name=p8 lab=source_gate}
C {opin.sym} 900 760 0 0 {name=p9 lab=sink_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -80 0 0 {name=M2 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M3 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M4 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -80 0 0 {name=M5 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=M6 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 160 2 1 {name=M7 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -80 0 0 {name=M8 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M9 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 640 0 0 {name=M10 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M11 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 940 0 0 {name=M12 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 640 0 0 {name=M13 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=M14 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 640 2 1 {name=M15 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=M16 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l1 sig_type=std_logic lab=code}
C {lab_pin.sym} 80 -80 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -80 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 160 0 0 {name=l8 sig_type=std_logic lab=source_off}
C {lab_pin.sym} 800 -80 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 160 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 640 0 0 {name=l13 sig_type=std_logic lab=code}
C {lab_pin.sym} 80 640 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 800 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 940 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 640 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 800 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 880 0 0 {name=l20 sig_type=std_logic lab=sink_off}
C {lab_pin.sym} 800 640 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 150 0 0 {name=l25 sig_type=std_logic lab=source_stack}
C {lab_wire.sym} 440 0 0 0 {name=l26 sig_type=std_logic lab=source_off}
C {lab_wire.sym} 680 0 0 0 {name=l27 sig_type=std_logic lab=source_on}
C {lab_wire.sym} 20 870 0 0 {name=l28 sig_type=std_logic lab=sink_stack}
C {lab_wire.sym} 440 720 0 0 {name=l29 sig_type=std_logic lab=sink_off}
C {lab_wire.sym} 680 720 0 0 {name=l30 sig_type=std_logic lab=sink_on}
