* run at ff, 3.6 V, -40 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.option seed=1 method=gear klu
.temp -40
.param vdd=3.6
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.include cells.spice
.subckt toy_bench in out vdd
xload out in vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
xdut in out vdd 0 toy_core
rload out 0 10k
.ends
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n {vdd})
xbench in out vdd toy_bench
.control
save all
tran 0.1n 3n
write stress_one.raw
.endc
.end
