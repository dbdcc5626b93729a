* The cells of bench toy
* toy_core
.subckt toy_core a y vdd vss
XN1 y a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
xinner a mid vdd vss toy_leaf
xc mid vss cparasitic C=5f
.ends toy_core

* toy_leaf
.subckt toy_leaf a y vdd vss
xp1 y a vdd vdd sg13_hv_pmos w=2u
+ l=0.4u ng=1 m=1
xn2 y a tail vss sg13_hv_nmos w=1u l=600n ng=1 m=1
rtail tail vss 1k
.ends toy_leaf
