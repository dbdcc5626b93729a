v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Signed trim current DAC} -400 -860 0 0 0.6 0.6 {}
T {Holds the source gates
off in power-down} -300 -740 0 0 0.25 0.25 {layer=4}
T {Follower load, about 10 uA;
pulls pgate up after
an undershoot} -60 -740 0 0 0.25 0.25 {layer=4}
T {Takes the 2 uA reference,
32 fingers to match the
source unit} 160 -740 0 0 0.25 0.25 {layer=4}
T {Drives the source gates
from the reference's drain,
far faster than the 2 uA
reference alone could} 460 -500 0 0 0.25 0.25 {layer=4}
T {Enables the follower, 4 um
long to limit its first pull} 460 -330 0 0 0.25 0.25 {layer=4}
T {Pulls iref low in power-down,
so the follower restarts
fully on} 60 -220 0 0 0.25 0.25 {layer=4}
T {60 fF, keeps the source
loop at 55 deg or more} -160 -220 0 0 0.25 0.25 {layer=4}
T {Copies half the reference
into the sink reference} 780 -420 0 0 0.25 0.25 {layer=4}
T {Sink reference at 1 uA, as
long as the sink unit} 540 0 0 0 0.25 0.25 {layer=4}
T {Holds ndrain at vdd in
power-down, so the follower
restarts fully on} 960 -300 0 0 0.25 0.25 {layer=4}
T {Wire to the
follower gate} 740 -300 0 0 0.25 0.25 {layer=4}
T {Enables the follower, 4 um
long to limit its first pull} 1140 -170 0 0 0.25 0.25 {layer=4}
T {Drives the sink gates from
the reference's drain} 1140 -60 0 0 0.25 0.25 {layer=4}
T {Follower load, about 3 uA;
pulls ngate down after
an overshoot} 720 220 0 0 0.25 0.25 {layer=4}
T {Holds the sink gates
off in power-down} 980 220 0 0 0.25 0.25 {layer=4}
T {Wire along
both arrays} 1140 220 0 0 0.25 0.25 {layer=4}
T {Wire along
both arrays} 1140 -440 0 0 0.25 0.25 {layer=4}
T {Wire to the
follower gate} -380 -200 0 0 0.25 0.25 {layer=4}
T {Sign inverter and enable gates at
the smallest width and the rated length} 160 1440 0 0 0.25 0.25 {layer=4}
T {One slice for each magnitude bit,
bit 4 in xbit4 to bit 0 in xbit0} 1780 1080 0 0 0.25 0.25 {layer=4}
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
T {1 LSB, 60 nA at 1/16.7 of
the sink reference, 4 um long
to keep the sink gate line light} 2300 1240 0 0 0.25 0.25 {layer=4}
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
T {Source line switch: passes
pgate to the bits only when
the sign sets sourcing; 4 um
for the gate charge of five
bits at a release} 1340 420 0 0 0.25 0.25 {layer=4}
T {Holds the source line
at vdd when the sign
sets sinking; 1 um, it
carries no DC current} 1600 540 0 0 0.25 0.25 {layer=4}
T {Sink line switch: passes
ngate to the bits only when
the sign sets sinking; 4 um
as its source twin} 1000 880 0 0 0.25 0.25 {layer=4}
T {Holds the sink line
at vss when the sign
sets sourcing; 1 um, it
carries no DC current} 1340 1000 0 0 0.25 0.25 {layer=4}
N 180 440 160 440 {lab=code5}
N 160 440 160 520 {lab=code5}
N 160 520 160 600 {lab=code5}
N 160 600 180 600 {lab=code5}
N -400 520 -100 520 {lab=code5}
N -100 520 160 520 {lab=code5}
N -100 520 -100 1120 {lab=code5}
N -100 1120 160 1120 {lab=code5}
N 220 470 220 520 {lab=source_enable_b}
N 220 520 220 570 {lab=source_enable_b}
N 220 520 500 520 {lab=source_enable_b}
N 500 470 500 520 {lab=source_enable_b}
N 220 630 220 670 {lab=source_enable_stack}
N 220 670 220 710 {lab=source_enable_stack}
N 220 770 220 780 {lab=vss}
N 180 740 140 740 {lab=pd_hb}
N 460 440 420 440 {lab=pd_hb}
N 220 410 220 360 {lab=vdd}
N 500 410 500 360 {lab=vdd}
N 220 440 280 440 {lab=vdd}
N 220 600 280 600 {lab=vss}
N 220 740 280 740 {lab=vss}
N 500 440 560 440 {lab=vdd}
N 500 520 880 520 {lab=source_enable_b}
N 900 440 880 440 {lab=source_enable_b}
N 880 440 880 520 {lab=source_enable_b}
N 880 520 880 600 {lab=source_enable_b}
N 880 600 900 600 {lab=source_enable_b}
N 940 470 940 520 {lab=source_enable}
N 940 520 940 570 {lab=source_enable}
N 940 410 940 360 {lab=vdd}
N 940 630 940 780 {lab=vss}
N 940 440 1000 440 {lab=vdd}
N 940 600 1000 600 {lab=vss}
N 940 520 1200 520 {lab=source_enable}
N 220 360 940 360 {lab=vdd}
N 220 780 940 780 {lab=vss}
N 180 1040 160 1040 {lab=code5}
N 160 1040 160 1120 {lab=code5}
N 160 1120 160 1200 {lab=code5}
N 160 1200 180 1200 {lab=code5}
N 220 1070 220 1120 {lab=sign_b}
N 220 1120 220 1170 {lab=sign_b}
N 220 1010 220 960 {lab=vdd}
N 220 1230 220 1380 {lab=vss}
N 220 1040 280 1040 {lab=vdd}
N 220 1200 280 1200 {lab=vss}
N 220 1120 400 1120 {lab=sign_b}
N 420 1040 400 1040 {lab=sign_b}
N 400 1040 400 1120 {lab=sign_b}
N 400 1120 400 1200 {lab=sign_b}
N 400 1200 420 1200 {lab=sign_b}
N 460 1070 460 1120 {lab=sink_enable_b}
N 460 1120 460 1170 {lab=sink_enable_b}
N 460 1120 740 1120 {lab=sink_enable_b}
N 740 1070 740 1120 {lab=sink_enable_b}
N 460 1230 460 1270 {lab=sink_enable_stack}
N 460 1270 460 1310 {lab=sink_enable_stack}
N 460 1370 460 1380 {lab=vss}
N 420 1340 380 1340 {lab=pd_hb}
N 700 1040 660 1040 {lab=pd_hb}
N 460 1010 460 960 {lab=vdd}
N 740 1010 740 960 {lab=vdd}
N 460 1040 520 1040 {lab=vdd}
N 460 1200 520 1200 {lab=vss}
N 460 1340 520 1340 {lab=vss}
N 740 1040 800 1040 {lab=vdd}
N 740 1120 880 1120 {lab=sink_enable_b}
N 900 1040 880 1040 {lab=sink_enable_b}
N 880 1040 880 1120 {lab=sink_enable_b}
N 880 1120 880 1200 {lab=sink_enable_b}
N 880 1200 900 1200 {lab=sink_enable_b}
N 940 1070 940 1120 {lab=sink_enable}
N 940 1120 940 1170 {lab=sink_enable}
N 940 1010 940 960 {lab=vdd}
N 940 1230 940 1380 {lab=vss}
N 940 1040 1000 1040 {lab=vdd}
N 940 1200 1000 1200 {lab=vss}
N 940 1120 1240 1120 {lab=sink_enable}
N 1240 1120 1240 860 {lab=sink_enable}
N 220 960 940 960 {lab=vdd}
N 220 1380 940 1380 {lab=vss}
N 1900 680 1900 640 {lab=vdd}
N 1900 960 1900 1000 {lab=vss}
N 1760 900 1740 900 {lab=code4,code3,code2,code1,code0}
N 1740 900 1740 1020 {lab=code4,code3,code2,code1,code0}
N 2040 780 2100 780 {lab=source_gate4,source_gate3,source_gate2,source_gate1,source_gate0}
N 2040 860 2100 860 {lab=sink_gate4,sink_gate3,sink_gate2,sink_gate1,sink_gate0}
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
N -180 -620 20 -620 {lab=vdd}
N 20 -620 220 -620 {lab=vdd}
N -180 -570 -180 -620 {lab=vdd}
N 20 -570 20 -620 {lab=vdd}
N 220 -570 220 -620 {lab=vdd}
N -400 -540 -220 -540 {lab=pd_hb}
N -180 -510 -180 -480 {lab=pgate}
N -20 -540 -40 -540 {lab=pgate}
N -40 -540 -40 -480 {lab=pgate}
N 20 -510 20 -480 {lab=pgate}
N 180 -540 160 -540 {lab=pgate}
N 160 -540 160 -480 {lab=pgate}
N -180 -480 -40 -480 {lab=pgate}
N -40 -480 20 -480 {lab=pgate}
N 20 -480 160 -480 {lab=pgate}
N 160 -480 420 -480 {lab=pgate}
N 420 -480 660 -480 {lab=pgate}
N 660 -480 1100 -480 {lab=pgate}
N 1100 -480 1320 -480 {lab=pgate}
N 1320 -480 1320 560 {lab=pgate}
N 1100 -480 1100 -450 {lab=pgate}
N 1100 -390 1100 -370 {lab=vss}
N -400 -360 -260 -360 {lab=iref}
N -260 -360 -100 -360 {lab=iref}
N -100 -360 120 -360 {lab=iref}
N 120 -360 220 -360 {lab=iref}
N 220 -360 340 -360 {lab=iref}
N 220 -510 220 -360 {lab=iref}
N 380 -420 340 -420 {lab=iref}
N 340 -420 340 -360 {lab=iref}
N 420 -450 420 -480 {lab=pgate}
N 420 -390 420 -360 {lab=pfollow}
N 420 -360 420 -330 {lab=pfollow}
N -260 -340 -260 -360 {lab=iref}
N -100 -340 -100 -360 {lab=iref}
N 120 -330 120 -360 {lab=iref}
N -260 -280 -260 -240 {lab=vss}
N -100 -280 -100 -240 {lab=vss}
N 120 -270 120 -240 {lab=vss}
N 420 -270 420 -240 {lab=vss}
N -260 -240 -100 -240 {lab=vss}
N -100 -240 120 -240 {lab=vss}
N 120 -240 420 -240 {lab=vss}
N 680 -400 660 -400 {lab=pgate}
N 660 -400 660 -480 {lab=pgate}
N 720 -430 720 -450 {lab=vdd}
N 720 -370 720 -160 {lab=ndrain}
N 720 -160 720 -70 {lab=ndrain}
N 720 -160 800 -160 {lab=ndrain}
N 800 -160 860 -160 {lab=ndrain}
N 860 -160 920 -160 {lab=ndrain}
N 800 -220 800 -240 {lab=vss}
N 920 -210 920 -160 {lab=ndrain}
N 920 -270 920 -290 {lab=vdd}
N 860 -160 860 -100 {lab=ndrain}
N 860 -100 860 -40 {lab=ndrain}
N 860 -40 1020 -40 {lab=ndrain}
N 1060 -170 1060 -190 {lab=vdd}
N 1060 -110 1060 -90 {lab=nfollow}
N 1060 -90 1060 -70 {lab=nfollow}
N 1020 -140 1000 -140 {lab=pd_h}
N 1060 -10 1060 60 {lab=ngate}
N 680 -40 660 -40 {lab=ngate}
N 660 -40 660 60 {lab=ngate}
N 720 -10 720 10 {lab=vss}
N 660 60 760 60 {lab=ngate}
N 760 60 820 60 {lab=ngate}
N 820 60 1060 60 {lab=ngate}
N 1060 60 1200 60 {lab=ngate}
N 1200 60 1280 60 {lab=ngate}
N 1280 60 1280 810 {lab=ngate}
N 820 90 820 60 {lab=ngate}
N 780 120 760 120 {lab=ngate}
N 760 120 760 60 {lab=ngate}
N 1060 90 1060 60 {lab=ngate}
N 1020 120 1000 120 {lab=pd_h}
N 1200 90 1200 60 {lab=ngate}
N 820 150 820 180 {lab=vss}
N 1060 150 1060 180 {lab=vss}
N 1200 150 1200 180 {lab=vss}
N 820 180 1060 180 {lab=vss}
N 1060 180 1200 180 {lab=vss}
N 1320 560 1420 560 {lab=pgate}
N 1420 560 1420 590 {lab=pgate}
N 1360 620 1380 620 {lab=source_enable_b}
N 1420 620 1480 620 {lab=vdd}
N 1420 650 1420 740 {lab=pgate_on}
N 1420 740 1560 740 {lab=pgate_on}
N 1560 740 1760 740 {lab=pgate_on}
N 1560 630 1560 600 {lab=vdd}
N 1560 690 1560 740 {lab=pgate_on}
N 1560 660 1620 660 {lab=vdd}
N 1500 660 1520 660 {lab=source_enable}
N 1240 860 1240 840 {lab=sink_enable}
N 1280 840 1330 840 {lab=vss}
N 1280 870 1500 870 {lab=ngate_on}
N 1500 870 1700 870 {lab=ngate_on}
N 1700 870 1700 780 {lab=ngate_on}
N 1700 780 1760 780 {lab=ngate_on}
N 1500 900 1500 870 {lab=ngate_on}
N 1500 960 1500 990 {lab=vss}
N 1500 930 1560 930 {lab=vss}
N 1440 930 1460 930 {lab=sink_enable_b}
C {iopin.sym} -400 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -600 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=pd_h}
C {ipin.sym} -400 520 0 0 {name=p6 lab=code5}
C {ipin.sym} -400 1560 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 1600 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 1640 0 0 {name=p9 lab=code2}
C {ipin.sym} -400 1680 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 1720 0 0 {name=p11 lab=code0}
C {opin.sym} 4200 700 0 0 {name=p12 lab=iout}
C {sg13g2_pr/cap_cpara.sym} 4020 830 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=M6 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=M7 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=M8 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 440 0 0 {name=M9 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M10 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 740 0 0 {name=M11 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 440 0 0 {name=M12 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 600 0 0 {name=M13 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1040 0 0 {name=M14 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1040 0 0 {name=M15 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1200 0 0 {name=M16 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1340 0 0 {name=M17 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1040 0 0 {name=M18 model=sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1200 0 0 {name=M19 model=sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lomrail_trim_dac_bit.sym} 1900 820 0 0 {name=xbit4,xbit3,xbit2,xbit1,xbit0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MSOURCE0 model=sg13_hv_pmos w=6.3u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=MSINK0 model=sg13_hv_nmos w=1.8u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 300 0 0 {name=MSOURCE1 model=sg13_hv_pmos w=12.6u l=2u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1100 0 0 {name=MSINK1 model=sg13_hv_nmos w=3.6u l=4u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 300 0 0 {name=MSOURCE2 model=sg13_hv_pmos w=25.2u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1100 0 0 {name=MSINK2 model=sg13_hv_nmos w=7.2u l=4u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 300 0 0 {name=MSOURCE3 model=sg13_hv_pmos w=50.4u l=2u ng=8 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 1100 0 0 {name=MSINK3 model=sg13_hv_nmos w=14.4u l=4u ng=8 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 300 0 0 {name=MSOURCE4 model=sg13_hv_pmos w=100.8u l=2u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1100 0 0 {name=MSINK4 model=sg13_hv_nmos w=28.8u l=4u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 140 740 0 0 {name=l10 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 420 440 0 0 {name=l11 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 280 440 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 740 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 440 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 440 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 600 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1040 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1340 0 0 {name=l22 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 660 1040 0 0 {name=l23 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 520 1040 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1340 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1040 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1040 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1380 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 640 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1000 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 1020 3 0 {name=l34 sig_type=std_logic lab=code4,code3,code2,code1,code0}
C {lab_pin.sym} 2100 780 0 1 {name=l35 sig_type=std_logic lab=source_gate4,source_gate3,source_gate2,source_gate1,source_gate0}
C {lab_pin.sym} 2100 860 0 1 {name=l36 sig_type=std_logic lab=sink_gate4,sink_gate3,sink_gate2,sink_gate1,sink_gate0}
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
C {lab_wire.sym} 220 670 0 0 {name=l59 sig_type=std_logic lab=source_enable_stack}
C {lab_wire.sym} 880 520 0 0 {name=l60 sig_type=std_logic lab=source_enable_b}
C {lab_wire.sym} 400 1120 0 0 {name=l61 sig_type=std_logic lab=sign_b}
C {lab_wire.sym} 460 1270 0 0 {name=l62 sig_type=std_logic lab=sink_enable_stack}
C {lab_wire.sym} 880 1120 0 0 {name=l63 sig_type=std_logic lab=sink_enable_b}
C {lab_wire.sym} 1240 860 0 0 {name=l65 sig_type=std_logic lab=sink_enable}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=pd_hb}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=iref}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -540 0 0 {name=M4 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=MBP model=sg13_hv_pmos w=100u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -540 0 0 {name=M1 model=sg13_hv_pmos w=200u l=2u ng=32 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MFP model=sg13_hv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MPS model=sg13_hv_nmos w=1u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MCP model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 -310 0 0 {name=CC model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -260 -310 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 -420 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=M2 model=sg13_hv_pmos w=100u l=2u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=M3 model=sg13_hv_nmos w=30u l=4u ng=16 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -190 2 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -240 0 0 {name=MCN model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -140 0 0 {name=MNS model=sg13_hv_pmos w=2u l=4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -40 0 0 {name=MFN model=sg13_hv_nmos w=10u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MBN model=sg13_hv_nmos w=100u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 120 0 0 {name=M5 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -180 -620 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -540 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -540 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -540 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l106 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 420 -300 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -300 0 0 {name=l108 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 120 -300 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 -240 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -370 1 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -450 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -240 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -240 0 0 {name=l115 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 920 -240 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -290 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -190 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -140 0 0 {name=l119 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 1060 -140 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -40 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 10 1 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 120 0 0 {name=l125 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 1060 120 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 180 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 300 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 1320 400 0 0 {name=l67 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 860 -100 0 0 {name=l68 sig_type=std_logic lab=ndrain}
C {lab_wire.sym} 420 -360 0 0 {name=l69 sig_type=std_logic lab=pfollow}
C {lab_wire.sym} 1060 -90 0 0 {name=l70 sig_type=std_logic lab=nfollow}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 620 2 1 {name=MLP model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 660 0 0 {name=MLPU model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 2 1 {name=MLN model=sg13_hv_nmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 930 0 0 {name=MLND model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 520 0 1 {name=l112 sig_type=std_logic lab=source_enable}
C {lab_pin.sym} 1360 620 0 0 {name=l113 sig_type=std_logic lab=source_enable_b}
C {lab_pin.sym} 1480 620 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 600 1 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 660 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 660 0 0 {name=l117 sig_type=std_logic lab=source_enable}
C {lab_pin.sym} 1330 840 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 990 3 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 930 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 930 0 0 {name=l121 sig_type=std_logic lab=sink_enable_b}
C {lab_wire.sym} 1660 740 0 0 {name=l122 sig_type=std_logic lab=pgate_on}
C {lab_wire.sym} 1600 870 0 0 {name=l123 sig_type=std_logic lab=ngate_on}
