source layout/common.tcl
set gds_path [gds_path osc_pair]

# a kit device centred on its origin at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# substrate tap ring through the centre lines of its sides, drawn as the
# kit's guard rings are
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2 $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        set vertical [expr {$a == $c}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psd [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$vertical} {
            rect psc [expr {$a - 0.085}] [expr {$b + 0.215}] [expr {$c + 0.085}] [expr {$d - 0.215}]
        } else {
            rect psc [expr {$a + 0.215}] [expr {$b - 0.085}] [expr {$c - 0.215}] [expr {$d + 0.085}]
        }
    }
}

# m1 up to m4 at one point, for the supply trunks
proc stack {x y top} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set layers {m2 via2 m3 via3 m4}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        if {[string match via* $layer]} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        } else {
            rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

proc via23 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via34 {x y} {
    via23 $x $y
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
}

proc label_on {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    label_on $name $layer $x1 $y1 $x2 $y2
    port make
}

load osc_pair

# cross-coupled pair: A (xm1) and B (xm2) in one row of 60 fingers of 5 um,
# fingers 0-14 A, 15-44 B, 45-59 A, so both centroids sit on x = 0
# even stripes are drains (out_p under A, out_n under B), odd stripes the tail
place pair sky130_fd_pr__nfet_01v8 0 0 w 5 l 0.15 nf 60 guard 0
proc stripe_x {s} {expr {-14.4 + 0.48 * $s}}
proc finger_x {f} {expr {-14.16 + 0.48 * $f}}

# dummy fingers at both ends, all terminals on the ring
foreach side {-1 1} {
    set x [expr {$side * 15.84}]
    place dummy_[expr {$side < 0 ? "left" : "right"}] sky130_fd_pr__nfet_01v8 $x 0 w 5 l 0.15 nf 2 guard 0
    rect li [expr {$x - 0.565}] 2.45 [expr {$x + 0.565}] 3.485
    rect li [expr {$x - 0.565}] -3.485 [expr {$x + 0.565}] -2.45
    rect m1 [expr {$x - 0.385}] -3.02 [expr {$x - 0.095}] -2.66
    rect m1 [expr {$x + 0.095}] 2.66 [expr {$x + 0.385}] 3.02
}
tap_ring -17.0 -3.4 17.0 3.4

# gates: poly bars join each group's fingers over the top, where every
# second finger has its contact
rect poly [expr {[finger_x 0] - 0.075}] 2.61 [expr {[finger_x 14] + 0.075}] 2.94
rect poly [expr {[finger_x 15] - 0.165}] 2.61 [expr {[finger_x 44] + 0.075}] 2.94
rect poly [expr {[finger_x 45] - 0.165}] 2.61 [expr {[finger_x 59] + 0.165}] 2.94
# the unused bottom contacts, grown to the least met1 area
for {set f 0} {$f < 60} {incr f 2} {
    rect m1 [expr {[finger_x $f] - 0.145}] -3.02 [expr {[finger_x $f] + 0.145}] -2.66
}
set a1_left [expr {[finger_x 1] - 0.145}]
set a1_right [expr {[finger_x 13] + 0.145}]
set b_left [expr {[finger_x 15] - 0.145}]
set b_right [expr {[finger_x 43] + 0.145}]
set a2_left [expr {[finger_x 45] - 0.145}]
set a2_right [expr {[finger_x 59] + 0.145}]
rect m1 $a1_left 2.66 $a1_right 4.05
rect m1 $b_left 2.66 $b_right 3.02
rect m1 $a2_left 2.66 $a2_right 4.05

# gn over B, gp over both A groups a track higher
rect via1 [expr {$b_left + 0.2}] 2.71 [expr {$b_right - 0.2}] 2.97
rect via1 [expr {$a1_left + 0.2}] 3.66 [expr {$a1_right - 0.2}] 3.92
rect via1 [expr {$a2_left + 0.2}] 3.66 [expr {$a2_right - 0.2}] 3.92
rect m2 $b_left 2.6 18.4 3.1
rect m2 -18.4 3.55 $a2_right 4.05
label_on gn m2 0 2.6 1 3.1
label_on gp m2 -1 3.55 0 4.05

# drains up, tail down
for {set s 0} {$s <= 60} {incr s} {
    set x [stripe_x $s]
    if {$s % 2} {
        rect via1 [expr {$x - 0.13}] -2.0 [expr {$x + 0.13}] -0.5
    } else {
        rect via1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 2.0
    }
}
rect m2 [expr {[stripe_x 0] - 0.13}] 0.42 [expr {[stripe_x 14] + 0.13}] 2.08
rect m2 [expr {[stripe_x 16] - 0.13}] 0.42 [expr {[stripe_x 44] + 0.13}] 2.08
rect m2 [expr {[stripe_x 46] - 0.13}] 0.42 [expr {[stripe_x 60] + 0.13}] 2.08
rect m2 [expr {[stripe_x 1] - 0.13}] -2.08 [expr {[stripe_x 59] + 0.13}] -0.42
label_on tail m2 -1 -2.08 0 -0.42

# out_p on met3 from both A groups to xc2, out_n on met4 from B to xc1
rect via2 [expr {[stripe_x 0] + 0.1}] 1.5 [expr {[stripe_x 14] - 0.1}] 1.9
rect via2 [expr {[stripe_x 46] + 0.1}] 1.5 [expr {[stripe_x 60] - 0.1}] 1.9
rect m3 [expr {[stripe_x 0] - 0.13}] 1.35 20.0 2.08
rect via2 [expr {[stripe_x 16] + 0.2}] 0.5 [expr {[stripe_x 44] - 0.2}] 0.9
rect m3 [expr {[stripe_x 16] + 0.1}] 0.42 [expr {[stripe_x 44] - 0.1}] 0.98
rect via3 [expr {[stripe_x 16] + 0.3}] 0.5 [expr {[stripe_x 44] - 0.3}] 0.9
rect m4 -19.6 0.3 [expr {[stripe_x 44] - 0.1}] 1.1
rect m3 -19.72 0.3 -18.6 1.1
rect via3 -19.45 0.5 -18.85 0.9

# coupling mims, mirror images about x = 0, top plates towards the row
set mim_x 28.4
set mim_y 4.5
place xc1 sky130_fd_pr__cap_mim_m3_1 [expr {-$mim_x}] $mim_y w 15.5 l 15.5
select cell xc1
sideways
select clear
place xc2 sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 15.5 l 15.5

# each top plate reaches its gate line through a via stack 1.5 um clear of the capm
rect m4 -20.3 3.45 -17.6 4.15
rect m3 -18.4 3.45 -17.6 4.15
rect via3 -18.2 3.6 -17.8 4.0
rect via2 -18.2 3.6 -17.8 4.0
rect m4 17.6 2.5 20.3 3.2
rect m3 17.6 2.5 18.4 3.2
rect via3 17.8 2.65 18.2 3.05
rect via2 17.8 2.7 18.2 3.0

# tail straps down to the mirror
foreach x {-9 -3 3 9} {
    rect m2 [expr {$x - 0.5}] -4.0 [expr {$x + 0.5}] -2.08
}

# gate feeds and bias divider: 16 bodies of 27 um, four in series for each
# resistor, xr1 | xr3 | xr4 | xr2 so that xr1 and xr2 are mirror images
set res_y 23.5
place res sky130_fd_pr__res_high_po_0p35 0 $res_y w 0.35 l 27 nx 16
proc body_x {k} {expr {($k - 7.5) * 0.83}}
set head_low [expr {$res_y - 15.55}]
set head_high [expr {$res_y + 15.55}]
for {set k 0} {$k < 16} {incr k 2} {
    rect m1 [expr {[body_x $k] - 0.125}] [expr {$head_high - 1.5}] [expr {[body_x [expr {$k + 1}]] + 0.125}] [expr {$head_high - 0.5}]
}
foreach k {1 5 9 13} {
    rect m1 [expr {[body_x $k] - 0.125}] [expr {$head_low + 0.05}] [expr {[body_x [expr {$k + 1}]] + 0.125}] [expr {$head_low + 0.85}]
}

# lower heads: gp, vdd, vss and gn leave downwards
set exit_y [expr {$head_low + 0.3}]
foreach k {0 4 11 15} {
    set x [body_x $k]
    rect via1 [expr {$x - 0.13}] [expr {$exit_y - 0.2}] [expr {$x + 0.13}] [expr {$exit_y + 0.2}]
    rect m2 [expr {$x - 0.3}] [expr {$exit_y - 0.3}] [expr {$x + 0.3}] [expr {$exit_y + 0.3}]
}
foreach k {0 15} line {3.8 2.85} {
    set x [body_x $k]
    rect via2 [expr {$x - 0.2}] [expr {$exit_y - 0.2}] [expr {$x + 0.2}] [expr {$exit_y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$line - 0.25}] [expr {$x + 0.3}] [expr {$exit_y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$line - 0.15}] [expr {$x + 0.2}] [expr {$line + 0.15}]
}

# vgb joins the upper heads of xr1, xr3, xr4 and xr2
set vgb_y [expr {$head_low + 1.7}]
foreach k {3 7 8 12} {
    set x [body_x $k]
    rect via1 [expr {$x - 0.13}] [expr {$vgb_y - 0.2}] [expr {$x + 0.13}] [expr {$vgb_y + 0.2}]
}
rect m2 [expr {[body_x 3] - 0.3}] [expr {$vgb_y - 0.3}] 9.3 [expr {$vgb_y + 0.3}]

# supply trunks on met4, right of the out_n strap
set vgb_x 9.0
set vdd_x 11.0
set vss_x 13.0
set vdd_y 6.3
set vss_y 7.1
rect m2 [expr {[body_x 4] - 0.2}] [expr {$vdd_y - 0.2}] [expr {[body_x 4] + 0.2}] $exit_y
rect m2 [expr {[body_x 4] - 0.2}] [expr {$vdd_y - 0.2}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.2}]
rect m2 [expr {[body_x 11] - 0.2}] [expr {$vss_y - 0.2}] [expr {[body_x 11] + 0.2}] $exit_y
rect m2 [expr {[body_x 11] - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.2}]
via34 $vgb_x $vgb_y
via34 $vdd_x $vdd_y
via34 $vss_x $vss_y

