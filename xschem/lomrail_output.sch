v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Class-AB output stage} -200 -320 0 0 0.6 0.6 {}
T {Replica of MOP at 10 uA,
one ninth of its width} -280 60 0 0 0.25 0.25 {layer=4}
T {Replica of MABP} -280 220 0 0 0.25 0.25 {layer=4}
T {Stack current, one
NMOS mirror unit} -280 360 0 0 0.25 0.25 {layer=4}
T {Stack current, one
PMOS mirror unit} -280 780 0 0 0.25 0.25 {layer=4}
T {Replica of MABN} -280 940 0 0 0.25 0.25 {layer=4}
T {Replica of MON at 10 uA,
one ninth of its width} -280 1080 0 0 0.25 0.25 {layer=4}
T {Holds MABP off} 400 100 0 0 0.25 0.25 {layer=4}
T {Holds MABN off} 400 1080 0 0 0.25 0.25 {layer=4}
T {About half the
branch current} 500 650 0 0 0.25 0.25 {layer=4}
T {The other half} 920 650 0 0 0.25 0.25 {layer=4}
T {Holds MOP off} 1100 330 0 0 0.25 0.25 {layer=4}
T {Holds MON off} 1100 840 0 0 0.25 0.25 {layer=4}
T {90 uA quiescent, flatter
than 130 uA at the rails} 1340 220 0 0 0.25 0.25 {layer=4}
T {90 uA quiescent; L 0.6 um because
its gate sees the rail in power-down} 1340 960 0 0 0.25 0.25 {layer=4}
T {0.43 pF into the PMOS cascode
source, PM near 60 deg at fast} 1520 420 0 0 0.25 0.25 {layer=4}
T {Matched to CCP} 1500 775 0 0 0.25 0.25 {layer=4}
T {MIM bottom plates} 1620 510 0 0 0.25 0.25 {layer=4}
N 0 0 200 0 {lab=vdd}
N 200 0 380 0 {lab=vdd}
N 380 0 1120 0 {lab=vdd}
N 1120 0 1300 0 {lab=vdd}
N 200 0 200 70 {lab=vdd}
N 380 0 380 170 {lab=vdd}
N 1120 0 1120 370 {lab=vdd}
N 1300 0 1300 270 {lab=vdd}
N 0 1200 200 1200 {lab=vss}
N 200 1200 380 1200 {lab=vss}
N 380 1200 1120 1200 {lab=vss}
N 1120 1200 1300 1200 {lab=vss}
N 200 1130 200 1200 {lab=vss}
N 380 1030 380 1200 {lab=vss}
N 1120 830 1120 1200 {lab=vss}
N 1300 930 1300 1200 {lab=vss}
N 140 100 200 100 {lab=vdd}
N 240 100 260 100 {}
N 260 100 260 160 {}
N 260 160 200 160 {}
N 200 130 200 160 {}
N 200 160 200 210 {}
N 140 240 200 240 {lab=vdd}
N 240 240 260 240 {lab=vbab_p}
N 260 240 260 300 {lab=vbab_p}
N 260 300 200 300 {lab=vbab_p}
N 200 270 200 300 {lab=vbab_p}
N 200 300 200 370 {lab=vbab_p}
N 140 400 200 400 {lab=vss}
N 200 430 200 480 {lab=vss}
N 260 300 380 300 {lab=vbab_p}
N 380 230 380 300 {lab=vbab_p}
N 380 300 440 300 {lab=vbab_p}
N 380 200 440 200 {lab=vdd}
N 440 300 500 300 {lab=vbab_p}
N 440 300 440 600 {lab=vbab_p}
N 440 600 580 600 {lab=vbab_p}
N 140 800 200 800 {lab=vdd}
N 200 720 200 770 {lab=vdd}
N 200 830 200 900 {lab=vbab_n}
N 200 900 200 930 {lab=vbab_n}
N 260 900 200 900 {lab=vbab_n}
N 260 960 260 900 {lab=vbab_n}
N 240 960 260 960 {lab=vbab_n}
N 140 960 200 960 {lab=vss}
N 200 990 200 1040 {}
N 200 1040 200 1070 {}
N 260 1040 200 1040 {}
N 260 1100 260 1040 {}
N 240 1100 260 1100 {}
N 140 1100 200 1100 {lab=vss}
N 260 900 380 900 {lab=vbab_n}
N 380 970 380 900 {lab=vbab_n}
N 380 900 960 900 {lab=vbab_n}
N 380 1000 440 1000 {lab=vss}
N 960 600 960 900 {lab=vbab_n}
N 960 900 1000 900 {lab=vbab_n}
N 960 600 920 600 {lab=vbab_n}
N 540 500 620 500 {lab=ga_p}
N 620 500 880 500 {lab=ga_p}
N 880 500 1120 500 {lab=ga_p}
N 1120 500 1240 500 {lab=ga_p}
N 1240 500 1240 300 {lab=ga_p}
N 1240 300 1260 300 {lab=ga_p}
N 620 500 620 570 {lab=ga_p}
N 880 500 880 570 {lab=ga_p}
N 1120 430 1120 500 {lab=ga_p}
N 540 700 620 700 {lab=ga_n}
N 620 700 880 700 {lab=ga_n}
N 880 700 1120 700 {lab=ga_n}
N 1120 700 1240 700 {lab=ga_n}
N 1240 700 1240 900 {lab=ga_n}
N 1240 900 1260 900 {lab=ga_n}
N 620 630 620 700 {lab=ga_n}
N 880 630 880 700 {lab=ga_n}
N 1120 770 1120 700 {lab=ga_n}
N 620 600 680 600 {lab=vdd}
N 880 600 820 600 {lab=vss}
N 1120 400 1180 400 {lab=vdd}
N 1120 800 1180 800 {lab=vss}
N 1300 300 1360 300 {lab=vdd}
N 1300 900 1360 900 {lab=vss}
N 1300 330 1300 500 {lab=vout}
N 1300 500 1300 600 {lab=vout}
N 1300 600 1300 700 {lab=vout}
N 1300 700 1300 870 {lab=vout}
N 1300 500 1420 500 {lab=vout}
N 1420 470 1420 500 {lab=vout}
N 1420 410 1420 380 {lab=cas_p}
N 1420 380 1600 380 {lab=cas_p}
N 1300 700 1420 700 {lab=vout}
N 1420 700 1420 730 {lab=vout}
N 1420 790 1420 820 {lab=cas_n}
N 1420 820 1600 820 {lab=cas_n}
N 1300 600 1560 600 {lab=vout}
N 1560 600 1680 600 {lab=vout}
N 1560 570 1560 600 {lab=vout}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 1200 0 1 {name=p2 lab=vss}
C {ipin.sym} 540 500 0 0 {name=p3 lab=ga_p}
C {ipin.sym} 540 700 0 0 {name=p4 lab=ga_n}
C {iopin.sym} 1600 380 0 0 {name=p5 lab=cas_p}
C {iopin.sym} 1600 820 0 0 {name=p6 lab=cas_n}
C {opin.sym} 1680 600 0 0 {name=p7 lab=vout}
C {ipin.sym} -80 -240 0 0 {name=p8 lab=vbp}
C {ipin.sym} -80 -200 0 0 {name=p9 lab=vbn}
C {opin.sym} 500 300 0 0 {name=p10 lab=vbab_p}
C {opin.sym} 1000 900 0 0 {name=p11 lab=vbab_n}
C {ipin.sym} -80 -160 0 0 {name=p12 lab=pd_h}
C {ipin.sym} -80 -120 0 0 {name=p13 lab=pd_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 100 0 1 {name=MSP1 model=sg13_hv_pmos w=22u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 140 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 240 0 1 {name=MSP2 model=sg13_hv_pmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 140 240 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 400 0 1 {name=MSPI model=sg13_hv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 240 400 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 140 400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 480 3 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MPD3 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l6 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 440 200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 800 0 1 {name=MSNI model=sg13_hv_pmos w=8u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 240 800 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 800 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 720 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 960 0 1 {name=MSN2 model=sg13_hv_nmos w=3.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 140 960 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1100 0 1 {name=MSN1 model=sg13_hv_nmos w=7.8u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 140 1100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1000 0 0 {name=MPD4 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1000 0 0 {name=l13 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 440 1000 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MABP model=sg13_hv_pmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 680 600 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 1 {name=MABN model=sg13_hv_nmos w=3.6u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MPD1 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l17 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 1180 400 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MPD2 model=sg13_hv_nmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l19 sig_type=std_logic lab=pd_h}
C {lab_pin.sym} 1180 800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MOP model=sg13_hv_pmos w=200u l=0.5u ng=20 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 300 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=MON model=sg13_hv_nmos w=70u l=0.6u ng=10 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 900 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 440 0 0 {name=CCP model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 760 2 0 {name=CCN model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 540 2 0 {name=CBO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 510 1 0 {name=l23 sig_type=std_logic lab=vss}
