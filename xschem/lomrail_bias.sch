v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -200 -320 0 0 0.6 0.6 {}
T {Cuts the input in power-down,
wide for under 10 mV of drop} 310 250 0 0 0.25 0.25 {layer=4}
T {NMOS unit diode, 10 uA
at 2.5 uA per square} -30 700 0 0 0.25 0.25 {layer=4}
T {Pulls vbn low
in power-down} 420 520 0 0 0.25 0.25 {layer=4}
T {PMOS unit diode,
1.25 uA per square} 410 310 0 0 0.25 0.25 {layer=4}
T {One NMOS unit sinks
the PMOS reference} 410 580 0 0 0.25 0.25 {layer=4}
T {Pulls vbp high
in power-down} 680 380 0 0 0.25 0.25 {layer=4}
T {Five times the
fold degeneration} 850 90 0 0 0.25 0.25 {layer=4}
T {Fold-source replica, one
fifth of the fold device} 850 310 0 0 0.25 0.25 {layer=4}
T {One NMOS unit for the
fold-source reference} 850 580 0 0 0.25 0.25 {layer=4}
T {Pulls vbpf high
in power-down} 1120 380 0 0 0.25 0.25 {layer=4}
T {Cascode bias, leaves 0.17 V or
more on each fold source and cascode} 1290 310 0 0 0.25 0.25 {layer=4}
T {One NMOS unit for the
PMOS cascode bias} 1290 580 0 0 0.25 0.25 {layer=4}
T {Pulls vbpc high
in power-down} 1560 380 0 0 0.25 0.25 {layer=4}
T {One PMOS unit for
the NMOS cascode bias} 1730 310 0 0 0.25 0.25 {layer=4}
T {Long diode, about 0.3 V of
headroom for the fold sinks} 1730 580 0 0 0.25 0.25 {layer=4}
T {Pulls vbnc low
in power-down} 2000 470 0 0 0.25 0.25 {layer=4}
T {One PMOS unit
for the N tail} 2170 310 0 0 0.25 0.25 {layer=4}
T {N-tail diode, four NMOS
units for a small vdsat} 2170 580 0 0 0.25 0.25 {layer=4}
T {Pulls vbnt low
in power-down} 2440 470 0 0 0.25 0.25 {layer=4}
T {Shift-current diode, one fifth
of each shifter source} 2660 40 0 0 0.25 0.25 {layer=4}
T {Pulls vbps high
in power-down} 3050 200 0 0 0.25 0.25 {layer=4}
T {About 160 kohm, so each 15 kohm
shifter drops about half of vdd
minus the stack and the P half
point sits at 1.1 to 1.6 V} 2620 170 0 0 0.25 0.25 {layer=4}
T {Replica of the P-pair
threshold} 2660 350 0 0 0.25 0.25 {layer=4}
T {Replica of the N-pair
threshold} 2660 470 0 0 0.25 0.25 {layer=4}
T {Cuts the stack in power-down,
wide for a small drop} 3000 690 0 0 0.25 0.25 {layer=4}
T {Switch point from a quarter-scale
replica of one P-path half} 3460 -120 0 0 0.25 0.25 {layer=4}
T {Shift source replica,
a quarter of MIR2} 3890 40 0 0 0.25 0.25 {layer=4}
T {Four times the
15 kohm shifter} 3560 250 0 0 0.25 0.25 {layer=4}
T {Follower replica,
a quarter of MF2} 3560 620 0 0 0.25 0.25 {layer=4}
T {Follower source replica,
a quarter of MIF2} 3260 300 0 0 0.25 0.25 {layer=4}
T {P tail replica,
a quarter of MPT} 4200 40 0 0 0.25 0.25 {layer=4}
T {Both P-pair halves
at a quarter} 4200 200 0 0 0.25 0.25 {layer=4}
T {Sinks 0.225 of the replica
tail, so the N half point sits
70 to 110 mV above the P half
point: the handover peak stays
near the plateau at fast and hot} 3830 690 0 0 0.25 0.25 {layer=4}
T {Holds vbsw against
the tail kickback} 4270 500 0 0 0.25 0.25 {layer=4}
T {Pulls vbsw low
in power-down} 4460 450 0 0 0.25 0.25 {layer=4}
T {Trim references,
2 uA each} 4580 720 0 0 0.25 0.25 {layer=4}
N 40 200 200 200 {lab=ibias}
N 200 200 200 270 {lab=ibias}
N 200 300 260 300 {lab=vss}
N 200 690 200 760 {lab=vss}
N 200 660 140 660 {lab=vss}
N 200 330 200 420 {lab=vbn}
N 200 420 200 540 {lab=vbn}
N 200 540 200 600 {lab=vbn}
N 200 600 200 630 {lab=vbn}
N 240 660 260 660 {}
N 260 660 260 600 {}
N 260 600 200 600 {}
N 200 540 140 540 {lab=vbn}
N 320 450 320 420 {lab=vbn}
N 320 420 200 420 {lab=vbn}
N 320 480 380 480 {lab=vss}
N 320 510 320 550 {lab=vss}
N 640 660 700 660 {lab=vss}
N 260 660 600 660 {lab=vbn}
N 640 240 580 240 {lab=vdd}
N 640 210 640 0 {lab=vdd}
N 680 240 700 240 {}
N 700 240 700 300 {}
N 700 300 640 300 {}
N 640 270 640 300 {lab=vbp}
N 640 300 640 360 {lab=vbp}
N 640 360 640 480 {lab=vbp}
N 640 480 640 630 {lab=vbp}
N 640 690 640 760 {lab=vss}
N 840 210 840 0 {lab=vdd}
N 840 240 900 240 {lab=vdd}
N 840 270 840 360 {lab=vbp}
N 840 360 640 360 {lab=vbp}
N 640 480 580 480 {lab=vbp}
N 1080 70 1080 0 {lab=vdd}
N 1080 660 1140 660 {lab=vss}
N 1080 240 1020 240 {lab=vdd}
N 1120 240 1140 240 {}
N 1140 240 1140 300 {}
N 1140 300 1080 300 {}
N 1080 270 1080 300 {lab=vbpf}
N 1080 300 1080 360 {lab=vbpf}
N 1080 360 1080 480 {lab=vbpf}
N 1080 480 1080 630 {lab=vbpf}
N 1080 690 1080 760 {lab=vss}
N 1080 130 1080 210 {}
N 1280 210 1280 0 {lab=vdd}
N 1280 240 1340 240 {lab=vdd}
N 1280 270 1280 360 {lab=vbpf}
N 1280 360 1080 360 {lab=vbpf}
N 1080 480 1020 480 {lab=vbpf}
N 1520 660 1580 660 {lab=vss}
N 1520 240 1460 240 {lab=vdd}
N 1520 210 1520 0 {lab=vdd}
N 1560 240 1580 240 {}
N 1580 240 1580 300 {}
N 1580 300 1520 300 {}
N 1520 270 1520 300 {lab=vbpc}
N 1520 300 1520 360 {lab=vbpc}
N 1520 360 1520 480 {lab=vbpc}
N 1520 480 1520 630 {lab=vbpc}
N 1520 690 1520 760 {lab=vss}
N 1720 210 1720 0 {lab=vdd}
N 1720 240 1780 240 {lab=vdd}
N 1720 270 1720 360 {lab=vbpc}
N 1720 360 1520 360 {lab=vbpc}
N 1520 480 1460 480 {lab=vbpc}
N 1960 660 1900 660 {lab=vss}
N 2000 660 2020 660 {}
N 2020 660 2020 600 {}
N 2020 600 1960 600 {}
N 1960 240 1900 240 {lab=vdd}
N 1960 210 1960 0 {lab=vdd}
N 1960 270 1960 480 {lab=vbnc}
N 1960 480 1960 540 {lab=vbnc}
N 1960 540 1960 600 {lab=vbnc}
N 1960 600 1960 630 {lab=vbnc}
N 1960 690 1960 760 {lab=vss}
N 2160 690 2160 760 {lab=vss}
N 2160 660 2220 660 {lab=vss}
N 2160 630 2160 540 {lab=vbnc}
N 2160 540 1960 540 {lab=vbnc}
N 1960 480 1900 480 {lab=vbnc}
N 2400 660 2340 660 {lab=vss}
N 2440 660 2460 660 {}
N 2460 660 2460 600 {}
N 2460 600 2400 600 {}
N 2400 240 2340 240 {lab=vdd}
N 2400 210 2400 0 {lab=vdd}
N 2400 270 2400 480 {lab=vbnt}
N 2400 480 2400 540 {lab=vbnt}
N 2400 540 2400 600 {lab=vbnt}
N 2400 600 2400 630 {lab=vbnt}
N 2400 690 2400 760 {lab=vss}
N 2600 690 2600 760 {lab=vss}
N 2600 660 2660 660 {lab=vss}
N 2600 630 2600 540 {lab=vbnt}
N 2600 540 2400 540 {lab=vbnt}
N 2400 480 2340 480 {lab=vbnt}
N 2920 70 2920 0 {lab=vdd}
N 2920 100 2860 100 {lab=vdd}
N 2960 100 2980 100 {}
N 2980 100 2980 160 {}
N 2980 160 2920 160 {}
N 3120 70 3120 0 {lab=vdd}
N 3120 100 3180 100 {lab=vdd}
N 3120 130 3120 160 {lab=vbps}
N 3120 160 2980 160 {lab=vbps}
N 3120 160 3180 160 {lab=vbps}
N 2920 130 2920 160 {lab=vbps}
N 2920 160 2920 210 {lab=vbps}
N 2920 270 2920 310 {}
N 2920 310 2920 350 {}
N 2920 380 2860 380 {}
N 2860 380 2860 310 {}
N 2860 310 2920 310 {}
N 2920 520 2860 520 {lab=vss}
N 2960 380 2980 380 {}
N 2980 380 2980 450 {}
N 2980 450 2920 450 {}
N 2960 520 2980 520 {}
N 2980 520 2980 450 {}
N 2920 410 2920 450 {}
N 2920 450 2920 490 {}
N 2920 550 2920 630 {}
N 2920 660 2860 660 {lab=vss}
N 2920 690 2920 760 {lab=vss}
N 3800 70 3800 0 {lab=vdd}
N 3800 100 3740 100 {lab=vdd}
N 3800 130 3800 240 {}
N 3800 240 3800 310 {}
N 3800 370 3800 470 {}
N 3800 470 3800 530 {}
N 3800 590 3800 760 {lab=vss}
N 3520 350 3520 0 {lab=vdd}
N 3520 380 3580 380 {lab=vdd}
N 3520 410 3520 470 {}
N 3520 470 3740 470 {}
N 3740 470 3800 470 {}
N 3800 560 3740 560 {}
N 3740 560 3740 470 {}
N 4080 70 4080 0 {lab=vdd}
N 4080 100 4140 100 {lab=vdd}
N 4080 130 4080 170 {}
N 4080 170 4080 210 {}
N 4080 240 4140 240 {}
N 4140 240 4140 170 {}
N 4140 170 4080 170 {}
N 3800 240 4040 240 {}
N 4080 660 4140 660 {lab=vss}
N 4080 690 4080 760 {lab=vss}
N 4080 270 4080 400 {lab=vbsw}
N 4080 400 4080 560 {lab=vbsw}
N 4080 560 4080 630 {lab=vbsw}
N 3840 560 4080 560 {lab=vbsw}
N 4080 400 4240 400 {lab=vbsw}
N 4240 400 4240 430 {lab=vbsw}
N 4240 490 4240 760 {lab=vss}
N 4440 690 4440 760 {lab=vss}
N 4440 660 4500 660 {lab=vss}
N 4240 400 4440 400 {lab=vbsw}
N 4440 400 4440 630 {lab=vbsw}
N 4440 400 5000 400 {lab=vbsw}
N 4680 660 4740 660 {lab=vss}
N 4680 690 4680 760 {lab=vss}
N 4680 630 4680 480 {lab=itp}
N 4680 480 5000 480 {lab=itp}
N 4920 660 4980 660 {lab=vss}
N 4920 690 4920 760 {lab=vss}
N 4920 630 4920 560 {lab=itn}
N 4920 560 5000 560 {lab=itn}
N -80 0 640 0 {lab=vdd}
N 640 0 840 0 {lab=vdd}
N 840 0 1080 0 {lab=vdd}
N 1080 0 1280 0 {lab=vdd}
N 1280 0 1520 0 {lab=vdd}
N 1520 0 1720 0 {lab=vdd}
N 1720 0 1960 0 {lab=vdd}
N 1960 0 2400 0 {lab=vdd}
N 2400 0 2920 0 {lab=vdd}
N 2920 0 3120 0 {lab=vdd}
N 3120 0 3520 0 {lab=vdd}
N 3520 0 3800 0 {lab=vdd}
N 3800 0 4080 0 {lab=vdd}
N -80 760 200 760 {lab=vss}
N 200 760 640 760 {lab=vss}
N 640 760 1080 760 {lab=vss}
N 1080 760 1520 760 {lab=vss}
N 1520 760 1960 760 {lab=vss}
N 1960 760 2160 760 {lab=vss}
N 2160 760 2400 760 {lab=vss}
N 2400 760 2600 760 {lab=vss}
N 2600 760 2920 760 {lab=vss}
N 2920 760 3800 760 {lab=vss}
N 3800 760 4080 760 {lab=vss}
N 4080 760 4240 760 {lab=vss}
N 4240 760 4440 760 {lab=vss}
N 4440 760 4680 760 {lab=vss}
N 4680 760 4920 760 {lab=vss}
C {iopin.sym} -80 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -80 760 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 200 0 0 {name=p3 lab=ibias}
C {ipin.sym} -80 -240 0 0 {name=p4 lab=pd_h}
C {ipin.sym} -80 -200 0 0 {name=p5 lab=pd_hb}
C {opin.sym} 5000 40 0 0 {name=p6 lab=vbn}
C {opin.sym} 5000 80 0 0 {name=p7 lab=vbnt}
C {opin.sym} 5000 120 0 0 {name=p8 lab=vbp}
C {opin.sym} 5000 160 0 0 {name=p9 lab=vbpf}
C {opin.sym} 5000 200 0 0 {name=p10 lab=vbpc}
C {opin.sym} 5000 240 0 0 {name=p11 lab=vbnc}
C {opin.sym} 5000 280 0 0 {name=p12 lab=vbps}
C {opin.sym} 5000 400 0 0 {name=p13 lab=vbsw}
C {opin.sym} 5000 480 0 0 {name=p14 lab=itp}
C {opin.sym} 5000 560 0 0 {name=p15 lab=itn}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 300 0 0 {name=MCUT model=sg13_hv_nmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 660 0 1 {name=MN0 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MC1 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 660 0 0 {name=MN1 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 240 0 1 {name=MP0 model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 240 0 0 {name=MC3 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1080 100 0 0 {name=RF model=rppd w=1u l=47.5u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 660 0 0 {name=MN2 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 240 0 1 {name=MP1 model=sg13_hv_pmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 240 0 0 {name=MC4 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=MN3 model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 240 0 1 {name=MP2 model=sg13_hv_pmos w=1.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 240 0 0 {name=MC5 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 660 0 1 {name=MN4 model=sg13_hv_nmos w=1.5u l=3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 240 0 1 {name=MP3 model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 660 0 0 {name=MC2 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 660 0 1 {name=MN8 model=sg13_hv_nmos w=16u l=2u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 240 0 1 {name=MP6 model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 660 0 0 {name=MC8 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 100 0 1 {name=MP4 model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 100 0 0 {name=MC6 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2920 240 0 0 {name=RK model=rppd w=1u l=600u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 380 0 1 {name=MP5 model=sg13_hv_pmos w=7u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 520 0 1 {name=MN5 model=sg13_hv_nmos w=3.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 660 0 1 {name=MCUT2 model=sg13_hv_nmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 100 0 1 {name=MRI model=sg13_hv_pmos w=10u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3800 340 0 0 {name=RR model=rppd w=1u l=230.4u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 560 0 1 {name=MRF model=sg13_hv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 380 0 0 {name=MRS model=sg13_hv_pmos w=3u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 100 0 0 {name=MRT model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 240 0 0 {name=MRP model=sg13_hv_pmos w=18u l=0.5u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 660 0 0 {name=MRK model=sg13_hv_nmos w=0.9u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4240 460 0 0 {name=CRK model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 660 0 0 {name=MC7 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 660 0 0 {name=MN6 model=sg13_hv_nmos w=4u l=10u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 660 0 0 {name=MN7 model=sg13_hv_nmos w=4u l=10u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 160 300 0 0 {name=l1 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 260 300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 660 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 540 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 480 0 0 {name=l5 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 380 480 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 550 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 660 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 240 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 240 0 0 {name=l10 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 900 240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 660 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 660 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 240 0 0 {name=l16 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 1340 240 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 480 0 0 {name=l18 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1480 660 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 660 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 240 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 240 0 0 {name=l22 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 1780 240 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 480 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1900 660 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 240 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 240 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 660 0 0 {name=l28 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 2220 660 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 480 0 0 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2340 660 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 240 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 240 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2560 660 0 0 {name=l34 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 2660 660 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 480 0 0 {name=l36 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 2860 100 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 100 0 0 {name=l38 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 3180 100 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 160 0 1 {name=l40 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 2860 520 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 660 0 1 {name=l42 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 2860 660 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 100 0 1 {name=l44 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 3740 100 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 380 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3580 380 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4040 100 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4140 100 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4040 660 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4140 660 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 660 0 0 {name=l52 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 4500 660 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 660 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4740 660 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4880 660 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4980 660 0 1 {name=l57 sig_type=std_logic lab=vss}
