source layout/common.tcl
set gds_path [gds_path gain_driver]

# a kit device centred on its origin at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc via23 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

load gain_driver

# the decode row, every device one finger in its own ring, nfets then pfets
# name, type, width, left stripe, gate, right stripe
set devices {
    xmn4d n 1 d4 s4 vss
    xmn4b n 2 vss g0 n4
    xmn4c n 2 n4 g1 vss
    xmn4a n 2 n4 rx_on s4
    xmn2d n 1 d2 s2 vss
    xmn2b n 2 vss g1 n2
    xmn2a n 2 n2 rx_on s2
    xmn1d n 1 d1 s1 vss
    xmn1c n 2 vss g1 n1b
    xmn1b n 2 n1b g0 n1a
    xmn1a n 2 n1a rx_on s1
    xmp1a p 1 s1 rx_on vbst
    xmp1b p 1 vbst g0 s1
    xmp1c p 1 s1 g1 vbst
    xmp1d p 2 d1 s1 vbst
    xmp2a p 2 vbst rx_on s2
    xmp2b p 2 s2 g1 vbst
    xmp2d p 2 d2 s2 vbst
    xmp4a p 2 vbst rx_on s4
    xmp4b p 4 s4 g0 p4
    xmp4c p 4 p4 g1 vbst
    xmp4d p 2 d4 s4 vbst
}

# channel lines above the row, nets of one level never overlap in x; gate
# lines below
set net_levels {{n4 n2 n1a p4} n1b {vss vbst} s1 s2 s4 d1 d2 d4}
set gate_tracks {rx_on g0 g1 s1 s2 s4}
proc track_y {net} {
    global net_levels
    for {set k 0} {$k < [llength $net_levels]} {incr k} {
        if {$net in [lindex $net_levels $k]} {
            return [expr {3.6 + 0.8 * $k}]
        }
    }
    error "no track for $net"
}
proc gate_y {net} {
    global gate_tracks
    expr {-3.6 - 0.8 * [lsearch $gate_tracks $net]}
}

set x 0.0
set previous ""
foreach {name type w left gate right} $devices {
    if {$previous eq "n" && $type eq "p"} {
        set x [expr {$x + 1.8}]
        set pfet_left $x
    }
    if {$type eq "n"} {
        place $name sky130_fd_pr__nfet_01v8 $x 0 w $w l 0.15 nf 1 guard 1 topc 0 botc 1
        set shift 0.155
        set pad_gap 0.16
        set ring [expr {$w / 2.0 + 0.63}]
        set tie vss
    } else {
        place $name sky130_fd_pr__pfet_01v8 $x 0 w $w l 0.15 nf 1 guard 1 topc 0 botc 1
        set shift 0.18
        set pad_gap 0.205
        set ring [expr {$w / 2.0 + 0.655}]
        set tie vbst
    }
    set stripe_top [expr {$w / 2.0 + $shift}]
    set pad_top [expr {-$w / 2.0 + $shift - $pad_gap}]

    # stripes up to their lines, the ring tied where a stripe is its body net
    foreach net [list $left $right] side {-1 1} {
        set inner [expr {$x + $side * 0.105}]
        set outer [expr {$x + $side * 0.435}]
        set y [track_y $net]
        rect m1 $inner [expr {$stripe_top - 0.3}] $outer [expr {$y + 0.2}]
        rect via1 [expr {$x + $side * 0.14}] [expr {$y - 0.13}] [expr {$x + $side * 0.4}] [expr {$y + 0.13}]
        lappend reach($net) $x
        if {$net eq $tie} {
            set tap [expr {$x + $side * 0.27}]
            rect mcon [expr {$tap - 0.085}] [expr {$ring - 0.085}] [expr {$tap + 0.085}] [expr {$ring + 0.085}]
        }
    }

    # gate down to its line
    set y [gate_y $gate]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] $pad_top
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend gate_reach($gate) $x

    # rings of one kind joined in li, so that one tie serves them all
    if {$previous eq $type} {
        rect li [expr {$x - 2.2 + 0.875}] -0.2 [expr {$x - 0.875}] 0.2
    }
    set previous $type
    set last $x
    set x [expr {$x + 2.2}]
}
rect nwell [expr {$pfet_left - 1.055}] -2.92 [expr {$last + 1.055}] 2.92

# outputs on met3, in the order of the input stage's gate lines and mirrored
# about the row's centre, so that each leaves the edge that faces the input
# stage at the same distance from its two halves; each s strap also lands
# on its gate line, which feeds the twin inverter
set centre [expr {$last / 2.0}]
set top [expr {[track_y d4] + 1.4}]
set straps {s1 {net gate} s2 {net gate} s4 {net gate} d1 net d2 net d4 net}
set k 0
foreach {net lands} $straps {
    set sx [expr {$centre + ($k - 2.5) * 1.0}]
    set bottom [track_y $net]
    if {"gate" in $lands} {
        set bottom [gate_y $net]
        via23 $sx $bottom
        lappend gate_reach($net) $sx
    }
    via23 $sx [track_y $net]
    lappend reach($net) $sx
    rect m3 [expr {$sx - 0.3}] [expr {$bottom - 0.3}] [expr {$sx + 0.3}] $top
    pin $net m3 [expr {$sx - 0.3}] [expr {$top - 0.6}] [expr {$sx + 0.3}] $top
    incr k
}

# channel lines
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    set y [track_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.2}]
}
foreach net $gate_tracks {
    set xs [lsort -real $gate_reach($net)]
    set y [gate_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.2}]
}

# inputs and supplies at the row's ends
foreach net {rx_on g0 g1} {
    set y [gate_y $net]
    set x [lindex [lsort -real $gate_reach($net)] 0]
    pin $net m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
}
set y [track_y vss]
set x [lindex [lsort -real $reach(vss)] 0]
pin vss m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
set x [lindex [lsort -real $reach(vbst)] end]
pin vbst m2 $x [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]

gds write $gds_path
quit -noprompt