# the resistor ring to vss where the vss line crosses it
set ring_y [expr {$res_y - 16.145}]
set x [body_x 11]
rect mcon [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
rect m1 [expr {$x - 0.17}] [expr {$ring_y - 0.25}] [expr {$x + 0.17}] [expr {$ring_y + 0.25}]
rect via1 [expr {$x - 0.13}] [expr {$ring_y - 0.13}] [expr {$x + 0.13}] [expr {$ring_y + 0.13}]

# tail mirror: one row of single fingers, l = 0.5, the reference in the middle
# and every step's fingers placed so that their centroid is the reference's,
# a dummy at each end; the base step keeps its 8 fingers of 2.125 um, the
# others are 2 um units
# m7 reference, m9 base step, m11 code6, m13 code7, m20 code5
set units {d 9 9 13 20 11 13 9 11 9 13 11 7 13 9 13 13 11 9 11 20 13 9 9 d}
set unit_y -9.9
set mirror_tracks {vss -7.6 t5 -6.8 t6 -6.0 t7 -5.2 tail -4.3}
set mirror_nets {9 tail 11 t6 13 t7 20 t5}
proc unit_x {i} {expr {($i - 12) * 1.5}}

for {set i 0} {$i < [llength $units]} {incr i} {
    set x [unit_x $i]
    set kind [lindex $units $i]
    set w [expr {$kind eq "9" ? 2.125 : 2}]
    place unit_$i sky130_fd_pr__nfet_01v8 $x $unit_y w $w l 0.5 nf 1 guard 0 topc 0 botc 1
    set stripe_bottom [expr {$unit_y - $w / 2.0 + 0.155}]

    # source up to vss, tied to the ring on its way
    set top [expr {[dict get $mirror_tracks vss] + 0.2}]
    rect m1 [expr {$x - 0.6}] [expr {$unit_y + 0.8}] [expr {$x - 0.28}] $top
    rect via1 [expr {$x - 0.57}] [expr {$top - 0.33}] [expr {$x - 0.31}] [expr {$top - 0.07}]
    rect mcon [expr {$x - 0.525}] [expr {$unit_y + 1.615}] [expr {$x - 0.355}] [expr {$unit_y + 1.785}]

    if {$kind eq "d"} {
        rect m1 [expr {$x + 0.28}] [expr {$unit_y + 0.8}] [expr {$x + 0.6}] $top
        rect via1 [expr {$x + 0.31}] [expr {$top - 0.33}] [expr {$x + 0.57}] [expr {$top - 0.07}]
        rect m1 [expr {$x - 0.51}] [expr {$unit_y - 1.35}] [expr {$x + 0.23}] [expr {$stripe_bottom - 0.16}]
        rect m1 [expr {$x - 0.51}] [expr {$stripe_bottom - 0.2}] [expr {$x - 0.28}] [expr {$stripe_bottom + 0.1}]
    } elseif {$kind eq "7"} {
        rect m1 [expr {$x + 0.23}] [expr {$unit_y - 1.35}] [expr {$x + 0.51}] [expr {$stripe_bottom + 0.1}]
    } else {
        set net [dict get $mirror_nets $kind]
        set track [dict get $mirror_tracks $net]
        set top [expr {$track + 0.2}]
        rect m1 [expr {$x + 0.28}] [expr {$unit_y + 0.8}] [expr {$x + 0.6}] $top
        rect via1 [expr {$x + 0.31}] [expr {$track - 0.13}] [expr {$x + 0.57}] [expr {$track + 0.13}]
    }
}
set last_unit [expr {[llength $units] - 1}]
rect m1 [expr {[unit_x 1] - 0.23}] [expr {$unit_y - 1.35}] [expr {[unit_x [expr {$last_unit - 1}]] + 0.23}] [expr {$unit_y - 1.0675}]
foreach {net y} $mirror_tracks {
    set w [expr {$net eq "tail" ? 0.3 : 0.2}]
    rect m2 [expr {[unit_x 0] - 0.7}] [expr {$y - $w}] [expr {[unit_x $last_unit] + 0.7}] [expr {$y + $w}]
}
tap_ring [expr {[unit_x 0] - 1.0}] [expr {$unit_y - 1.75}] [expr {[unit_x $last_unit] + 1.0}] [expr {$unit_y + 1.7}]

# switch and logic row, every device one finger in its own ring
# name, type, width, left stripe, gate, right stripe
set devices {
    xm8 n 0.42 itail osc_onb vss
    xm4 n 0.42 osc_onb osc_on vss
    xm14 n 0.42 low_quarter code6 vss
    xm15 n 0.42 vss code7 low_quarter
    xm10a n 5 t6 code6 tail
    xm10b n 5 tail code6 t6
    xm12a n 5 t7 code7 tail
    xm12b n 5 tail code7 t7
    xm18a n 4 t5a code5 tail
    xm18b n 4 tail code5 t5a
    xm19a n 4 t5 low_quarter t5a
    xm19b n 4 t5a low_quarter t5
    xm5 p 0.84 osc_onb osc_on vdd
    xm3 p 2 vdd osc_onb vgb
    xm6 p 2 tail osc_on vdd
    xm16 p 0.84 vdd code6 nor_mid
    xm17 p 0.84 nor_mid code7 low_quarter
}
set logic_y -24.8
set net_tracks {itail vgb low_quarter osc_onb t5 t7 t6 nor_mid t5a tail vdd vss}
set gate_tracks {osc_on osc_onb code5 code6 code7 low_quarter}
proc track_y {net} {
    global net_tracks
    expr {-12.2 - 0.8 * [lsearch $net_tracks $net]}
}
proc gate_y {net} {
    global gate_tracks
    expr {-28.8 - 0.8 * [lsearch $gate_tracks $net]}
}

set x -18.0
set previous ""
foreach {name type w left gate right} $devices {
    if {$previous eq "n" && $type eq "p"} {
        set x [expr {$x + 1.8}]
        set pfet_left $x
    }
    if {$type eq "n"} {
        place $name sky130_fd_pr__nfet_01v8 $x $logic_y w $w l 0.15 nf 1 guard 1 topc 0 botc 1
        set shift 0.155
        set pad_gap 0.16
        set ring [expr {$w / 2.0 + 0.63}]
    } else {
        place $name sky130_fd_pr__pfet_01v8 $x $logic_y w $w l 0.15 nf 1 guard 1 topc 0 botc 1
        set shift 0.18
        set pad_gap 0.205
        set ring [expr {$w / 2.0 + 0.655}]
    }
    set stripe_top [expr {$logic_y + $w / 2.0 + $shift}]
    set pad_top [expr {$logic_y - $w / 2.0 + $shift - $pad_gap}]

    foreach net [list $left $right] side {-1 1} {
        set inner [expr {$x + $side * 0.105}]
        set outer [expr {$x + $side * 0.435}]
        set y [track_y $net]
        rect m1 $inner [expr {$stripe_top - 0.3}] $outer [expr {$y + 0.2}]
        rect via1 [expr {$x + $side * 0.14}] [expr {$y - 0.13}] [expr {$x + $side * 0.4}] [expr {$y + 0.13}]
        lappend reach($net) $x
        if {$net eq "vss" || $net eq "vdd"} {
            set tie [expr {$x + $side * 0.27}]
            rect mcon [expr {$tie - 0.085}] [expr {$logic_y + $ring - 0.085}] [expr {$tie + 0.085}] [expr {$logic_y + $ring + 0.085}]
        }
    }
    set y [gate_y $gate]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] $pad_top
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend gate_reach($gate) $x

    # rings of one kind joined in li, so that one tie serves them all
    if {$previous eq $type} {
        rect li [expr {$x - 2.2 + 0.875}] [expr {$logic_y - 0.2}] [expr {$x - 0.875}] [expr {$logic_y + 0.2}]
    }
    set previous $type
    set last $x
    set x [expr {$x + 2.2}]
}
rect nwell [expr {$pfet_left - 1.055}] [expr {$logic_y - 1.92}] [expr {$last + 1.055}] [expr {$logic_y + 1.92}]

