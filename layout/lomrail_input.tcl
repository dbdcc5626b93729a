# lomrail_input layout

drc off
snap internal
load lomrail_input -silent

# Sizes per finger in um. A change here moves the rows and buses with it.
set n_pair_w 4
set n_pair_l 1
set n_tail_w 8
set n_tail_l 2
set n_tail_nf 8
set p_pair_w 9
set p_pair_l 0.5
set p_tail_w 8
set p_tail_l 2
set p_tail_nf 4
set follower_w 10
set follower_l 0.5
set follower_nf 4
set shift_w 10
set shift_l 2
set standing_w 6
set standing_l 2
set clamp_w 10
set clamp_l 0.5
set clamp_nf 4
set replica_w 10
set replica_l 2
set replica_nf 4
set reference_w 9
set diode_w 10
set sink_w 4.5
set sink_l 2
set sink_nf 4
set replica_r 14.4
set shift_r 28.8
set trim_r 19
set shift_c 18
set shift_c_l 26
set trim_c 26

proc snap {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc device {name x y type args} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$type $name {*}$args
}

# MOS with its active area's lower left corner at x y, gates joined on one side
proc mos {name type x y w l nf side} {
    set top [expr {$side eq "top"}]
    if {[string match *nmos $type]} {
        set y [expr {$y - ($top ? 0.18 : 0.37)}]
    } else {
        set x [expr {$x - 0.62}]
        set y [expr {$y - 0.62}]
    }
    device $name $x $y $type w $w l $l nf $nf topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
}

# Centre of source/drain strip k and width of the active area
proc strip {x l k} { expr {$x + 0.15 + $k * ($l + 0.38)} }
proc span {l nf} { expr {$nf * ($l + 0.38) + 0.3} }

