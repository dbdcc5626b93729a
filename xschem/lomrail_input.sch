v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Complementary input stage with level shifters} -560 -420 0 0 0.6 0.6 {}
T {Matched to MIR2} 420 80 0 0 0.25 0.25 {layer=4}
T {Matched to RS2, also
the P trim resistor} 140 220 0 0 0.25 0.25 {layer=4}
T {Matched to CS2} 590 240 0 0 0.25 0.25 {layer=4}
T {Matched to MIF2} -100 330 0 0 0.25 0.25 {layer=4}
T {Matched to MF2} 420 500 0 0 0.25 0.25 {layer=4}
T {Inverting side, with the P trim current} -40 -100 0 0 0.25 0.25 {layer=4}
T {N trim resistor, 0.6 mV
from the 60 nA DAC step} -370 560 0 0 0.25 0.25 {layer=4}
T {Bypass, keeps the trim
resistor out of the loop
above a few MHz} -370 620 0 0 0.25 0.25 {layer=4}
T {Shift current, five replica units,
long for matching but light
on the shifted gate} 420 680 0 0 0.25 0.25 {layer=4}
T {Shift resistor,
15 kohm} 140 840 0 0 0.25 0.25 {layer=4}
T {Bypass, 0.7 pF, large against
the DAC drains and MP1 gate on
trim_p, so trim_p follows sfn
at the loop's UGF} 590 840 0 0 0.25 0.25 {layer=4}
T {Follower current,
15 uA} -100 950 0 0 0.25 0.25 {layer=4}
T {Follower in its own well, wide
so its Vsg stays near the threshold
and the switch point high} 420 1120 0 0 0.25 0.25 {layer=4}
T {Clamp, off below 1.5 V of input,
holds sfn under the shift source's
saturation edge above it. Bulk on
vdd for a sharper turn-on} 740 420 0 0 0.25 0.25 {layer=4}
T {Matched to MCL1} 720 1040 0 0 0.25 0.25 {layer=4}
T {Clamp replica} -40 1640 0 0 0.4 0.4 {}
T {Reference, 0.9 of the replica
current after the mirror} -280 1745 0 0 0.25 0.25 {layer=4}
T {Shift-source replica, full scale,
pulled just past its saturation
edge by the smaller sink} 840 1700 0 0 0.25 0.25 {layer=4}
T {Shift-resistor replica,
same drop as RS1 and RS2} 840 1830 0 0 0.25 0.25 {layer=4}
T {Clamp replica at the clamp's
full-current density, its gate
sets the clamp level} 840 1950 0 0 0.25 0.25 {layer=4}
T {Sinks 0.9 of the
replica current} 460 2110 0 0 0.25 0.25 {layer=4}
T {Non-inverting side} -40 580 0 0 0.25 0.25 {layer=4}
T {P tail, 40 uA,
four PMOS bias units} 1480 20 0 0 0.25 0.25 {layer=4}
T {20 uA each, short for a light
load on the shifter; width puts
the P-only UGF level with the
N-only one} 1760 190 0 0 0.25 0.25 {layer=4}
T {Matched to MP1} 1000 270 0 0 0.25 0.25 {layer=4}
T {Matched to MN1} 840 1310 0 0 0.25 0.25 {layer=4}
T {20 uA each, wide for a low Vgs
below the switch point, gm
equal to the P pair's} 1900 1300 0 0 0.25 0.25 {layer=4}
T {Tail switch, same size as the
pair so the N half point
sits at vbsw} 1500 1000 0 0 0.25 0.25 {layer=4}
T {Matched to MSW1} 1100 1000 0 0 0.25 0.25 {layer=4}
T {N tail, 40 uA from the wide vbnt diode,
vdsat near 0.15 V keeps 0.1 V
of margin at slow_cold} 1540 1450 0 0 0.25 0.25 {layer=4}
N 620 350 680 350 {lab=sfn}
N 620 970 680 970 {lab=sfp}
N 120 1790 120 1840 {lab=replica_ref}
N 120 1840 120 1870 {lab=replica_ref}
N 120 1840 60 1840 {lab=replica_ref}
N 60 1840 60 1900 {lab=replica_ref}
N 60 1900 80 1900 {lab=replica_ref}
N 60 1900 60 2080 {lab=replica_ref}
N 60 2080 380 2080 {lab=replica_ref}
N 720 1790 720 1830 {lab=replica_top}
N 720 1890 720 1930 {lab=replica_bottom}
N 720 1990 720 2020 {lab=clamp_gate}
N 720 2020 660 2020 {lab=clamp_gate}
N 660 2020 660 1960 {lab=clamp_gate}
N 660 1960 680 1960 {lab=clamp_gate}
N 720 2020 420 2020 {lab=clamp_gate}
N 420 2020 420 2050 {lab=clamp_gate}
N 720 2020 900 2020 {lab=clamp_gate}
N 680 380 740 380 {lab=vdd}
N 680 1000 740 1000 {lab=vdd}
N 120 1760 180 1760 {lab=vdd}
N 120 1900 180 1900 {lab=vss}
N 420 2080 480 2080 {lab=vss}
N 720 1760 780 1760 {lab=vdd}
N 720 1960 780 1960 {lab=vdd}
N 300 100 360 100 {lab=vdd}
N 300 130 300 170 {lab=trim_p}
N 300 170 300 230 {lab=trim_p}
N 300 170 500 170 {lab=trim_p}
N 500 170 500 230 {lab=trim_p}
N 300 290 300 350 {}
N 300 350 300 410 {}
N 300 410 300 470 {}
N 500 290 500 350 {}
N 500 350 360 350 {}
N 360 350 300 350 {}
N 300 500 360 500 {}
N 360 500 360 350 {}
N 120 380 180 380 {lab=vdd}
N 120 410 300 410 {}
N 500 350 620 350 {}
N 300 70 300 0 {lab=vdd}
N 120 350 120 0 {lab=vdd}
N 500 170 700 170 {lab=trim_p}
N 700 170 820 170 {lab=trim_p}
N -560 500 -460 500 {lab=inn}
N -460 500 -340 500 {lab=inn}
N -340 500 -220 500 {lab=inn}
N -220 500 260 500 {lab=inn}
N -340 470 -340 500 {lab=inn}
N -220 470 -220 500 {lab=inn}
N -340 410 -340 360 {lab=trim_n}
N -340 360 -220 360 {lab=trim_n}
N -220 360 -220 410 {lab=trim_n}
N -340 360 -460 360 {lab=trim_n}
N -460 360 -560 360 {lab=trim_n}
N 300 720 360 720 {lab=vdd}
N 300 750 300 790 {lab=gpp}
N 300 790 300 850 {lab=gpp}
N 300 790 500 790 {lab=gpp}
N 500 790 500 850 {lab=gpp}
N 300 910 300 970 {}
N 300 970 300 1030 {}
N 300 1030 300 1090 {}
N 500 910 500 970 {}
N 500 970 360 970 {}
N 360 970 300 970 {}
N 300 1120 360 1120 {}
N 360 1120 360 970 {}
N 120 1000 180 1000 {lab=vdd}
N 120 1030 300 1030 {}
N 500 970 620 970 {}
N 300 690 300 660 {lab=vdd}
N 120 970 120 940 {lab=vdd}
N -560 1120 0 1120 {lab=inp}
N 0 1120 260 1120 {lab=inp}
N 1400 100 1460 100 {lab=vdd}
N 1400 70 1400 0 {lab=vdd}
N 1200 210 1200 170 {}
N 1200 170 1260 170 {}
N 1260 170 1400 170 {}
N 1400 170 1540 170 {}
N 1540 170 1600 170 {}
N 1600 170 1600 210 {}
N 1400 130 1400 170 {}
N 1200 240 1260 240 {}
N 1260 240 1260 170 {}
N 1600 240 1540 240 {}
N 1540 240 1540 170 {}
N 500 790 960 790 {lab=gpp}
N 960 790 960 240 {lab=gpp}
N 960 240 1160 240 {lab=gpp}
N 1600 270 1600 320 {lab=pbot_a}
N 1600 320 2100 320 {lab=pbot_a}
N 1200 270 1200 380 {lab=pbot_b}
N 1200 380 2100 380 {lab=pbot_b}
N 1040 1280 1100 1280 {lab=vss}
N 1260 1280 1320 1280 {lab=vss}
N 1540 1280 1480 1280 {lab=vss}
N 1760 1280 1700 1280 {lab=vss}
N 0 1120 0 1280 {lab=inp}
N 0 1280 1000 1280 {lab=inp}
N 1040 1310 1040 1360 {}
N 1040 1360 1260 1360 {}
N 1260 1360 1400 1360 {}
N 1400 1360 1540 1360 {}
N 1540 1360 1760 1360 {}
N 1760 1360 1760 1310 {}
N 1260 1310 1260 1360 {}
N 1540 1310 1540 1360 {}
N 1040 1250 1040 1200 {lab=ntop_b}
N 1040 1200 1260 1200 {lab=ntop_b}
N 1260 1200 1260 1250 {lab=ntop_b}
N 1540 1250 1540 1200 {lab=ntop_a}
N 1540 1200 1760 1200 {lab=ntop_a}
N 1760 1200 1760 1250 {lab=ntop_a}
N 1260 1200 1260 1120 {lab=ntop_b}
N 1260 1120 2100 1120 {lab=ntop_b}
N 1760 1200 2100 1200 {lab=ntop_a}
N 1400 1360 1400 1400 {}
N 1400 1430 1460 1430 {lab=vss}
N 1400 1460 1400 1520 {lab=vss}
N -560 1520 1400 1520 {lab=vss}
N -560 0 120 0 {lab=vdd}
N 120 0 300 0 {lab=vdd}
N 300 0 1400 0 {lab=vdd}
C {iopin.sym} -560 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 1520 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 1120 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 500 0 0 {name=p4 lab=inn}
C {opin.sym} 2100 1200 0 0 {name=p5 lab=ntop_a}
C {opin.sym} 2100 1120 0 0 {name=p6 lab=ntop_b}
C {opin.sym} 2100 320 0 0 {name=p7 lab=pbot_a}
C {opin.sym} 2100 380 0 0 {name=p8 lab=pbot_b}
C {ipin.sym} -560 -300 0 0 {name=p9 lab=vbnt}
C {ipin.sym} -560 -260 0 0 {name=p10 lab=vbp}
C {ipin.sym} -560 -220 0 0 {name=p11 lab=vbps}
C {ipin.sym} -560 -180 0 0 {name=p12 lab=vbsw}
C {iopin.sym} 820 170 0 0 {name=p13 lab=trim_p}
C {iopin.sym} -560 360 0 1 {name=p14 lab=trim_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 100 0 0 {name=MIR1 model=sg13_hv_pmos w=40u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RS1 model=rppd w=1u l=57.6u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 260 0 0 {name=CS1 model=cap_cmim w=18u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 500 0 0 {name=MF1 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 380 0 0 {name=MIF1 model=sg13_hv_pmos w=12u l=2u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -340 440 0 0 {name=RNT model=rppd w=1u l=38u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -220 440 0 0 {name=CNT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 720 0 0 {name=MIR2 model=sg13_hv_pmos w=40u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=RS2 model=rppd w=1u l=57.6u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 880 0 0 {name=CS2 model=cap_cmim w=18u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1120 0 0 {name=MF2 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MIF2 model=sg13_hv_pmos w=12u l=2u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 100 0 0 {name=MPT model=sg13_hv_pmos w=32u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 240 0 0 {name=MP2 model=sg13_hv_pmos w=36u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 240 0 1 {name=MP1 model=sg13_hv_pmos w=36u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1280 0 0 {name=MN2 model=sg13_hv_nmos w=16u l=1u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1280 0 0 {name=MSW2 model=sg13_hv_nmos w=16u l=1u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1280 0 1 {name=MSW1 model=sg13_hv_nmos w=16u l=1u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1280 0 1 {name=MN1 model=sg13_hv_nmos w=16u l=1u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1430 0 0 {name=MNT model=sg13_hv_nmos w=64u l=2u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 260 100 0 0 {name=l1 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 360 100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 530 3 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 380 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 380 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 720 0 0 {name=l10 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 360 720 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1150 3 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1000 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1000 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 660 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 940 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 100 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 240 0 1 {name=l20 sig_type=std_logic lab=trim_p}
C {lab_wire.sym} 960 790 0 0 {name=l21 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1100 1280 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1280 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1280 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l26 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1580 1280 0 1 {name=l27 sig_type=std_logic lab=vbsw}
C {lab_pin.sym} 1800 1280 0 1 {name=l28 sig_type=std_logic lab=trim_n}
C {lab_pin.sym} 1360 1430 0 0 {name=l29 sig_type=std_logic lab=vbnt}
C {lab_pin.sym} 1460 1430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 350 0 0 {name=l31 sig_type=std_logic lab=sfn}
C {lab_wire.sym} 560 970 0 0 {name=l32 sig_type=std_logic lab=sfp}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 380 0 0 {name=MCL1 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1000 0 0 {name=MCL2 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 640 380 0 0 {name=l33 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 740 380 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 410 3 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1000 0 0 {name=l36 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 740 1000 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1030 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1760 0 0 {name=MRR model=sg13_hv_pmos w=9u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1900 0 0 {name=MRN model=sg13_hv_nmos w=4.5u l=2u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=MRK model=sg13_hv_nmos w=18u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1760 0 0 {name=MRT model=sg13_hv_pmos w=40u l=2u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 1860 0 0 {name=RRC model=rppd w=1u l=57.6u m=1 b=0 body=vss spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1960 0 0 {name=MRD model=sg13_hv_pmos w=10u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1760 0 0 {name=l39 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 120 1730 1 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1760 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1930 3 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1900 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2110 3 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2080 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1760 0 0 {name=l46 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 720 1730 1 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1760 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1960 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2020 0 1 {name=l50 sig_type=std_logic lab=clamp_gate}
C {lab_wire.sym} 250 2080 0 0 {name=l51 sig_type=std_logic lab=replica_ref}
C {lab_wire.sym} 720 1810 0 1 {name=l52 sig_type=std_logic lab=replica_top}
C {lab_wire.sym} 720 1915 0 0 {name=l53 sig_type=std_logic lab=replica_bottom}
