v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode summing stage} -480 -320 0 0 0.6 0.6 {}
T {2.5 kohm degeneration, 0.12 V drop,
leaves the cascodes headroom at 85 C} -480 60 0 0 0.25 0.25 {layer=4}
T {50 uA, five times the bias replica} -480 160 0 0 0.25 0.25 {layer=4}
T {Wide for a small Vsg} -480 300 0 0 0.25 0.25 {layer=4}
T {Same size as the class-AB PMOS} -480 430 0 0 0.25 0.25 {layer=4}
T {Same size as the
class-AB NMOS} 240 430 0 0 0.25 0.25 {layer=4}
T {Wide for a small Vgs, 0.6 um long
for the gate rating at power-down} -480 560 0 0 0.25 0.25 {layer=4}
T {50 to 70 uA, gate from the
cascode drain} -480 700 0 0 0.25 0.25 {layer=4}
T {4 kohm degeneration} -480 800 0 0 0.25 0.25 {layer=4}
T {Matched to RT1} 760 60 0 0 0.25 0.25 {layer=4}
T {Matched to MT1} 760 160 0 0 0.25 0.25 {layer=4}
T {Matched to MTC1} 760 300 0 0 0.25 0.25 {layer=4}
T {Matched to MBC1} 760 560 0 0 0.25 0.25 {layer=4}
T {Matched to MB1} 760 700 0 0 0.25 0.25 {layer=4}
T {Matched to RB1} 760 800 0 0 0.25 0.25 {layer=4}
N -200 0 0 0 {lab=vdd}
N 0 0 640 0 {lab=vdd}
N 0 0 0 50 {lab=vdd}
N 640 0 640 50 {lab=vdd}
N 0 110 0 150 {}
N 640 110 640 150 {}
N 40 180 320 180 {lab=vbpf}
N 320 180 600 180 {lab=vbpf}
N 320 180 320 140 {lab=vbpf}
N -60 180 0 180 {lab=vdd}
N 640 180 700 180 {lab=vdd}
N 0 210 0 250 {lab=ntop_a}
N 0 250 0 290 {lab=ntop_a}
N -200 250 0 250 {lab=ntop_a}
N 640 210 640 250 {lab=ntop_b}
N 640 250 640 290 {lab=ntop_b}
N 440 250 640 250 {lab=ntop_b}
N 40 320 320 320 {lab=vbpc}
N 320 320 600 320 {lab=vbpc}
N 320 320 320 280 {lab=vbpc}
N -60 320 0 320 {lab=vdd}
N 640 320 700 320 {lab=vdd}
N 0 350 0 390 {}
N -120 390 0 390 {}
N 0 390 120 390 {}
N -120 390 -120 420 {}
N 120 390 120 420 {}
N -120 450 -60 450 {lab=vdd}
N 60 450 120 450 {lab=vss}
N -120 480 -120 510 {}
N 120 480 120 510 {}
N -120 510 0 510 {}
N 0 510 120 510 {}
N 120 510 320 510 {}
N 320 510 320 720 {}
N 0 510 0 550 {}
N 640 350 640 390 {lab=ga_p}
N 640 390 840 390 {lab=ga_p}
N 640 550 640 510 {lab=ga_n}
N 640 510 840 510 {lab=ga_n}
N -60 580 0 580 {lab=vss}
N 640 580 700 580 {lab=vss}
N 0 610 0 650 {lab=pbot_a}
N 0 650 0 690 {lab=pbot_a}
N -200 650 0 650 {lab=pbot_a}
N 640 610 640 650 {lab=pbot_b}
N 640 650 640 690 {lab=pbot_b}
N 440 650 640 650 {lab=pbot_b}
N 40 720 320 720 {}
N 320 720 600 720 {}
N -60 720 0 720 {lab=vss}
N 640 720 700 720 {lab=vss}
N 0 750 0 790 {}
N 640 750 640 790 {}
N 0 850 0 890 {lab=vss}
N 640 850 640 890 {lab=vss}
N -200 890 0 890 {lab=vss}
N 0 890 640 890 {lab=vss}
C {iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 890 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 250 0 0 {name=p3 lab=ntop_a}
C {ipin.sym} 440 250 0 0 {name=p4 lab=ntop_b}
C {ipin.sym} -200 650 0 0 {name=p5 lab=pbot_a}
C {ipin.sym} 440 650 0 0 {name=p6 lab=pbot_b}
C {opin.sym} 840 390 0 0 {name=p7 lab=ga_p}
C {opin.sym} 840 510 0 0 {name=p8 lab=ga_n}
C {ipin.sym} -360 -240 0 0 {name=p9 lab=vbpf}
C {ipin.sym} -360 -200 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -360 -160 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -360 -120 0 0 {name=p12 lab=vbab_p}
C {ipin.sym} -360 -80 0 0 {name=p13 lab=vbab_n}
C {sg13g2_pr/rppd.sym} 0 80 0 1 {name=RT1 model=rppd w=1u l=9.5u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 80 0 0 {name=RT2 model=rppd w=1u l=9.5u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 180 0 1 {name=MT1 model=sg13_hv_pmos w=20u l=1u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 180 0 0 {name=MT2 model=sg13_hv_pmos w=20u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 320 140 1 0 {name=l1 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} -60 180 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 320 0 1 {name=MTC1 model=sg13_hv_pmos w=20u l=0.5u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 320 0 0 {name=MTC2 model=sg13_hv_pmos w=20u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 320 280 1 0 {name=l4 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -60 320 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 320 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 450 0 0 {name=MFP model=sg13_hv_pmos w=32u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 450 0 1 {name=MFN model=sg13_hv_nmos w=3.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} -160 450 0 0 {name=l7 sig_type=std_logic lab=vbab_p}
C {lab_pin.sym} 160 450 0 1 {name=l8 sig_type=std_logic lab=vbab_n}
C {lab_pin.sym} -60 450 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 450 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 580 0 1 {name=MBC1 model=sg13_hv_nmos w=9.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 580 0 0 {name=MBC2 model=sg13_hv_nmos w=9.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 40 580 0 1 {name=l11 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 580 0 0 {name=l12 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -60 580 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 580 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 720 0 1 {name=MB1 model=sg13_hv_nmos w=10u l=1u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 720 0 0 {name=MB2 model=sg13_hv_nmos w=10u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} -60 720 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 720 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 820 0 1 {name=RB1 model=rppd w=1u l=15u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 820 0 0 {name=RB2 model=rppd w=1u l=15u m=1 b=0 body=vss spiceprefix=X}
