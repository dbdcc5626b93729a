# lomrail_fold layout

drc off
snap internal
load lomrail_fold -silent

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc device {name x y type args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
}

proc via1 {x y} { rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
proc via2 {x y} { rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# The sg13_hv generators take w per finger, so nf fingers of w give the schematic's w and ng
# (a one-finger unit is half of an ng=2 device). Gate contacts on one side only.
set fet {viasrc 0 viadrn 0 viagate 0 conn_gates 1}
set top {topc 1 botc 0}
set bottom {topc 0 botc 1}

# Resistors with plain contacts: a bar contact breaks CntB.h1
set res {w 1 bar 0 guard 0}

# Matched arrays share these columns: dummy, A, B, B, A, dummy
set column {-7.5 -4.5 -1.5 1.5 4.5 7.5}

# Supply rails
rect metal1 -16 0 16 2
rect hvpsubdiff -15.5 0.4 15.5 1.6
rect hvpsubdiffcont -15.3 0.6 15.3 1.4
rect metal1 -16 64.85 16 66.85

# Bottom degeneration XRB1 (A) and XRB2 (B), two 7.5 um halves each
foreach c $column index {1 2 3 4 5 6} {
    device xrb$index [expr {$c - 0.5}] 3.0 rppd {*}$res l 7.5
}

# vss ends of A, B and the dummies down to the rail
foreach c {-7.5 -4.5 1.5 7.5} {
    rect metal1 [expr {$c - 0.48}] 1.5 [expr {$c + 0.48}] 3.335
}

# Links between the halves
rect metal2 -1.93 10.985 1.93 11.355
rect metal2 -4.65 10.985 -4.35 12.1
rect metal2 4.35 10.985 4.65 12.1
rect metal2 -4.65 11.8 4.65 12.1

# Dummies shorted end to end
foreach c {-7.5 7.5} {
    via2 $c 3.19
    via2 $c 11.17
    rect metal3 [expr {$c - 0.15}] 3.04 [expr {$c + 0.15}] 11.32
}

# Bottom mirror XMB1 (A) and XMB2 (B), 5 um units with drains on the outer side
set unit [concat {w 5 l 1 nf 1} $top $fet]
foreach c $column index {1 2 3 4 5 6} {
    device xmb$index [expr {$c - 0.84}] 13.6 sg13_hv_nmos {*}$unit
}
rect metal1 -5.19 18.92 5.19 19.08

# Dummies shorted to the substrate ties
foreach c {-7.5 7.5} {
    rect metal1 [expr {$c - 0.82}] 18.5 [expr {$c + 0.82}] 19.08
}
rect metal1 -10.5 15.5 -8.06 16.0
rect metal1 8.06 15.5 10.5 16.0

# nba and nbb: sources to the resistor ends
via2 4.5 3.19
rect metal3 4.35 3.04 4.65 14.4
rect metal2 -4.0 14.1 4.7 14.4
via1 -3.81 14.25
via1 3.81 14.25
via2 4.5 14.25
via2 -1.5 3.19
rect metal3 -1.65 3.04 -1.35 15.3
rect metal2 -1.7 15.0 1.0 15.3
via1 -0.81 15.15
via1 0.81 15.15
via2 -1.5 15.15

# pbot_a and pbot_b: drains
rect metal2 -16 16.8 5.4 17.1
via1 -5.19 16.95
via1 5.19 16.95
via2 -3.0 16.95
rect metal2 -16 17.7 3.2 18.0
via1 -2.19 17.85
via1 2.19 17.85
via2 3.0 17.85

# Substrate ties beside the NMOS rows, within 20 um of every N+ area (LU.b)
foreach side {-1 1} {
    rect metal1 [expr {$side * 10.1}] 1.5 [expr {$side * 10.9}] 31.0
    rect hvpsubdiff [expr {$side * 10.0}] 13.0 [expr {$side * 11.0}] 31.0
    rect hvpsubdiffcont [expr {$side * 10.2}] 13.2 [expr {$side * 10.8}] 30.8
}

# NMOS cascodes XMBC1 and XMBC2 with dummies, and XMFN of the floating source
set cascode [concat {w 9.6 l 0.6 nf 1} $bottom $fet]
foreach c {-3.0 -1.0 1.0 3.0} name {xmbcd1 xmbc1 xmbc2 xmbcd2} {
    device $name [expr {$c - 0.64}] 20.8 sg13_hv_nmos {*}$cascode
}
device xmfn -6.64 20.8 sg13_hv_nmos {*}[concat {w 3.6 l 0.6 nf 1} $bottom $fet]
rect metal1 -1.49 20.87 1.49 21.03

# Dummies shorted to the substrate ties
foreach c {-3.0 3.0} {
    rect metal1 [expr {$c - 0.62}] 20.87 [expr {$c + 0.62}] 21.6
}
rect metal1 -10.5 30.0 -2.38 30.4
rect metal1 2.38 30.0 10.5 30.4

# vbnc and vbab_n: gates out to the left edge
rect metal1 -0.15 19.8 0.15 21.03
via1 0 19.95
rect metal2 -16 19.8 0.15 20.1
rect metal1 -6.15 20.4 -5.85 21.03
via1 -6.0 20.55
rect metal2 -16 20.4 -5.85 20.7

# flb: floating source, cascode drain and mirror gate
rect metal1 -0.15 18.85 0.15 19.15
rect metal2 -0.2 18.8 0.2 19.2
via1 0 19.0
via2 0 19.0
rect metal3 -0.15 18.85 0.15 35.05
rect metal2 -5.8 21.65 0.2 21.95
via1 -1.49 21.8
via1 -5.56 21.8
via2 0 21.8

# fla to the PMOS row
rect metal2 -7.2 22.75 -6.2 23.05
via1 -6.44 22.9
via2 -7.0 22.9
rect metal3 -7.15 22.75 -6.85 34.05

# pbot_a, pbot_b to the cascode sources; ga_n out to the right edge
rect metal3 -3.15 16.8 -2.85 25.15
rect metal2 -3.2 24.85 -0.36 25.15
via1 -0.51 25.0
via2 -3.0 25.0
rect metal3 2.85 17.7 3.15 26.15
rect metal2 0.36 25.85 3.2 26.15
via1 0.51 26.0
via2 3.0 26.0
rect metal2 1.2 27.35 16 27.65
via1 1.49 27.5

# N-well of both PMOS rows, with taps on both sides
rect nwell -13.7 31.9 13.7 56.4
foreach side {-1 1} {
    rect metal1 [expr {$side * 12.1}] 32.6 [expr {$side * 12.9}] 65.35
    rect hvnsubdiff [expr {$side * 12.0}] 32.6 [expr {$side * 13.0}] 55.6
    rect hvnsubdiffcont [expr {$side * 12.2}] 32.8 [expr {$side * 12.8}] 55.4
}

# PMOS cascodes XMTC1 and XMTC2 with dummies, and XMFP of the floating source
set cascode [concat {w 10 l 0.5} $top $fet]
device xmtc1 -3.25 32.6 sg13_hv_pmos {*}$cascode nf 2
device xmtc2 -0.05 32.6 sg13_hv_pmos {*}$cascode nf 2
device xmtcd1 -5.21 32.6 sg13_hv_pmos {*}$cascode nf 1
device xmtcd2 2.79 32.6 sg13_hv_pmos {*}$cascode nf 1
device xmfp -11.03 32.6 sg13_hv_pmos {*}[concat {w 8 l 0.5 nf 4} $top $fet]
rect metal1 -2.48 43.36 2.48 43.52

# Dummies shorted to the n-well taps
foreach c {-4.0 4.0} {
    rect metal1 [expr {$c - 0.57}] 42.9 [expr {$c + 0.57}] 43.52
}
rect metal1 -12.2 42.2 -4.31 42.6
rect metal1 4.31 40.0 12.2 40.4

# fla: cascode drain to the floating source
rect metal2 -9.6 33.75 -0.5 34.05
foreach x {-2.48 -0.72 -9.38 -7.62} { via1 $x 33.9 }
via2 -7.0 33.9

# flb: floating source to the NMOS side
rect metal2 -10.5 34.75 0.2 35.05
foreach x {-10.26 -8.5 -6.74} { via1 $x 34.9 }
via2 0 34.9

# ntop_a, ntop_b: cascode sources; ga_p out to the right edge
rect metal2 -3.2 36.25 -1.4 36.55
via1 -1.6 36.4
via2 -3.0 36.4
rect metal3 -3.15 36.25 -2.85 46.55
rect metal2 1.4 37.25 3.2 37.55
via1 1.6 37.4
via2 3.0 37.4
rect metal3 2.85 37.25 3.15 47.55
rect metal2 0.5 38.75 16 39.05
via1 0.72 38.9
via1 2.48 38.9

# vbab_p and vbpc: gates out to the left edge
rect metal1 -10.3 41.36 -10.0 41.66
via1 -10.15 41.51
rect metal2 -16 41.36 -10.0 41.66
rect metal1 -0.15 43.36 0.15 43.66
via1 0 43.51
rect metal2 -16 43.36 0.15 43.66

# Top sources XMT1 (A) and XMT2 (B), 10 um units with drains on the outer side
set unit [concat {w 10 l 1 nf 1} $bottom $fet]
foreach c $column index {1 2 3 4 5 6} {
    device xmt$index [expr {$c - 1.46}] 45.1 sg13_hv_pmos {*}$unit
}

# vbpf gate bar, out to the left edge
rect metal1 -6.0 45.42 5.19 45.58
rect metal1 -6.0 45.28 -5.7 45.58
via1 -5.85 45.43
rect metal2 -16 45.28 -5.7 45.58

# Dummies shorted to the n-well taps
foreach c {-7.5 7.5} {
    rect metal1 [expr {$c - 0.82}] 45.42 [expr {$c + 0.82}] 46.2
}
rect metal1 -12.2 49.6 -8.06 50.0
rect metal1 8.06 49.6 12.2 50.0

# ntop_a, ntop_b: drains, out to the left edge
rect metal2 -16 46.25 5.4 46.55
via1 -5.19 46.4
via1 5.19 46.4
via2 -3.0 46.4
rect metal2 -16 47.25 3.2 47.55
via1 -2.19 47.4
via1 2.19 47.4
via2 3.0 47.4

# nta, ntb: sources to the resistor ends
rect metal2 -1.7 51.75 1.0 52.05
via1 -0.81 51.9
via1 0.81 51.9
via2 -1.5 51.9
rect metal3 -1.65 51.75 -1.35 63.67
rect metal2 -4.0 52.75 4.7 53.05
via1 -3.81 52.9
via1 3.81 52.9
via2 4.5 52.9
rect metal3 4.35 52.75 4.65 63.67

# Top degeneration XRT1 (A) and XRT2 (B), two 4.75 um halves each
foreach c $column index {1 2 3 4 5 6} {
    device xrt$index [expr {$c - 0.5}] 58.1 rppd {*}$res l 4.75
}

# vdd ends of A, B and the dummies up to the rail; the nta and ntb ends come down on Metal3
foreach c {-7.5 -4.5 1.5 7.5} {
    rect metal1 [expr {$c - 0.48}] 63.375 [expr {$c + 0.48}] 65.35
}
via2 -1.5 63.52
via2 4.5 63.52

# Links between the halves
rect metal2 -1.93 58.105 1.93 58.475
rect metal2 -4.65 57.1 -4.35 58.2
rect metal2 4.35 57.1 4.65 58.2
rect metal2 -4.65 57.1 4.65 57.4

# Dummies shorted end to end
foreach c {-7.5 7.5} {
    via2 $c 58.29
    via2 $c 63.52
    rect metal3 [expr {$c - 0.15}] 58.14 [expr {$c + 0.15}] 63.67
}

# Ports in the schematic's order
pin vdd 1 metal1 -16 64.85 -15 66.85
pin vss 2 metal1 -16 0 -15 2
pin ntop_a 3 metal2 -16 46.25 -15.7 46.55
pin ntop_b 4 metal2 -16 47.25 -15.7 47.55
pin pbot_a 5 metal2 -16 16.8 -15.7 17.1
pin pbot_b 6 metal2 -16 17.7 -15.7 18.0
pin ga_p 7 metal2 15.7 38.75 16 39.05
pin ga_n 8 metal2 15.7 27.35 16 27.65
pin vbpf 9 metal2 -16 45.28 -15.7 45.58
pin vbpc 10 metal2 -16 43.36 -15.7 43.66
pin vbnc 11 metal2 -16 19.8 -15.7 20.1
pin vbab_p 12 metal2 -16 41.36 -15.7 41.66
pin vbab_n 13 metal2 -16 20.4 -15.7 20.7

# Magic writes no EXTBlock over rppd, so give each resistor array one as a mask hint
property MASKHINTS_EXTBLOCK "-8.18 2.82 8.18 11.54 -8.18 57.92 8.18 63.89"

gds write lomrail_fold
quit -noprompt