# inner links: mirror to logic on met3, osc_onb and low_quarter between the
# two channels on met3 left of the row, itail down from the mirror gates
set links {tail -12.0 t6 -13.0 t7 -14.0 t5 -15.0}
foreach {net x} $links {
    set top [dict get $mirror_tracks $net]
    set bottom [track_y $net]
    rect via2 [expr {$x - 0.2}] [expr {$top - 0.15}] [expr {$x + 0.2}] [expr {$top + 0.15}]
    rect via2 [expr {$x - 0.2}] [expr {$bottom - 0.15}] [expr {$x + 0.2}] [expr {$bottom + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    lappend reach($net) $x
}
foreach {net x} {osc_onb -20.5 low_quarter -21.5} {
    set top [track_y $net]
    set bottom [gate_y $net]
    rect via2 [expr {$x - 0.2}] [expr {$top - 0.15}] [expr {$x + 0.2}] [expr {$top + 0.15}]
    rect via2 [expr {$x - 0.2}] [expr {$bottom - 0.15}] [expr {$x + 0.2}] [expr {$bottom + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    lappend reach($net) $x
    lappend gate_reach($net) $x
}
set x -16.0
rect via1 [expr {$x - 0.13}] [expr {$unit_y - 1.34}] [expr {$x + 0.13}] [expr {$unit_y - 1.08}]
rect m2 [expr {$x - 0.2}] [expr {[track_y itail] - 0.2}] [expr {$x + 0.2}] [expr {$unit_y - 1.0}]
lappend reach(itail) $x

# supply trunks down to their lines
foreach {x y} [list $vgb_x [track_y vgb] $vdd_x [track_y vdd] $vss_x [track_y vss] \
                   $vss_x [dict get $mirror_tracks vss]] {
    via34 $x $y
}
rect m4 [expr {$vgb_x - 0.4}] [expr {[track_y vgb] - 0.3}] [expr {$vgb_x + 0.4}] [expr {$vgb_y + 0.3}]
rect m4 [expr {$vdd_x - 0.4}] [expr {[track_y vdd] - 0.3}] [expr {$vdd_x + 0.4}] [expr {$vdd_y + 0.3}]
rect m4 [expr {$vss_x - 0.4}] [expr {[track_y vss] - 0.3}] [expr {$vss_x + 0.4}] [expr {$vss_y + 0.3}]
lappend reach(vgb) $vgb_x
lappend reach(vdd) $vdd_x
lappend reach(vss) $vss_x

# pair ring to the vss trunk
rect mcon [expr {$vss_x - 0.085}] -3.485 [expr {$vss_x + 0.085}] -3.315
stack $vss_x -3.4 m4

# channel lines
foreach net $net_tracks {
    set xs [lsort -real $reach($net)]
    set y [track_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.2}]
}
foreach net $gate_tracks {
    set xs [lsort -real $gate_reach($net)]
    set y [gate_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.2}]
}

# ports
pin out_p m3 15.0 1.35 17.0 2.08
pin out_n m4 -16.0 0.3 -14.0 1.1
foreach net {code5 code6 code7 osc_on} {
    set y [gate_y $net]
    set x [lindex [lsort -real $gate_reach($net)] 0]
    pin $net m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}
foreach net {itail vdd vss} {
    set y [track_y $net]
    set x [lindex [lsort -real $reach($net)] 0]
    pin $net m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}

gds write $gds_path
quit -noprompt