proc via {kinds x y} {
    # Pad the metal between stacked vias to its minimum area (M2.d, M4.d)
    foreach {lower upper pad} {via1 via2 metal2 via3 via4 metal4} {
        if {$lower in $kinds && $upper in $kinds} {
            rect $pad [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    foreach kind $kinds {
        set half [expr {$kind eq "via5" ? 0.31 : 0.15}]
        rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Horizontal buses grow to every via placed on them and are painted at the end
proc bus {name layer y} {
    global level layer_of
    set level($name) $y
    set layer_of($name) $layer
}

proc reach {name x} {
    global low high
    if {![info exists low($name)] || $x < $low($name)} { set low($name) $x }
    if {![info exists high($name)] || $x > $high($name)} { set high($name) $x }
}

proc drop {name x {kinds via1}} {
    global level
    via $kinds $x $level($name)
    reach $name $x
}

proc riser {x y1 y2} { rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc column {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Cell edges
set left -36.5
set right 40.5

# vss rail with its substrate tie
rect metal1 $left 0 $right 2
rect hvpsubdiff [expr {$left + 1.5}] 0.4 [expr {$right - 0.5}] 1.6
rect hvpsubdiffcont [expr {$left + 1.7}] 0.6 [expr {$right - 0.7}] 1.4

# N tail XMNT, sources down to the rail, drains on ntail
set tail_x [expr {-[span $n_tail_l $n_tail_nf] / 2}]
set tail_y 3.5
mos xmnt sg13_hv_nmos $tail_x $tail_y $n_tail_w $n_tail_l $n_tail_nf top
bus tail_drain metal2 [expr {$tail_y + $n_tail_w - 1}]
for {set k 0} {$k <= $n_tail_nf} {incr k} {
    set x [strip $tail_x $n_tail_l $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] 1.8 [expr {$x + 0.13}] [expr {$tail_y + 0.3}]
    } else {
        drop tail_drain $x
    }
}

# vbnt: gate bar out to the left edge
set bar [expr {$tail_y + $n_tail_w + 0.14}]
rect metal1 [expr {$tail_x + 0.15}] $bar [expr {$tail_x + 0.75}] [expr {$bar + 0.3}]
bus vbnt metal2 [expr {$bar + 0.15}]
drop vbnt [expr {$tail_x + 0.45}]
reach vbnt $left

# N pair XMN1 (a) and XMN2 (b) with the tail switches XMSW1 (sa) and XMSW2 (sb),
# two-finger units, centroids on x = 0
set pair_y [expr {$tail_y + $n_tail_w + 3}]
set unit [span $n_pair_l 2]
set pitch [expr {$unit + 0.5}]
set gate [expr {$pair_y + $n_pair_w + 0.22}]
bus ntail metal2 [expr {$pair_y + 0.4}]
bus ntop_a metal2 [expr {$pair_y + 1.4}]
bus ntop_b metal2 [expr {$pair_y + 2.4}]
bus trim_n metal2 [expr {$gate + 0.9}]
bus inp metal2 [expr {$gate + 1.6}]
bus vbsw metal2 [expr {$gate + 2.3}]
set edge [expr {4.5 * $pitch + $unit / 2}]
set tie_in [expr {$edge + 1.5}]
set vss_y [expr {$gate + 3.5}]

set index 0
foreach role {dummy sa sb a b b a sb sa dummy} {
    set c [expr {($index - 4.5) * $pitch}]
    set x [expr {$c - $unit / 2}]
    set name [dict get {dummy xmnd sa xmsw1_ sb xmsw2_ a xmn1_ b xmn2_} $role]$index
    mos $name sg13_hv_nmos $x $pair_y $n_pair_w $n_pair_l 2 top
    if {$role eq "dummy"} {
        # Short the dummy to the substrate tie beside it
        rect metal1 [expr {$x + 0.02}] [expr {$pair_y + $n_pair_w - 0.6}] [expr {$x + $unit - 0.02}] [expr {$gate + 0.08}]
        set side [expr {$c < 0 ? -1 : 1}]
        rect metal1 $c [expr {$pair_y + $n_pair_w - 0.6}] [expr {$side * ($tie_in + 0.1)}] [expr {$pair_y + $n_pair_w - 0.2}]
    } else {
        set drain [dict get {sa ntop_a sb ntop_b a ntop_a b ntop_b} $role]
        drop ntail [strip $x $n_pair_l 1]
        drop $drain [strip $x $n_pair_l 0]
        drop $drain [strip $x $n_pair_l 2]
        set line [dict get {sa vbsw sb vbsw a trim_n b inp} $role]
        riser $c [expr {$gate - 0.08}] [expr {$level($line) + 0.15}]
        drop $line $c
    }
    incr index
}
foreach name {ntop_a ntop_b} { reach $name $right }
foreach name {trim_n inp vbsw} { reach $name $left }

# ntail from the tail's drains up to the pair's sources
foreach k [list 2 [expr {$n_tail_nf - 2}]] {
    set x [strip $tail_x $n_tail_l $k]
    drop tail_drain $x via2
    drop ntail $x via2
    column metal3 $x $level(tail_drain) $level(ntail)
}

# Substrate ties beside the N pair, joined above it by a vss line
foreach side {-1 1} {
    rect hvpsubdiff [expr {$side * $tie_in}] 0.4 [expr {$side * ($tie_in + 1)}] [expr {$pair_y + $n_pair_w + 0.5}]
    rect hvpsubdiffcont [expr {$side * ($tie_in + 0.2)}] 0.6 [expr {$side * ($tie_in + 0.8)}] [expr {$pair_y + $n_pair_w + 0.3}]
    rect metal1 [expr {$side * ($tie_in + 0.1)}] 0 [expr {$side * ($tie_in + 0.9)}] [expr {$vss_y + 0.15}]
}
rect metal1 [expr {-$tie_in - 0.9}] [expr {$vss_y - 0.15}] [expr {$tie_in + 0.9}] [expr {$vss_y + 0.15}]

# N trim resistor XRNT, two halves joined at the bottom
set trim_x [expr {$left + 5.5}]
set inn_x [expr {$left + 3.0}]
set trim_y [expr {$vss_y + 0.45 - $trim_r - 0.67}]
device xrnt1 [expr {$trim_x - 0.5}] $trim_y rppd w 1 l $trim_r bar 0 guard 0 vias 0
device xrnt2 [expr {$inn_x - 0.5}] $trim_y rppd w 1 l $trim_r bar 0 guard 0 vias 0
rect metal1 [expr {$inn_x - 0.48}] [expr {$trim_y + 0.045}] [expr {$trim_x + 0.48}] [expr {$trim_y + 0.335}]
set trim_top [expr {$trim_y + $trim_r + 0.67}]
via {via1 via2} $trim_x $trim_top
via {via1 via2} $inn_x $trim_top
drop trim_n $trim_x via2

# inn port at the resistor end, above the gate buses
bus inn metal2 $trim_top
reach inn $inn_x
reach inn $left

# Shift resistors XRS1 (halves r1) and XRS2 (halves r2) with dummies: d r1 r2 r2 r1 d
set shift_y [expr {$vss_y + 0.8}]
set shift_top [expr {$shift_y + $shift_r + 0.67}]
set t1 [expr {$shift_y + $shift_r + 1.65}]
set t2 [expr {$t1 + 0.7}]
bus sfn metal2 $t1
bus trim_p metal2 $t1
bus sfp metal2 $t2
bus gpp metal2 $t2
bus r1_link metal2 [expr {$shift_y + 0.19}]
set index 0
foreach role {dummy r1 r2 r2 r1 dummy} {
    set x [expr {($index - 2.5) * 2.5}]
    device xrs$index [expr {$x - 0.5}] $shift_y rppd w 1 l $shift_r bar 0 guard 0 vias 0
    incr index
}

# Dummies' ends to the vss line
foreach x {-6.25 6.25} {
    rect metal1 [expr {$x - 0.48}] [expr {$vss_y - 0.15}] [expr {$x + 0.48}] [expr {$shift_y + 0.335}]
    via {via1 via2} $x [expr {$shift_y + 0.19}]
    via {via1 via2} $x $shift_top
    column metal3 $x [expr {$shift_y + 0.19}] $shift_top
}

# Links between the halves: r2 on Metal1, r1 on Metal2 over it
rect metal1 -1.73 [expr {$shift_y + 0.045}] 1.73 [expr {$shift_y + 0.335}]
drop r1_link -3.75
drop r1_link 3.75

# Top ends: sfn and sfp on the follower side, gpp and trim_p on the P-pair side
foreach x {-3.75 -1.25 1.25 3.75} name {sfn sfp gpp trim_p} {
    via via1 $x $shift_top
    column metal2 $x $shift_top [expr {$level($name) + 0.15}]
    reach $name $x
}

# Followers XMF1 and XMF2 in their own wells, bulk to source: tap d f1 | f2 d tap
set follow_y [expr {$t1 - 1.9 - $follower_w}]
set follow_span [span $follower_l $follower_nf]
set dummy_span [span $follower_l 2]
set well_width [expr {0.7 + 1.0 + 0.5 + $dummy_span + 0.5 + $follow_span + 0.62}]
set axis -19.0
bus vss_f metal2 [expr {$follow_y + 2.0}]
bus inn_gate metal2 [expr {$follow_y - 0.45}]

# vss strap up the left edge to the followers' drains
rect metal1 $left 0 [expr {$left + 0.8}] [expr {$level(vss_f) + 0.15}]
drop vss_f [expr {$left + 0.4}]

# Each follower's well, mirrored about the axis
foreach side {-1 1} net {sfn sfp} input {inn inp} {
    set outer [expr {$axis + $side * (1.0 + $well_width)}]
    set inner [expr {$axis + $side * 1.0}]
    rect nwell $outer [expr {$follow_y - 0.62}] $inner [expr {$follow_y + $follower_w + 0.62}]

    # Well tap to the source net
    set tap [expr {$outer - $side * 1.2}]
    rect hvnsubdiff [expr {$tap - 0.5}] $follow_y [expr {$tap + 0.5}] [expr {$follow_y + $follower_w}]
    rect hvnsubdiffcont [expr {$tap - 0.3}] [expr {$follow_y + 0.2}] [expr {$tap + 0.3}] [expr {$follow_y + $follower_w - 0.2}]
    rect metal1 [expr {$tap - 0.4}] $follow_y [expr {$tap + 0.4}] [expr {$level($net) + 0.15}]
    drop $net $tap

    # Dummy shorted to the source net
    if {$side < 0} { set x [expr {$tap + 1.0}] } else { set x [expr {$tap - 1.0 - $dummy_span}] }
    mos xmfd[expr {$side < 0 ? 1 : 2}] sg13_hv_pmos $x $follow_y $follower_w $follower_l 2 bottom
    rect metal1 [expr {$x + 0.02}] [expr {$follow_y - 0.3}] [expr {$x + $dummy_span - 0.02}] [expr {$follow_y + 0.5}]
    set s [strip $x $follower_l 1]
    rect metal1 [expr {$s - 0.13}] [expr {$follow_y + $follower_w - 0.2}] [expr {$s + 0.13}] [expr {$level($net) + 0.15}]
    drop $net $s

    # Follower: sources up to its net, drains on the vss line
    if {$side < 0} { set x [expr {$inner - 0.62 - $follow_span}] } else { set x [expr {$inner + 0.62}] }
    mos xmf[expr {$side < 0 ? 1 : 2}] sg13_hv_pmos $x $follow_y $follower_w $follower_l $follower_nf bottom
    for {set k 0} {$k <= $follower_nf} {incr k} {
        set s [strip $x $follower_l $k]
        if {$k % 2 == 0} {
            rect metal1 [expr {$s - 0.13}] [expr {$follow_y + $follower_w - 0.2}] [expr {$s + 0.13}] [expr {$level($net) + 0.15}]
            drop $net $s
        } else {
            drop vss_f $s
        }
    }

    # Gate from below
    set g [expr {$x + $follow_span / 2}]
    riser $g [expr {$follow_y - 0.6}] [expr {$follow_y - 0.14}]
    if {$input eq "inn"} {
        drop inn_gate $g
    } else {
        via {via1 via2} $g [expr {$follow_y - 0.45}]
        drop inp $g via2
        column metal3 $g $level(inp) [expr {$follow_y - 0.45}]
    }
}

# inn from the trim resistor up to XMF1's gate and on to XCNT
drop inn_gate $inn_x via2

# P pair XMP1 (a) and XMP2 (b) in the ptail well: d a b b a d tap
set p_y [expr {$t1 - 0.9 - $p_pair_w}]
set p_unit [span $p_pair_l 2]
set p_left 8.0
bus ptail metal2 [expr {$p_y + 1.0}]
bus pbot_a metal2 [expr {$p_y + 2.0}]
bus pbot_b metal2 [expr {$p_y + 3.0}]
set index 0
foreach role {dummy a b b a dummy} {
    set x [expr {$p_left + 0.62 + $index * ($p_unit + 0.5)}]
    set name [dict get {dummy xmpd a xmp1_ b xmp2_} $role]$index
    mos $name sg13_hv_pmos $x $p_y $p_pair_w $p_pair_l 2 top
    set s1 [strip $x $p_pair_l 1]
    drop ptail $s1
    if {$role eq "dummy"} {
        rect metal1 [expr {$x + 0.02}] [expr {$p_y + $p_pair_w - 0.6}] [expr {$x + $p_unit - 0.02}] [expr {$p_y + $p_pair_w + 0.3}]
    } else {
        set drain [dict get {a pbot_a b pbot_b} $role]
        set line [dict get {a trim_p b gpp} $role]
        drop $drain [strip $x $p_pair_l 0]
        drop $drain [strip $x $p_pair_l 2]
        riser $s1 [expr {$p_y + $p_pair_w + 0.14}] [expr {$level($line) + 0.15}]
        drop $line $s1
    }
    incr index
}
set p_tap [expr {$p_left + 0.62 + 6 * ($p_unit + 0.5)}]
rect hvnsubdiff $p_tap $p_y [expr {$p_tap + 1.0}] [expr {$p_y + $p_pair_w}]
rect hvnsubdiffcont [expr {$p_tap + 0.2}] [expr {$p_y + 0.2}] [expr {$p_tap + 0.8}] [expr {$p_y + $p_pair_w - 0.2}]
rect metal1 [expr {$p_tap + 0.1}] $p_y [expr {$p_tap + 0.9}] [expr {$p_y + $p_pair_w}]
set p_tap [expr {$p_tap + 0.5}]
drop ptail $p_tap {via1 via2}
rect nwell $p_left [expr {$p_y - 0.62}] [expr {$p_tap + 1.2}] [expr {$p_y + $p_pair_w + 0.62}]
foreach name {pbot_a pbot_b trim_p} { reach $name $right }

# Shift sources XMIR1 (r1) and XMIR2 (r2) with the standing sources XMIF1 (f1) and
# XMIF2 (f2) in one row, the clamps XMCL1 (c1) and XMCL2 (c2) at its ends and XMPT
# after them, all in the vdd well
set m_y [expr {$t2 + 2.3}]
bus vbp metal2 [expr {$t2 + 0.7}]
bus vbps metal2 [expr {$t2 + 1.4}]
bus m_sfn metal2 [expr {$m_y + 1.0}]
bus m_sfp metal2 [expr {$m_y + 1.7}]
bus m_trim_p metal2 [expr {$m_y + 2.4}]
bus m_gpp metal2 [expr {$m_y + 3.1}]
bus m_ptail metal2 [expr {$m_y + 3.8}]
bus m_vss metal2 [expr {$m_y + 4.5}]
bus clamp_gate metal2 [expr {$m_y - 0.38}]
set rail [expr {$m_y + $shift_w + 1.0}]
set r_unit [span $shift_l 2]
set f_unit [span $standing_l 1]
set c_unit [span $clamp_l $clamp_nf]
set roles {dummy c1 f1 r1 r2 f2 f2 r2 r1 f1 c2 dummy}
set width [dict create dummy $r_unit r1 $r_unit r2 $r_unit f1 $f_unit f2 $f_unit c1 $c_unit c2 $c_unit]
set total -0.5
foreach role $roles { set total [expr {$total + [dict get $width $role] + 0.5}] }
set m_left [expr {-6.0 - $total / 2}]
set x $m_left
set index 0
foreach role $roles {
    set name [dict get {dummy xmird r1 xmir1_ r2 xmir2_ f1 xmif1_ f2 xmif2_ c1 xmcl1_ c2 xmcl2_} $role]$index
    if {$role in {c1 c2}} {
        # Clamp: sources on the follower source, drains to vss, gate on clamp_gate
        mos $name sg13_hv_pmos $x $m_y $clamp_w $clamp_l $clamp_nf bottom
        for {set k 0} {$k <= $clamp_nf} {incr k} {
            set s [strip $x $clamp_l $k]
            if {$k % 2 == 0} {
                drop m_vss $s
            } else {
                drop [dict get {c1 m_sfn c2 m_sfp} $role] $s
            }
        }
        set g [expr {$x + $c_unit / 2}]
        riser $g [expr {$level(clamp_gate) - 0.15}] [expr {$m_y - 0.14}]
        drop clamp_gate $g
        set x [expr {$x + $c_unit + 0.5}]
    } elseif {$role in {f1 f2}} {
        mos $name sg13_hv_pmos $x $m_y $standing_w $standing_l 1 bottom
        set s [strip $x $standing_l 1]
        rect metal1 [expr {$s - 0.13}] [expr {$m_y + $standing_w - 0.2}] [expr {$s + 0.13}] [expr {$rail + 0.1}]
        drop [dict get {f1 m_sfn f2 m_sfp} $role] [strip $x $standing_l 0]
        set g [expr {$x + $f_unit / 2}]
        riser $g [expr {$level(vbp) - 0.15}] [expr {$m_y - 0.14}]
        drop vbp $g
        set x [expr {$x + $f_unit + 0.5}]
    } else {
        mos $name sg13_hv_pmos $x $m_y $shift_w $shift_l 2 bottom
        set s [strip $x $shift_l 1]
        rect metal1 [expr {$s - 0.13}] [expr {$m_y + $shift_w - 0.2}] [expr {$s + 0.13}] [expr {$rail + 0.1}]
        if {$role eq "dummy"} {
            rect metal1 [expr {$x + 0.02}] [expr {$m_y - 0.3}] [expr {$x + $r_unit - 0.02}] [expr {$m_y + 0.5}]
        } else {
            set drain [dict get {r1 m_trim_p r2 m_gpp} $role]
            drop $drain [strip $x $shift_l 0]
            drop $drain [strip $x $shift_l 2]
            riser $s [expr {$level(vbps) - 0.15}] [expr {$m_y - 0.14}]
            drop vbps $s
        }
        set x [expr {$x + $r_unit + 0.5}]
    }
    incr index
}

# XMPT: sources up to the rail, drains on ptail
mos xmpt sg13_hv_pmos $x $m_y $p_tail_w $p_tail_l $p_tail_nf bottom
for {set k 0} {$k <= $p_tail_nf} {incr k} {
    set s [strip $x $p_tail_l $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$s - 0.13}] [expr {$m_y + $p_tail_w - 0.2}] [expr {$s + 0.13}] [expr {$rail + 0.1}]
    } else {
        drop m_ptail $s
    }
}
set g [expr {$x + [span $p_tail_l $p_tail_nf] / 2}]
riser $g [expr {$level(vbp) - 0.15}] [expr {$m_y - 0.14}]
drop vbp $g
set m_right [expr {$x + [span $p_tail_l $p_tail_nf]}]
foreach name {vbp vbps} { reach $name $left }

# vss strap on up to the clamps' drains
rect metal1 $left $level(vss_f) [expr {$left + 0.8}] [expr {$level(m_vss) + 0.15}]
drop m_vss [expr {$left + 0.4}]

# ptail down to the P pair
drop m_ptail $p_tap via2
column metal3 $p_tap $level(ptail) $level(m_ptail)

# Drains of the row down to the resistor ends
foreach x {-5.0 -2.0 2.0 5.0} row {m_sfn m_sfp m_gpp m_trim_p} line {sfn sfp gpp trim_p} {
    drop $row $x via2
    drop $line $x via2
    column metal3 $x $level($line) $level($row)
}

# vdd rail over the well's tap
rect nwell [expr {$m_left - 0.62}] [expr {$m_y - 0.62}] [expr {$m_right + 0.62}] [expr {$rail + 2.3}]
rect metal1 $left $rail $right [expr {$rail + 2.0}]
rect hvnsubdiff [expr {$m_left + 0.1}] [expr {$rail + 0.5}] [expr {$m_right - 0.1}] [expr {$rail + 1.5}]
rect hvnsubdiffcont [expr {$m_left + 0.3}] [expr {$rail + 0.7}] [expr {$m_right - 0.3}] [expr {$rail + 1.3}]

# Clamp replica right of the N pair: sink mirror XMRN and XMRK, resistor XRRC,
# and XMRD, XMRR and XMRT in a vdd well of their own
set q_left 22.0
set q_tail_y $tail_y
set q_bar [expr {$q_tail_y + $sink_w + 0.14}]
bus q_ref metal2 [expr {$q_tail_y + 0.7}]
bus q_sink metal2 [expr {$q_tail_y + 1.4}]
bus q_ref_gate metal2 [expr {$q_bar + 0.15}]
set q_ref_x [strip $q_left $sink_l 1]
set q_gate_x 21.6

# Reference diode XMRN and sink XMRK, sources down to the rail
mos xmrn sg13_hv_nmos $q_left $q_tail_y $sink_w $sink_l 1 top
set q_sink_x [expr {$q_left + [span $sink_l 1] + 0.5}]
mos xmrk sg13_hv_nmos $q_sink_x $q_tail_y $sink_w $sink_l $sink_nf top
foreach {x nf} [list $q_left 1 $q_sink_x $sink_nf] {
    for {set k 0} {$k <= $nf} {incr k} {
        set s [strip $x $sink_l $k]
        if {$k % 2 == 0} {
            rect metal1 [expr {$s - 0.13}] 1.8 [expr {$s + 0.13}] [expr {$q_tail_y + 0.3}]
        } elseif {$nf == 1} {
            drop q_ref $s {via1 via2}
        } else {
            drop q_sink $s
        }
    }
    rect metal1 [expr {$x + 0.15}] $q_bar [expr {$x + 0.75}] [expr {$q_bar + 0.3}]
    drop q_ref_gate [expr {$x + 0.45}]
}
drop q_ref_gate $q_ref_x via2
drop q_sink $q_gate_x via2

# Replica resistor XRRC in four segments, ends at the top
set q_r_y 10.5
set q_r_top [expr {$q_r_y + $replica_r + 0.67}]
foreach index {1 2 3 4} x {23.0 25.5 28.0 30.5} {
    device xrrc$index [expr {$x - 0.5}] $q_r_y rppd w 1 l $replica_r bar 0 guard 0 vias 0
}
foreach {x1 x2} {23.0 25.5 28.0 30.5} {
    rect metal1 [expr {$x1 - 0.48}] [expr {$q_r_y + 0.045}] [expr {$x2 + 0.48}] [expr {$q_r_y + 0.335}]
}
rect metal1 [expr {25.5 - 0.48}] [expr {$q_r_top - 0.145}] [expr {28.0 + 0.48}] [expr {$q_r_top + 0.145}]
via {via1 via2} 23.0 $q_r_top
via {via1 via2} 30.5 $q_r_top

# Replica PMOS row, gates from below
set q_y 28.0
bus q_vbps metal2 [expr {$q_y - 1.0}]
bus q_diode metal2 [expr {$q_y - 1.0}]
bus q_top metal2 [expr {$q_y + 1.0}]
bus q_bottom metal2 [expr {$q_y + 2.0}]
bus q_gate metal2 [expr {$q_y + 3.0}]
bus q_ref_p metal2 [expr {$q_y + 4.0}]
set q_bar_y [expr {$q_y + $replica_w + 0.4}]

# XMRD, diode from the resistor's lower end, drain and gate on clamp_gate
set x $q_left
mos xmrd sg13_hv_pmos $x $q_y $diode_w $clamp_l 1 bottom
drop q_bottom [strip $x $clamp_l 0]
drop q_gate [strip $x $clamp_l 1]
set g [expr {$x + [span $clamp_l 1] / 2}]
riser $g [expr {$q_y - 1.15}] [expr {$q_y - 0.14}]
drop q_diode $g
drop q_diode $q_gate_x via2
drop q_gate $q_gate_x via2

# XMRR, reference source into XMRN
set x [expr {$x + [span $clamp_l 1] + 0.5}]
mos xmrr sg13_hv_pmos $x $q_y $reference_w $replica_l 1 bottom
drop q_ref_p [strip $x $replica_l 0]
drop q_ref_p $q_ref_x via2
set s [strip $x $replica_l 1]
rect metal1 [expr {$s - 0.13}] [expr {$q_y + $reference_w - 0.2}] [expr {$s + 0.13}] [expr {$q_bar_y + 0.3}]
set g [expr {$x + [span $replica_l 1] / 2}]
riser $g [expr {$q_y - 1.15}] [expr {$q_y - 0.14}]
drop q_vbps $g

# XMRT, the shift-source replica, drains on the resistor's upper end
set x [expr {$x + [span $replica_l 1] + 0.5}]
mos xmrt sg13_hv_pmos $x $q_y $replica_w $replica_l $replica_nf bottom
for {set k 0} {$k <= $replica_nf} {incr k} {
    set s [strip $x $replica_l $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$s - 0.13}] [expr {$q_y + $replica_w - 0.2}] [expr {$s + 0.13}] [expr {$q_bar_y + 0.3}]
    } else {
        drop q_top $s
    }
}
set g [expr {$x + [span $replica_l $replica_nf] / 2}]
riser $g [expr {$q_y - 1.15}] [expr {$q_y - 0.14}]
drop q_vbps $g
set q_right [expr {$x + [span $replica_l $replica_nf]}]

# Resistor ends up to the row
drop q_top 23.0 via2
column metal3 23.0 $q_r_top $level(q_top)
drop q_bottom 30.5 via2
column metal3 30.5 $q_r_top $level(q_bottom)

# replica_ref from XMRR down to the mirror
column metal3 $q_ref_x $level(q_ref) $level(q_ref_p)

# clamp_gate from the sink up through XMRD to the clamps' gates
drop clamp_gate $q_gate_x via2
column metal3 $q_gate_x $level(q_sink) $level(clamp_gate)

# vbps down from its bus
set q_vbps_x [expr {$q_right + 0.3}]
drop vbps $q_vbps_x via2
drop q_vbps $q_vbps_x via2
column metal3 $q_vbps_x $level(q_vbps) $level(vbps)

# Well tap and vdd strap up to the rail
set q_tap [expr {$q_right + 0.5}]
rect hvnsubdiff $q_tap $q_y [expr {$q_tap + 1.0}] [expr {$q_y + $replica_w}]
rect hvnsubdiffcont [expr {$q_tap + 0.2}] [expr {$q_y + 0.2}] [expr {$q_tap + 0.8}] [expr {$q_y + $replica_w - 0.2}]
rect metal1 [expr {$q_tap + 0.1}] $q_y [expr {$q_tap + 0.9}] [expr {$q_bar_y + 0.6}]
rect nwell [expr {$q_left - 0.62}] [expr {$q_y - 0.62}] [expr {$q_tap + 1.62}] [expr {$q_y + $replica_w + 0.62}]
rect metal1 [expr {$q_left + [span $clamp_l 1] + 2.0}] $q_bar_y [expr {$right - 0.8}] [expr {$q_bar_y + 0.6}]
rect metal1 [expr {$right - 1.6}] $q_bar_y [expr {$right - 0.8}] [expr {$rail + 0.5}]

# MIM bypass caps: XCNT, then XCS1 and XCS2 mirrored about x = 12.8
set cap_y [expr {$rail + 3.1}]
set shift_size [expr {$shift_c + 1.2}]
device xcnt [expr {$left + 0.5}] $cap_y cap_cmim w $trim_c l $trim_c
device xcs1 [expr {12.8 - 0.8 - $shift_size}] $cap_y cap_cmim w $shift_c l $shift_c_l
device xcs2 [expr {12.8 + 0.8}] $cap_y cap_cmim w $shift_c l $shift_c_l

# Bottom plates on a Metal5 tab, top plates on a TopMetal1 tab down to a Metal5 island
proc bottom_plate {x y} {
    rect metal5 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    via {via4 via3} $x [expr {$y - 0.7}]
}
proc top_plate {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 2.8}] [expr {$x + 0.82}] [expr {$y + 1.4}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 3.1}] [expr {$x + 0.5}] [expr {$y - 1.5}]
    via via5 $x [expr {$y - 2.0}]
    via {via4 via3} $x [expr {$y - 2.75}]
}
bottom_plate $inn_x $cap_y
top_plate $trim_x $cap_y
column metal3 $inn_x $trim_top [expr {$cap_y - 0.7}]
column metal3 $trim_x $level(trim_n) [expr {$cap_y - 2.75}]
foreach x {8.8 16.8} row {m_sfn m_sfp} {
    bottom_plate $x $cap_y
    drop $row $x via2
    column metal3 $x $level($row) [expr {$cap_y - 0.7}]
}
foreach x {6.3 19.3} row {m_trim_p m_gpp} {
    top_plate $x $cap_y
    drop $row $x via2
    column metal3 $x $level($row) [expr {$cap_y - 2.75}]
}
# Paint the buses
foreach name [array names level] {
    rect $layer_of($name) [expr {$low($name) - 0.15}] [expr {$level($name) - 0.15}] \
        [expr {$high($name) + 0.15}] [expr {$level($name) + 0.15}]
}

