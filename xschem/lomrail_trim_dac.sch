v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Signed trim current DAC} -400 -760 0 0 0.6 0.6 {}
T {Holds the source mirror
off in power-down} -340 -520 0 0 0.25 0.25 {layer=4}
T {Diode for the 2 uA reference,
32 fingers to match the
source unit} 0 -540 0 0 0.25 0.25 {layer=4}
T {Copies half the reference
into the sink diode} 260 -520 0 0 0.25 0.25 {layer=4}
T {Bias line along
both arrays} -120 -190 0 0 0.25 0.25 {layer=4}
T {Sink diode at 1 uA, long for
output resistance up to
vdd - 0.5 V} 240 100 0 0 0.25 0.25 {layer=4}
T {Holds the sink mirror
off in power-down} 500 100 0 0 0.25 0.25 {layer=4}
T {Bias line along
both arrays} 800 -60 0 0 0.25 0.25 {layer=4}
T {Sign inverter and enable gates at
the smallest width and the rated length} 160 1320 0 0 0.25 0.25 {layer=4}
T {One slice for each magnitude bit,
bit 4 in xbit4 to bit 0 in xbit0} 1380 960 0 0 0.25 0.25 {layer=4}
T {1 LSB, 5% above 60 nA so
that weak inversion at 80 mV
and 85 C still gives 95%} 2300 80 0 0 0.25 0.25 {layer=4}
T {2 LSB, two unit
fingers} 2660 80 0 0 0.25 0.25 {layer=4}
T {4 LSB, four unit
fingers} 3020 80 0 0 0.25 0.25 {layer=4}
T {8 LSB, eight unit
fingers} 3380 80 0 0 0.25 0.25 {layer=4}
T {16 LSB, sixteen
unit fingers} 3740 80 0 0 0.25 0.25 {layer=4}
T {1 LSB, 60 nA at 1/16.7
of the sink diode} 2300 1240 0 0 0.25 0.25 {layer=4}
T {2 LSB, two unit
fingers} 2660 1240 0 0 0.25 0.25 {layer=4}
T {4 LSB, four unit
fingers} 3020 1240 0 0 0.25 0.25 {layer=4}
T {8 LSB, eight unit
fingers} 3380 1240 0 0 0.25 0.25 {layer=4}
T {16 LSB, sixteen
unit fingers} 3740 1240 0 0 0.25 0.25 {layer=4}
T {Output wire to the pair's
trim resistor} 4060 880 0 0 0.25 0.25 {layer=4}
N -400 -300 -220 -300 {lab=pd_hb}
N -400 -240 -180 -240 {lab=iref}
N -180 -240 20 -240 {lab=iref}
N 20 -240 120 -240 {lab=iref}
N 120 -240 200 -240 {lab=iref}
N 200 -240 1320 -240 {lab=iref}
N -180 -270 -180 -240 {lab=iref}
N 120 -270 120 -240 {lab=iref}
N 160 -300 200 -300 {lab=iref}
N 200 -300 280 -300 {lab=iref}
N 200 -300 200 -240 {lab=iref}
N 20 -240 20 -200 {lab=iref}
N 20 -140 20 -110 {lab=vss}
N -180 -330 -180 -400 {lab=vdd}
N 120 -330 120 -400 {lab=vdd}
N 320 -330 320 -400 {lab=vdd}
N -180 -400 320 -400 {lab=vdd}
N -180 -300 -120 -300 {lab=vdd}
N 120 -300 60 -300 {lab=vdd}
N 320 -300 380 -300 {lab=vdd}
N 320 -270 320 -100 {lab=nbias}
N 320 -100 320 -70 {lab=nbias}
N 280 -40 260 -40 {lab=nbias}
N 260 -40 260 -100 {lab=nbias}
N 260 -100 320 -100 {lab=nbias}
N 320 -100 580 -100 {lab=nbias}
N 580 -100 720 -100 {lab=nbias}
N 720 -100 1280 -100 {lab=nbias}
N 580 -70 580 -100 {lab=nbias}
N 720 -100 720 -70 {lab=nbias}
N 720 -10 720 60 {lab=vss}
N 320 -10 320 60 {lab=vss}
N 580 -10 580 60 {lab=vss}
N 320 60 720 60 {lab=vss}
N 320 -40 380 -40 {lab=vss}
N 580 -40 640 -40 {lab=vss}
N 540 -40 500 -40 {lab=pd_h}
N 1280 -100 1280 660 {lab=nbias}
N 1280 660 1360 660 {lab=nbias}
N 1320 -240 1320 620 {lab=iref}
N 1320 620 1360 620 {lab=iref}
N 180 320 160 320 {lab=code5}
N 160 320 160 400 {lab=code5}
N 160 400 160 480 {lab=code5}
N 160 480 180 480 {lab=code5}
N -400 400 -100 400 {lab=code5}
N -100 400 160 400 {lab=code5}
N -100 400 -100 1000 {lab=code5}
N -100 1000 160 1000 {lab=code5}
N 220 350 220 400 {lab=source_enable_b}
N 220 400 220 450 {lab=source_enable_b}
N 220 400 500 400 {lab=source_enable_b}
N 500 350 500 400 {lab=source_enable_b}
N 220 510 220 550 {lab=source_enable_stack}
N 220 550 220 590 {lab=source_enable_stack}
N 220 650 220 660 {lab=vss}
N 180 620 140 620 {lab=pd_hb}
N 460 320 420 320 {lab=pd_hb}
N 220 290 220 240 {lab=vdd}
N 500 290 500 240 {lab=vdd}
N 220 320 280 320 {lab=vdd}
N 220 480 280 480 {lab=vss}
N 220 620 280 620 {lab=vss}
N 500 320 560 320 {lab=vdd}
N 500 400 880 400 {lab=source_enable_b}
N 900 320 880 320 {lab=source_enable_b}
N 880 320 880 400 {lab=source_enable_b}
N 880 400 880 480 {lab=source_enable_b}
N 880 480 900 480 {lab=source_enable_b}
N 940 350 940 400 {lab=source_enable}
N 940 400 940 450 {lab=source_enable}
N 940 290 940 240 {lab=vdd}
N 940 510 940 660 {lab=vss}
N 940 320 1000 320 {lab=vdd}
N 940 480 1000 480 {lab=vss}
N 940 400 1200 400 {lab=source_enable}
N 1200 400 1200 700 {lab=source_enable}
N 1200 700 1360 700 {lab=source_enable}
N 220 240 940 240 {lab=vdd}
N 220 660 940 660 {lab=vss}
N 180 920 160 920 {lab=code5}
N 160 920 160 1000 {lab=code5}
N 160 1000 160 1080 {lab=code5}
N 160 1080 180 1080 {lab=code5}
N 220 950 220 1000 {lab=sign_b}
N 220 1000 220 1050 {lab=sign_b}
N 220 890 220 840 {lab=vdd}
N 220 1110 220 1260 {lab=vss}
N 220 920 280 920 {lab=vdd}
N 220 1080 280 1080 {lab=vss}
N 220 1000 400 1000 {lab=sign_b}
N 420 920 400 920 {lab=sign_b}
N 400 920 400 1000 {lab=sign_b}
N 400 1000 400 1080 {lab=sign_b}
N 400 1080 420 1080 {lab=sign_b}
N 460 950 460 1000 {lab=sink_enable_b}
N 460 1000 460 1050 {lab=sink_enable_b}
N 460 1000 740 1000 {lab=sink_enable_b}
N 740 950 740 1000 {lab=sink_enable_b}
N 460 1110 460 1150 {lab=sink_enable_stack}
N 460 1150 460 1190 {lab=sink_enable_stack}
N 460 1250 460 1260 {lab=vss}
N 420 1220 380 1220 {lab=pd_hb}
N 700 920 660 920 {lab=pd_hb}
N 460 890 460 840 {lab=vdd}
N 740 890 740 840 {lab=vdd}
N 460 920 520 920 {lab=vdd}
N 460 1080 520 1080 {lab=vss}
N 460 1220 520 1220 {lab=vss}
N 740 920 800 920 {lab=vdd}
N 740 1000 880 1000 {lab=sink_enable_b}
N 900 920 880 920 {lab=sink_enable_b}
N 880 920 880 1000 {lab=sink_enable_b}
N 880 1000 880 1080 {lab=sink_enable_b}
N 880 1080 900 1080 {lab=sink_enable_b}
N 940 950 940 1000 {lab=sink_enable}
N 940 1000 940 1050 {lab=sink_enable}
N 940 890 940 840 {lab=vdd}
N 940 1110 940 1260 {lab=vss}
N 940 920 1000 920 {lab=vdd}
N 940 1080 1000 1080 {lab=vss}
N 940 1000 1240 1000 {lab=sink_enable}
N 1240 1000 1240 740 {lab=sink_enable}
N 1240 740 1360 740 {lab=sink_enable}
N 220 840 940 840 {lab=vdd}
N 220 1260 940 1260 {lab=vss}
N 1500 560 1500 520 {lab=vdd}
N 1500 840 1500 880 {lab=vss}
N 1360 780 1340 780 {lab=code4,code3,code2,code1,code0}
N 1340 780 1340 900 {lab=code4,code3,code2,code1,code0}
N 1640 660 1700 660 {lab=source_gate4,source_gate3,source_gate2,source_gate1,source_gate0}
N 1640 740 1700 740 {lab=sink_gate4,sink_gate3,sink_gate2,sink_gate1,sink_gate0}
N 2380 300 2340 300 {lab=source_gate0}
N 2420 270 2420 200 {lab=vdd}
N 2420 300 2480 300 {lab=vdd}
N 2420 330 2420 700 {lab=iout}
N 2380 1100 2340 1100 {lab=sink_gate0}
N 2420 1130 2420 1200 {lab=vss}
N 2420 1100 2480 1100 {lab=vss}
N 2420 1070 2420 700 {lab=iout}
N 2740 300 2700 300 {lab=source_gate1}
N 2780 270 2780 200 {lab=vdd}
N 2780 300 2840 300 {lab=vdd}
N 2780 330 2780 700 {lab=iout}
N 2740 1100 2700 1100 {lab=sink_gate1}
N 2780 1130 2780 1200 {lab=vss}
N 2780 1100 2840 1100 {lab=vss}
N 2780 1070 2780 700 {lab=iout}
N 3100 300 3060 300 {lab=source_gate2}
N 3140 270 3140 200 {lab=vdd}
N 3140 300 3200 300 {lab=vdd}
N 3140 330 3140 700 {lab=iout}
N 3100 1100 3060 1100 {lab=sink_gate2}
N 3140 1130 3140 1200 {lab=vss}
N 3140 1100 3200 1100 {lab=vss}
N 3140 1070 3140 700 {lab=iout}
N 3460 300 3420 300 {lab=source_gate3}
N 3500 270 3500 200 {lab=vdd}
N 3500 300 3560 300 {lab=vdd}
N 3500 330 3500 700 {lab=iout}
N 3460 1100 3420 1100 {lab=sink_gate3}
N 3500 1130 3500 1200 {lab=vss}
N 3500 1100 3560 1100 {lab=vss}
N 3500 1070 3500 700 {lab=iout}
N 3820 300 3780 300 {lab=source_gate4}
N 3860 270 3860 200 {lab=vdd}
N 3860 300 3920 300 {lab=vdd}
N 3860 330 3860 700 {lab=iout}
N 3820 1100 3780 1100 {lab=sink_gate4}
N 3860 1130 3860 1200 {lab=vss}
N 3860 1100 3920 1100 {lab=vss}
N 3860 1070 3860 700 {lab=iout}
N 2420 700 4020 700 {lab=iout}
N 4020 700 4200 700 {lab=iout}
N 4020 700 4020 800 {lab=iout}
N 4020 860 4020 1200 {lab=vss}
N 2420 200 3860 200 {lab=vdd}
N 2420 1200 4020 1200 {lab=vss}
C {iopin.sym} -400 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -600 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=pd_h}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=pd_hb}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=iref}
C {ipin.sym} -400 400 0 0 {name=p6 lab=code5}
C {ipin.sym} -400 1440 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 1480 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 1520 0 0 {name=p9 lab=code2}
C {ipin.sym} -400 1560 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 1600 0 0 {name=p11 lab=code0}
C {opin.sym} 4200 700 0 0 {name=p12 lab=iout}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -300 0 1 {name=M1 model=sg13_hv_pmos w=200u l=2u ng=32 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M2 model=sg13_hv_pmos w=100u l=2u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -40 0 0 {name=M3 model=sg13_hv_nmos w=60u l=8u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M4 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -40 0 0 {name=M5 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 20 -170 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 -40 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4020 830 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=M6 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=M7 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 0 {name=M8 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 320 0 0 {name=M9 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=M10 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 620 0 0 {name=M11 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 320 0 0 {name=M12 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 480 0 0 {name=M13 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 920 0 0 {name=M14 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 920 0 0 {name=M15 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1080 0 0 {name=M16 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1220 0 0 {name=M17 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 920 0 0 {name=M18 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1080 0 0 {name=M19 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lomrail_trim_dac_bit.sym} 1500 700 0 0 {name=xbit4,xbit3,xbit2,xbit1,xbit0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MSOURCE0 model=sg13_hv_pmos w=6.3u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=MSINK0 model=sg13_hv_nmos w=3.6u l=8u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 300 0 0 {name=MSOURCE1 model=sg13_hv_pmos w=12.6u l=2u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1100 0 0 {name=MSINK1 model=sg13_hv_nmos w=7.2u l=8u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 300 0 0 {name=MSOURCE2 model=sg13_hv_pmos w=25.2u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1100 0 0 {name=MSINK2 model=sg13_hv_nmos w=14.4u l=8u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 300 0 0 {name=MSOURCE3 model=sg13_hv_pmos w=50.4u l=2u ng=8 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 1100 0 0 {name=MSINK3 model=sg13_hv_nmos w=28.8u l=8u ng=8 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 300 0 0 {name=MSOURCE4 model=sg13_hv_pmos w=100.8u l=2u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1100 0 0 {name=MSINK4 model=sg13_hv_nmos w=57.6u l=8u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -110 3 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -400 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -40 0 0 {name=l9 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 140 620 0 0 {name=l10 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 420 320 0 0 {name=l11 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 280 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 480 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 620 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 320 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 320 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 480 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 660 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 920 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1080 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1220 0 0 {name=l22 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 660 920 0 0 {name=l23 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 520 920 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1080 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 920 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 920 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1080 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 840 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 520 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 880 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 900 3 0 {name=l34 sig_type=std_logic lab=code4,code3,code2,code1,code0}
C {lab_pin.sym} 1700 660 0 1 {name=l35 sig_type=std_logic lab=source_gate4,source_gate3,source_gate2,source_gate1,source_gate0}
C {lab_pin.sym} 1700 740 0 1 {name=l36 sig_type=std_logic lab=sink_gate4,sink_gate3,sink_gate2,sink_gate1,sink_gate0}
C {lab_pin.sym} 2340 300 0 0 {name=l37 sig_type=std_logic lab=source_gate0}
C {lab_pin.sym} 2480 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2340 1100 0 0 {name=l39 sig_type=std_logic lab=sink_gate0}
C {lab_pin.sym} 2480 1100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 300 0 0 {name=l41 sig_type=std_logic lab=source_gate1}
C {lab_pin.sym} 2840 300 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 1100 0 0 {name=l43 sig_type=std_logic lab=sink_gate1}
C {lab_pin.sym} 2840 1100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 300 0 0 {name=l45 sig_type=std_logic lab=source_gate2}
C {lab_pin.sym} 3200 300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 1100 0 0 {name=l47 sig_type=std_logic lab=sink_gate2}
C {lab_pin.sym} 3200 1100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 300 0 0 {name=l49 sig_type=std_logic lab=source_gate3}
C {lab_pin.sym} 3560 300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 1100 0 0 {name=l51 sig_type=std_logic lab=sink_gate3}
C {lab_pin.sym} 3560 1100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 300 0 0 {name=l53 sig_type=std_logic lab=source_gate4}
C {lab_pin.sym} 3920 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 1100 0 0 {name=l55 sig_type=std_logic lab=sink_gate4}
C {lab_pin.sym} 3920 1100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_wire.sym} 220 550 0 0 {name=l59 sig_type=std_logic lab=source_enable_stack}
C {lab_wire.sym} 880 400 0 0 {name=l60 sig_type=std_logic lab=source_enable_b}
C {lab_wire.sym} 400 1000 0 0 {name=l61 sig_type=std_logic lab=sign_b}
C {lab_wire.sym} 460 1150 0 0 {name=l62 sig_type=std_logic lab=sink_enable_stack}
C {lab_wire.sym} 880 1000 0 0 {name=l63 sig_type=std_logic lab=sink_enable_b}
C {lab_wire.sym} 1200 700 0 0 {name=l64 sig_type=std_logic lab=source_enable}
C {lab_wire.sym} 1240 740 0 0 {name=l65 sig_type=std_logic lab=sink_enable}
C {lab_wire.sym} 1280 660 0 0 {name=l66 sig_type=std_logic lab=nbias}
