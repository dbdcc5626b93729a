v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch control} -240 -1400 0 0 0.6 0.6 {}
T {pd complement on vddd.
M7 at minimum size,
M8 sized as M2} -40 -1180 0 0 0.25 0.25 {layer=4}
T {Shifter, sized as
M3 to M6} 220 -1180 0 0 0.25 0.25 {layer=4}
T {Drives pd_h to the bias
clamps, PMOS twice the NMOS} 700 -1180 0 0 0.25 0.25 {layer=4}
T {Drives pd_hb to the bias
clamps and the track NAND} 1120 -640 0 0 0.25 0.25 {layer=4}
T {sample NAND pd_n on vddd, so
that a toggling sample pin
cannot flip the shifter in
power-down (about 1 uA at
5 MHz). M1 and M57 in
series at twice the minimum
width. M2 and M58 wide
because they see only 1.08 V
at slow_cold} -40 360 0 0 0.25 0.25 {layer=4}
T {M3 and M4 wide to beat the
latch with 1.08 V on the
gate at slow_cold. M5 and
M6 narrow and long so the
pull-downs win.} 220 360 0 0 0.25 0.25 {layer=4}
T {Two inverters after the NAND
keep M3 one stage ahead of M4,
as the pin and M1 and M2 did.
Sized as M1 and M2} -600 -700 0 0 0.25 0.25 {layer=4}
T {Sample buffer, small to
load the latch lightly.
PMOS twice the NMOS} 700 360 0 0 0.25 0.25 {layer=4}
T {Track NAND, series
pair at twice the
width of the pull-ups} 960 400 0 0 0.25 0.25 {layer=4}
T {First stage of the
phi branch, small} 1440 -470 0 0 0.25 0.25 {layer=4}
T {Predriver, a quarter
of the driver} 1680 -470 0 0 0.25 0.25 {layer=4}
T {About 30 fF of switch
gate in 0.2 ns} 2300 -470 0 0 0.25 0.25 {layer=4}
T {Dummy delay from phi,
minimum size} 2700 -470 0 0 0.25 0.25 {layer=4}
T {phi_b_pre drops phid before
phi rises. phi_d2 holds phid
low until the main NMOS of
the switch is off. Series
PMOS at twice the width. M43
on the early input sits next
to phid, so a falling phid
cannot drag M44 and phi_d2
below ground.} 3100 -480 0 0 0.25 0.25 {layer=4}
T {Weak cross-coupled pair
aligns the two predriver
edges} 2320 330 0 0 0.25 0.25 {layer=4}
T {Estimated route
to the switch} 2650 175 0 0 0.25 0.25 {layer=4}
T {Estimated route
to the switch} 3850 175 0 0 0.25 0.25 {layer=4}
T {Estimated route
to the switch} 2650 975 0 0 0.25 0.25 {layer=4}
T {Estimated route
to the switch} 3850 975 0 0 0.25 0.25 {layer=4}
T {phi_b predriver, sized as M25
and M26 but one stage earlier.
The aligner pulls it back.} 1680 1180 0 0 0.25 0.25 {layer=4}
T {About 70 fF of switch
gate in 0.2 ns} 2300 1180 0 0 0.25 0.25 {layer=4}
T {Dummy delay from phi_b,
minimum size} 2700 1180 0 0 0.25 0.25 {layer=4}
T {phi_pre raises phid_b before
phi_b falls. phi_b_d2 holds
phid_b high until the main
PMOS of the switch is off.
Series NMOS at twice the width.} 3100 1180 0 0 0.25 0.25 {layer=4}
N -20 -980 -40 -980 {lab=pd}
N -40 -980 -40 -900 {lab=pd}
N -40 -900 -40 -820 {lab=pd}
N -40 -820 -20 -820 {lab=pd}
N -240 -900 -100 -900 {lab=pd}
N -100 -900 -40 -900 {lab=pd}
N -100 -900 -100 -680 {lab=pd}
N -100 -680 620 -680 {lab=pd}
N 620 -680 620 -820 {lab=pd}
N 620 -820 580 -820 {lab=pd}
N 20 -950 20 -900 {lab=pd_n}
N 20 -900 20 -850 {lab=pd_n}
N 20 -900 200 -900 {lab=pd_n}
N 200 -900 200 -820 {lab=pd_n}
N 200 -820 220 -820 {lab=pd_n}
N 20 -1010 20 -1040 {lab=vddd}
N 20 -980 80 -980 {lab=vddd}
N 20 -790 20 -760 {lab=vss}
N 20 -820 80 -820 {lab=vss}
N 260 -970 260 -960 {lab=pd_ls}
N 260 -960 260 -850 {lab=pd_ls}
N 500 -1000 480 -1000 {lab=pd_ls}
N 480 -1000 480 -960 {lab=pd_ls}
N 480 -960 260 -960 {lab=pd_ls}
N 540 -970 540 -940 {lab=pd_lsn}
N 540 -940 540 -900 {lab=pd_lsn}
N 540 -900 540 -850 {lab=pd_lsn}
N 300 -1000 320 -1000 {lab=pd_lsn}
N 320 -1000 320 -940 {lab=pd_lsn}
N 320 -940 540 -940 {lab=pd_lsn}
N 260 -1030 260 -1040 {lab=vdd}
N 540 -1030 540 -1040 {lab=vdd}
N 260 -790 260 -760 {lab=vss}
N 540 -790 540 -760 {lab=vss}
N 260 -1000 180 -1000 {lab=vdd}
N 540 -1000 620 -1000 {lab=vdd}
N 260 -820 320 -820 {lab=vss}
N 540 -820 460 -820 {lab=vss}
N 540 -900 720 -900 {lab=pd_lsn}
N 740 -980 720 -980 {lab=pd_lsn}
N 720 -980 720 -900 {lab=pd_lsn}
N 720 -900 720 -820 {lab=pd_lsn}
N 720 -820 740 -820 {lab=pd_lsn}
N 780 -950 780 -900 {lab=pd_h}
N 780 -900 780 -850 {lab=pd_h}
N 780 -1010 780 -1040 {lab=vdd}
N 780 -790 780 -760 {lab=vss}
N 780 -980 840 -980 {lab=vdd}
N 780 -820 840 -820 {lab=vss}
N 780 -900 3900 -900 {lab=pd_h}
N 200 -1040 780 -1040 {lab=vdd}
N 20 -760 780 -760 {lab=vss}
N 980 -580 960 -580 {lab=pd_ls}
N 960 -580 960 -500 {lab=pd_ls}
N 960 -500 960 -420 {lab=pd_ls}
N 960 -420 980 -420 {lab=pd_ls}
N 900 -500 960 -500 {lab=pd_ls}
N 1020 -550 1020 -500 {lab=pd_hb}
N 1020 -500 1020 -450 {lab=pd_hb}
N 1020 -610 1020 -640 {lab=vdd}
N 1020 -390 1020 -360 {lab=vss}
N 1020 -580 1080 -580 {lab=vdd}
N 1020 -420 1080 -420 {lab=vss}
N 1020 -500 1200 -500 {lab=pd_hb}
N 1200 -500 3900 -500 {lab=pd_hb}
N 1200 -500 1200 -80 {lab=pd_hb}
N 1200 -80 1220 -80 {lab=pd_hb}
N -20 -80 -40 -80 {lab=sample}
N -40 -80 -40 0 {lab=sample}
N -40 0 -40 80 {lab=sample}
N -40 80 -20 80 {lab=sample}
N -240 0 -100 0 {lab=sample}
N -100 0 -40 0 {lab=sample}
N 620 80 580 80 {lab=sample_g}
N 20 -50 20 0 {lab=sample_n}
N 20 0 20 50 {lab=sample_n}
N 20 0 60 0 {lab=sample_nand}
N 200 80 220 80 {lab=sample_n}
N 200 40 200 80 {lab=sample_n}
N 20 -110 20 -140 {lab=vddd}
N 20 -80 80 -80 {lab=vddd}
N 20 110 20 120 {lab=sample_gate}
N 20 120 20 140 {lab=sample_gate}
N 20 200 20 260 {lab=vss}
N 20 170 80 170 {lab=vss}
N -60 170 -20 170 {lab=pd_n}
N 160 -230 160 -250 {lab=vddd}
N 160 -170 160 -160 {lab=sample_nand}
N 160 -200 200 -200 {lab=vddd}
N 100 -200 120 -200 {lab=pd_n}
N 20 80 80 80 {lab=vss}
N 260 -70 260 -60 {lab=sample_ls}
N 260 -60 260 50 {lab=sample_ls}
N 500 -100 480 -100 {lab=sample_ls}
N 480 -100 480 -60 {lab=sample_ls}
N 480 -60 260 -60 {lab=sample_ls}
N 540 -70 540 -40 {lab=sample_lsn}
N 540 -40 540 0 {lab=sample_lsn}
N 540 0 540 50 {lab=sample_lsn}
N 300 -100 320 -100 {lab=sample_lsn}
N 320 -100 320 -40 {lab=sample_lsn}
N 320 -40 540 -40 {lab=sample_lsn}
N 260 -130 260 -260 {lab=vdd}
N 540 -130 540 -260 {lab=vdd}
N 260 110 260 260 {lab=vss}
N 540 110 540 260 {lab=vss}
N -500 -500 -500 -450 {lab=sample_g}
N -500 -450 -500 -400 {lab=sample_g}
N -540 -530 -560 -530 {lab=sample_nand}
N -560 -530 -560 -450 {lab=sample_nand}
N -560 -450 -560 -370 {lab=sample_nand}
N -560 -370 -540 -370 {lab=sample_nand}
N -500 -560 -500 -590 {lab=vddd}
N -500 -530 -460 -530 {lab=vddd}
N -500 -340 -500 -310 {lab=vss}
N -500 -370 -460 -370 {lab=vss}
N -300 -500 -300 -450 {lab=sample_n}
N -300 -450 -300 -400 {lab=sample_n}
N -340 -530 -360 -530 {lab=sample_g}
N -360 -530 -360 -450 {lab=sample_g}
N -360 -450 -360 -370 {lab=sample_g}
N -360 -370 -340 -370 {lab=sample_g}
N -300 -560 -300 -590 {lab=vddd}
N -300 -530 -260 -530 {lab=vddd}
N -300 -340 -300 -310 {lab=vss}
N -300 -370 -260 -370 {lab=vss}
N -600 -450 -560 -450 {lab=sample_nand}
N -500 -450 -430 -450 {lab=sample_g}
N -430 -450 -360 -450 {lab=sample_g}
N -300 -450 -260 -450 {lab=sample_n}
N 260 -100 180 -100 {lab=vdd}
N 540 -100 620 -100 {lab=vdd}
N 260 80 320 80 {lab=vss}
N 540 80 460 80 {lab=vss}
N 540 0 720 0 {lab=sample_lsn}
N 740 -80 720 -80 {lab=sample_lsn}
N 720 -80 720 0 {lab=sample_lsn}
N 720 0 720 80 {lab=sample_lsn}
N 720 80 740 80 {lab=sample_lsn}
N 780 -50 780 0 {lab=sample_h}
N 780 0 780 50 {lab=sample_h}
N 780 -110 780 -260 {lab=vdd}
N 780 110 780 260 {lab=vss}
N 780 -80 840 -80 {lab=vdd}
N 780 80 840 80 {lab=vss}
N 780 0 960 0 {lab=sample_h}
N 980 -80 960 -80 {lab=sample_h}
N 960 -80 960 0 {lab=sample_h}
N 960 0 960 80 {lab=sample_h}
N 960 80 980 80 {lab=sample_h}
N 1020 -50 1020 0 {lab=track_n}
N 1020 0 1020 50 {lab=track_n}
N 1020 0 1260 0 {lab=track_n}
N 1260 -50 1260 0 {lab=track_n}
N 1020 110 1020 140 {lab=nand_mid}
N 1020 140 1020 190 {lab=nand_mid}
N 1020 250 1020 260 {lab=vss}
N 1020 -110 1020 -260 {lab=vdd}
N 1260 -110 1260 -260 {lab=vdd}
N 980 220 920 220 {lab=pd_hb}
N 1020 -80 1080 -80 {lab=vdd}
N 1020 80 1080 80 {lab=vss}
N 1020 220 1080 220 {lab=vss}
N 1260 -80 1320 -80 {lab=vdd}
N 1260 0 1380 0 {lab=track_n}
N 1380 0 1460 0 {lab=track_n}
N 1380 0 1380 800 {lab=track_n}
N 1380 800 1700 800 {lab=track_n}
N 1480 -80 1460 -80 {lab=track_n}
N 1460 -80 1460 0 {lab=track_n}
N 1460 0 1460 80 {lab=track_n}
N 1460 80 1480 80 {lab=track_n}
N 1520 -50 1520 0 {lab=phi_a}
N 1520 0 1520 50 {lab=phi_a}
N 1520 -110 1520 -260 {lab=vdd}
N 1520 110 1520 260 {lab=vss}
N 1520 -80 1580 -80 {lab=vdd}
N 1520 80 1580 80 {lab=vss}
N 1520 0 1700 0 {lab=phi_a}
N 1720 -80 1700 -80 {lab=phi_a}
N 1700 -80 1700 0 {lab=phi_a}
N 1700 0 1700 80 {lab=phi_a}
N 1700 80 1720 80 {lab=phi_a}
N 1760 -50 1760 0 {lab=phi_pre}
N 1760 0 1760 50 {lab=phi_pre}
N 1760 -110 1760 -260 {lab=vdd}
N 1760 110 1760 260 {lab=vss}
N 1760 -80 1820 -80 {lab=vdd}
N 1760 80 1820 80 {lab=vss}
N 1760 0 1880 0 {lab=phi_pre}
N 1880 0 2280 0 {lab=phi_pre}
N 2280 0 2320 0 {lab=phi_pre}
N 2340 -80 2320 -80 {lab=phi_pre}
N 2320 -80 2320 0 {lab=phi_pre}
N 2320 0 2320 80 {lab=phi_pre}
N 2320 80 2340 80 {lab=phi_pre}
N 2380 -50 2380 0 {lab=phi}
N 2380 0 2380 50 {lab=phi}
N 2380 -110 2380 -260 {lab=vdd}
N 2380 110 2380 260 {lab=vss}
N 2380 -80 2440 -80 {lab=vdd}
N 2380 80 2440 80 {lab=vss}
N 2380 0 2500 0 {lab=phi}
N 2500 0 2620 0 {lab=phi}
N 2620 0 2720 0 {lab=phi}
N 2500 0 2500 -300 {lab=phi}
N 2500 -300 3900 -300 {lab=phi}
N 2620 0 2620 100 {lab=phi}
N 2620 160 2620 260 {lab=vss}
N 2740 -80 2720 -80 {lab=phi}
N 2720 -80 2720 0 {lab=phi}
N 2720 0 2720 80 {lab=phi}
N 2720 80 2740 80 {lab=phi}
N 2780 -50 2780 0 {lab=phi_d1}
N 2780 0 2780 50 {lab=phi_d1}
N 2780 -110 2780 -260 {lab=vdd}
N 2780 110 2780 260 {lab=vss}
N 2780 -80 2840 -80 {lab=vdd}
N 2780 80 2840 80 {lab=vss}
N 2780 0 2960 0 {lab=phi_d1}
N 2980 -80 2960 -80 {lab=phi_d1}
N 2960 -80 2960 0 {lab=phi_d1}
N 2960 0 2960 80 {lab=phi_d1}
N 2960 80 2980 80 {lab=phi_d1}
N 3020 -50 3020 0 {lab=phi_d2}
N 3020 0 3020 50 {lab=phi_d2}
N 3020 -110 3020 -260 {lab=vdd}
N 3020 110 3020 260 {lab=vss}
N 3020 -80 3080 -80 {lab=vdd}
N 3020 80 3080 80 {lab=vss}
N 3020 0 3140 0 {lab=phi_d2}
N 3140 0 3140 -200 {lab=phi_d2}
N 3140 -200 3300 -200 {lab=phi_d2}
N 3340 -170 3340 -140 {lab=nor_mid}
N 3340 -140 3340 -110 {lab=nor_mid}
N 3340 -230 3340 -260 {lab=vdd}
N 3340 -50 3340 0 {lab=phid}
N 3340 0 3340 50 {lab=phid}
N 3340 0 3700 0 {lab=phid}
N 3700 0 3700 50 {lab=phid}
N 3700 0 3820 0 {lab=phid}
N 3820 0 3900 0 {lab=phid}
N 3340 110 3340 260 {lab=vss}
N 3700 110 3700 260 {lab=vss}
N 3300 -80 3260 -80 {lab=phi_b_pre}
N 3300 80 3260 80 {lab=phi_b_pre}
N 3660 80 3620 80 {lab=phi_d2}
N 3340 -200 3400 -200 {lab=vdd}
N 3340 -80 3400 -80 {lab=vdd}
N 3340 80 3400 80 {lab=vss}
N 3700 80 3760 80 {lab=vss}
N 3820 0 3820 100 {lab=phid}
N 3820 160 3820 260 {lab=vss}
N 260 -260 3340 -260 {lab=vdd}
N 20 260 3820 260 {lab=vss}
N 1980 410 1980 460 {lab=phi_b_pre}
N 1980 460 1980 510 {lab=phi_b_pre}
N 1940 380 1920 380 {lab=phi_pre}
N 1920 380 1920 460 {lab=phi_pre}
N 1920 460 1920 540 {lab=phi_pre}
N 1920 540 1940 540 {lab=phi_pre}
N 1880 0 1880 460 {lab=phi_pre}
N 1880 460 1920 460 {lab=phi_pre}
N 1980 350 1980 320 {lab=vdd}
N 1980 570 1980 600 {lab=vss}
N 1980 380 2040 380 {lab=vdd}
N 1980 540 2040 540 {lab=vss}
N 1980 460 2080 460 {lab=phi_b_pre}
N 2080 460 2120 460 {lab=phi_b_pre}
N 2080 460 2080 800 {lab=phi_b_pre}
N 2140 380 2120 380 {lab=phi_b_pre}
N 2120 380 2120 460 {lab=phi_b_pre}
N 2120 460 2120 540 {lab=phi_b_pre}
N 2120 540 2140 540 {lab=phi_b_pre}
N 2180 410 2180 460 {lab=phi_pre}
N 2180 460 2180 510 {lab=phi_pre}
N 2180 350 2180 320 {lab=vdd}
N 2180 570 2180 600 {lab=vss}
N 2180 380 2240 380 {lab=vdd}
N 2180 540 2240 540 {lab=vss}
N 2180 460 2280 460 {lab=phi_pre}
N 2280 460 2280 0 {lab=phi_pre}
N 1720 720 1700 720 {lab=track_n}
N 1700 720 1700 800 {lab=track_n}
N 1700 800 1700 880 {lab=track_n}
N 1700 880 1720 880 {lab=track_n}
N 1760 750 1760 800 {lab=phi_b_pre}
N 1760 800 1760 850 {lab=phi_b_pre}
N 1760 690 1760 660 {lab=vdd}
N 1760 910 1760 1060 {lab=vss}
N 1760 720 1820 720 {lab=vdd}
N 1760 880 1820 880 {lab=vss}
N 1760 800 2080 800 {lab=phi_b_pre}
N 2080 800 2320 800 {lab=phi_b_pre}
N 2340 720 2320 720 {lab=phi_b_pre}
N 2320 720 2320 800 {lab=phi_b_pre}
N 2320 800 2320 880 {lab=phi_b_pre}
N 2320 880 2340 880 {lab=phi_b_pre}
N 2380 750 2380 800 {lab=phi_b}
N 2380 800 2380 850 {lab=phi_b}
N 2380 690 2380 660 {lab=vdd}
N 2380 910 2380 1060 {lab=vss}
N 2380 720 2440 720 {lab=vdd}
N 2380 880 2440 880 {lab=vss}
N 2380 800 2500 800 {lab=phi_b}
N 2500 800 2620 800 {lab=phi_b}
N 2620 800 2720 800 {lab=phi_b}
N 2500 800 2500 1140 {lab=phi_b}
N 2500 1140 3900 1140 {lab=phi_b}
N 2620 800 2620 900 {lab=phi_b}
N 2620 960 2620 1060 {lab=vss}
N 2740 720 2720 720 {lab=phi_b}
N 2720 720 2720 800 {lab=phi_b}
N 2720 800 2720 880 {lab=phi_b}
N 2720 880 2740 880 {lab=phi_b}
N 2780 750 2780 800 {lab=phi_b_d1}
N 2780 800 2780 850 {lab=phi_b_d1}
N 2780 690 2780 660 {lab=vdd}
N 2780 910 2780 1060 {lab=vss}
N 2780 720 2840 720 {lab=vdd}
N 2780 880 2840 880 {lab=vss}
N 2780 800 2960 800 {lab=phi_b_d1}
N 2980 720 2960 720 {lab=phi_b_d1}
N 2960 720 2960 800 {lab=phi_b_d1}
N 2960 800 2960 880 {lab=phi_b_d1}
N 2960 880 2980 880 {lab=phi_b_d1}
N 3020 750 3020 800 {lab=phi_b_d2}
N 3020 800 3020 850 {lab=phi_b_d2}
N 3020 690 3020 660 {lab=vdd}
N 3020 910 3020 1060 {lab=vss}
N 3020 720 3080 720 {lab=vdd}
N 3020 880 3080 880 {lab=vss}
N 3020 800 3140 800 {lab=phi_b_d2}
N 3140 800 3140 1000 {lab=phi_b_d2}
N 3140 1000 3300 1000 {lab=phi_b_d2}
N 3300 720 3280 720 {lab=phi_pre}
N 3280 720 3280 800 {lab=phi_pre}
N 3280 800 3280 880 {lab=phi_pre}
N 3280 880 3300 880 {lab=phi_pre}
N 3240 800 3280 800 {lab=phi_pre}
N 3340 750 3340 800 {lab=phid_b}
N 3340 800 3340 850 {lab=phid_b}
N 3340 800 3700 800 {lab=phid_b}
N 3700 750 3700 800 {lab=phid_b}
N 3700 800 3820 800 {lab=phid_b}
N 3820 800 3900 800 {lab=phid_b}
N 3340 910 3340 940 {lab=nand_b_mid}
N 3340 940 3340 970 {lab=nand_b_mid}
N 3340 1030 3340 1060 {lab=vss}
N 3340 690 3340 660 {lab=vdd}
N 3700 690 3700 660 {lab=vdd}
N 3660 720 3620 720 {lab=phi_b_d2}
N 3340 720 3400 720 {lab=vdd}
N 3340 880 3400 880 {lab=vss}
N 3340 1000 3400 1000 {lab=vss}
N 3700 720 3760 720 {lab=vdd}
N 3820 800 3820 900 {lab=phid_b}
N 3820 960 3820 1060 {lab=vss}
N 1760 660 3700 660 {lab=vdd}
N 1760 1060 3820 1060 {lab=vss}
C {iopin.sym} -240 -1300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -1260 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 -1220 0 1 {name=p3 lab=vddd}
C {ipin.sym} -240 0 0 0 {name=p4 lab=sample}
C {ipin.sym} -240 -900 0 0 {name=p5 lab=pd}
C {opin.sym} 3900 -300 0 0 {name=p6 lab=phi}
C {opin.sym} 3900 1140 0 0 {name=p7 lab=phi_b}
C {opin.sym} 3900 0 0 0 {name=p8 lab=phid}
C {opin.sym} 3900 800 0 0 {name=p9 lab=phid_b}
C {opin.sym} 3900 -900 0 0 {name=p10 lab=pd_h}
C {opin.sym} 3900 -500 0 0 {name=p11 lab=pd_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M1 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M2 model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 80 0 1 {name=M3 model=sg13_hv_nmos w=8u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=M4 model=sg13_hv_nmos w=8u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=M5 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -100 0 1 {name=M6 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -820 0 0 {name=M7 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -980 0 0 {name=M8 model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -820 0 1 {name=M9 model=sg13_hv_nmos w=8u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -820 0 0 {name=M10 model=sg13_hv_nmos w=8u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -1000 0 0 {name=M11 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -1000 0 1 {name=M12 model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 80 0 0 {name=M13 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -80 0 0 {name=M14 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -820 0 0 {name=M15 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -980 0 0 {name=M16 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -420 0 0 {name=M17 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -580 0 0 {name=M18 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 0 0 {name=M19 model=sg13_hv_nmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=M20 model=sg13_hv_nmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -80 0 0 {name=M21 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -80 0 0 {name=M22 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 80 0 0 {name=M23 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -80 0 0 {name=M24 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 80 0 0 {name=M25 model=sg13_hv_nmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -80 0 0 {name=M26 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 880 0 0 {name=M27 model=sg13_hv_nmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 720 0 0 {name=M28 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 540 0 0 {name=M29 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 380 0 0 {name=M30 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 540 0 0 {name=M31 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 380 0 0 {name=M32 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 80 0 0 {name=M33 model=sg13_hv_nmos w=4u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -80 0 0 {name=M34 model=sg13_hv_pmos w=8u l=0.5u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 880 0 0 {name=M35 model=sg13_hv_nmos w=10u l=0.6u ng=2 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 720 0 0 {name=M36 model=sg13_hv_pmos w=20u l=0.5u ng=4 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 80 0 0 {name=M37 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -80 0 0 {name=M38 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 80 0 0 {name=M39 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -80 0 0 {name=M40 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 80 0 0 {name=M41 model=sg13_hv_nmos w=3u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 80 0 0 {name=M42 model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -80 0 0 {name=M43 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -200 0 0 {name=M44 model=sg13_hv_pmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 880 0 0 {name=M45 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 720 0 0 {name=M46 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 880 0 0 {name=M47 model=sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 720 0 0 {name=M48 model=sg13_hv_pmos w=1u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 880 0 0 {name=M49 model=sg13_hv_nmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 1000 0 0 {name=M50 model=sg13_hv_nmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 720 0 0 {name=M51 model=sg13_hv_pmos w=6u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 720 0 0 {name=M52 model=sg13_hv_pmos w=2u l=0.5u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 130 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 930 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3820 130 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3820 930 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 20 -1040 1 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 -980 0 1 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 -820 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -1000 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -1000 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -820 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -820 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -980 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -820 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -1040 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -760 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -500 0 0 {name=l12 sig_type=std_logic lab=pd_ls}
C {lab_pin.sym} 1020 -640 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -360 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -580 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -420 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -140 1 0 {name=l17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 -80 0 1 {name=l18 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 80 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l26 sig_type=std_logic lab=pd_hb}
C {lab_pin.sym} 1080 -80 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -80 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -80 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -80 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 80 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -80 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 -80 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 80 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -80 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 80 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 -80 0 0 {name=l41 sig_type=std_logic lab=phi_b_pre}
C {lab_pin.sym} 3260 80 0 0 {name=l91 sig_type=std_logic lab=phi_b_pre}
C {lab_pin.sym} 3620 80 0 0 {name=l42 sig_type=std_logic lab=phi_d2}
C {lab_pin.sym} 3400 -200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 -80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 80 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 80 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 320 1 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 3 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 540 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 320 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 600 3 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 380 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 540 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 720 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 880 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 720 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 880 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 720 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 880 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 720 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 880 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 800 0 0 {name=l65 sig_type=std_logic lab=phi_pre}
C {lab_pin.sym} 3620 720 0 0 {name=l66 sig_type=std_logic lab=phi_b_d2}
C {lab_pin.sym} 3400 720 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 880 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1000 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 720 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 660 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1060 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -900 0 0 {name=l73 sig_type=std_logic lab=pd_n}
C {lab_wire.sym} 480 -960 0 0 {name=l74 sig_type=std_logic lab=pd_ls}
C {lab_wire.sym} 720 -900 0 0 {name=l75 sig_type=std_logic lab=pd_lsn}
C {lab_wire.sym} 480 -60 0 0 {name=l77 sig_type=std_logic lab=sample_ls}
C {lab_wire.sym} 720 0 0 0 {name=l78 sig_type=std_logic lab=sample_lsn}
C {lab_wire.sym} 960 0 0 0 {name=l79 sig_type=std_logic lab=sample_h}
C {lab_wire.sym} 1020 140 0 0 {name=l80 sig_type=std_logic lab=nand_mid}
C {lab_wire.sym} 1380 0 0 0 {name=l81 sig_type=std_logic lab=track_n}
C {lab_wire.sym} 1700 0 0 0 {name=l82 sig_type=std_logic lab=phi_a}
C {lab_wire.sym} 1880 0 0 0 {name=l83 sig_type=std_logic lab=phi_pre}
C {lab_wire.sym} 2080 800 0 0 {name=l84 sig_type=std_logic lab=phi_b_pre}
C {lab_wire.sym} 2960 0 0 0 {name=l85 sig_type=std_logic lab=phi_d1}
C {lab_wire.sym} 3140 0 0 0 {name=l86 sig_type=std_logic lab=phi_d2}
C {lab_wire.sym} 3340 -140 0 0 {name=l87 sig_type=std_logic lab=nor_mid}
C {lab_wire.sym} 2960 800 0 0 {name=l88 sig_type=std_logic lab=phi_b_d1}
C {lab_wire.sym} 3140 800 0 0 {name=l89 sig_type=std_logic lab=phi_b_d2}
C {lab_wire.sym} 3340 940 0 0 {name=l90 sig_type=std_logic lab=nand_b_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 170 0 0 {name=M57 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 0 {name=M58 model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -370 0 0 {name=M59 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -530 0 0 {name=M60 model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -370 0 0 {name=M61 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -530 0 0 {name=M62 model=sg13_hv_pmos w=3u l=0.4u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 170 0 0 {name=l92 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 160 -250 1 0 {name=l93 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 160 -160 0 1 {name=l94 sig_type=std_logic lab=sample_nand}
C {lab_pin.sym} 200 -200 0 1 {name=l95 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 100 -200 0 0 {name=l96 sig_type=std_logic lab=pd_n}
C {lab_wire.sym} 20 120 0 0 {name=l97 sig_type=std_logic lab=sample_gate}
C {lab_pin.sym} 60 0 0 1 {name=l98 sig_type=std_logic lab=sample_nand}
C {lab_pin.sym} 200 40 1 0 {name=l99 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 620 80 0 1 {name=l100 sig_type=std_logic lab=sample_g}
C {lab_pin.sym} -600 -450 0 0 {name=l101 sig_type=std_logic lab=sample_nand}
C {lab_wire.sym} -430 -450 0 0 {name=l102 sig_type=std_logic lab=sample_g}
C {lab_pin.sym} -260 -450 0 1 {name=l103 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} -500 -590 1 0 {name=l104 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -460 -530 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -500 -310 3 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 -370 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -590 1 0 {name=l108 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -260 -530 0 1 {name=l109 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -300 -310 3 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 -370 0 1 {name=l111 sig_type=std_logic lab=vss}