# Ports in the schematic's order
proc edge_pin {name index side} {
    global level left right
    set y $level($name)
    if {$side eq "left"} { set x1 $left; set x2 [expr {$left + 0.3}] } else { set x1 [expr {$right - 0.3}]; set x2 $right }
    pin $name $index metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
pin vdd 1 metal1 $left $rail [expr {$left + 1}] [expr {$rail + 2}]
pin vss 2 metal1 $left 0 [expr {$left + 1}] 2
edge_pin inp 3 left
edge_pin inn 4 left
edge_pin ntop_a 5 right
edge_pin ntop_b 6 right
edge_pin pbot_a 7 right
edge_pin pbot_b 8 right
edge_pin vbnt 9 left
edge_pin vbp 10 left
edge_pin vbps 11 left
edge_pin vbsw 12 left
edge_pin trim_p 13 right
edge_pin trim_n 14 left

# Magic writes no EXTBlock over rppd, so mark both resistor arrays for the mask
set hint [list [expr {$inn_x - 0.68}] [expr {$trim_y - 0.18}] [expr {$trim_x + 0.68}] [expr {$trim_top + 0.37}] \
    -6.93 [expr {$shift_y - 0.18}] 6.93 [expr {$shift_top + 0.37}] \
    [expr {23.0 - 0.68}] [expr {$q_r_y - 0.18}] [expr {30.5 + 0.68}] [expr {$q_r_top + 0.37}]]
property MASKHINTS_EXTBLOCK [join [lmap value $hint {snap $value}]]

gds write lomrail_input
quit -noprompt
