source layout/common.tcl
set gds_path [gds_path lna_cg]

# common-gate rows: 2.5 um fingers, finger pairs at 1.92 um
set pitch 1.92
set pairs 47
set single_x [expr {23 * $pitch + 1.62}]
set dummy_x [expr {$single_x + 1.3}]
set rows 8
set row_pitch 6.9
set channel 3.0

# gate straps at both row ends, source and drain spines about the centre
set strap_x {48.4 51.4}
set source_spine {2.0 10.0}
set drain_spine {13.4 14.6}
set ring_x 52.6
set vbcg_y 30.0

# steering row and cascodes
set unit_pitch 3.0
set steer_y 77.2
set casc_y [expr {$steer_y + 15.0}]
set casc_x 12.0

# decoupling blocks, two 25 um units a side
set mim_x 56.0
set mim_half 27.46

# series resistance a side, which the capacitance-only extraction leaves out
# and the board fixture carries as Rstp and Rstn (source plus gate path)
# sheet and contact values from the kit's sky130A.tech: met1 and met2 0.125,
# met3 and met4 0.047, met5 0.029, poly 48.2 ohm/sq; licon 185 on diffusion
# and 152 on poly, mcon 9.3, via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut
# a distributed segment is given as the resistance that dissipates the same
# power; the sides differ only in the distance from the pin to their bus
#
# source path              layer            squares or cuts           ohm
# spine from the pin       met4 and met5    7.6 (61 x 8 um)           0.056 / 0.057
# met4 to met5             via4             72 cuts                   0.005
# spine to the buses       via3             36 cuts a bus, 8 buses    0.012
# source buses             met3             72 (93 x 1.3 um) each     0.028
# pads to the buses        via2, met2, via1 1 cut, 1.6, 1 cut         0.021
# source contacts          met1, mcon, licon 2.6, 7 cuts, 7 cuts      0.073
# total                                                               0.195 / 0.196
#
# gate path, from the decoupling
# decap to the straps      via4, met5       312 and 12 cuts, 0.4      0.023
# straps, both row ends    met2 to met4     20 (59 x 3 um)            0.018
# bars, wide, 8            met1, via1       46 (100 x 2.16 um), 48    0.096
#                                           with 0.4 um notches
# bars, narrow, 8          met1, via1       178 (100 x 0.56 um), 8    0.302
# both bar sets in parallel                                           0.073
# fingers, 384             poly, licon,     7.1 and 2 x 0.79, 2 cuts  0.334
#                          mcon             and 2 cuts, 128 a finger
# total                                                               0.448

# via1 with met1 and met2 carried 0.06 um past it along y, which the finger
# stripes, narrower than the via, do not give
proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    foreach layer {m1 m2} {
        rect $layer $x1 [expr {min($y1, $y2) - 0.06}] $x2 [expr {max($y1, $y2) + 0.06}]
    }
}

# both halves at once, mirrored about x = 0
proc pair {layer x1 y1 x2 y2} {
    set paint [expr {$layer eq "via1" ? "via1" : "rect $layer"}]
    {*}$paint $x1 $y1 $x2 $y2
    {*}$paint [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# place a generated cell by its centre
proc put {name x y {flip 0}} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

proc fet {name x y w l nf} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf guard 0
    put $name $x $y
}

# substrate ring: tap, contact, li and met1
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect psubdiffcont [expr {$a + 0.13}] [expr {$b + 0.13}] [expr {$c - 0.13}] [expr {$d - 0.13}]
        rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect m1 $a $b $c $d
    }
}

proc label_at {name layer x y {port 1}} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {
        port make
    }
}

proc row_y {r} {
    global row_pitch
    expr {$r * $row_pitch}
}

# channel c lies between rows c - 1 and c; even channels serve XM1P and odd
# channels XM1N, so that no stripe passes under the other side's bus
proc channel_low {c} {
    global row_pitch
    expr {($c - 1) * $row_pitch + 1.95}
}

# each row's source bus lies over its own edge, and the narrow drain bus in
# the middle of the channel, so that the drain stripes run beside the sources
# only inside the row
proc bus_range {c bus} {
    global channel
    set low [channel_low $c]
    set high [expr {$low + $channel}]
    switch $bus {
        s1 {return [list [expr {$low - 1.35}] [expr {$low - 0.05}]]}
        d {return [list [expr {$low + 1.8}] [expr {$low + 2.6}]]}
        s2 {return [list [expr {$high + 0.05}] [expr {$high + 1.35}]]}
    }
}

load lna_cg

# stripes of one row: x, device (a = XM1P, b = XM1N) and terminal
# the drain takes the middle of each finger pair, which halves the drain
# stripes and keeps the stripes of xp and xn apart, since capacitance on the
# drains costs far more noise figure than on the inputs
set stripes {}
for {set j 0} {$j < $pairs} {incr j} {
    set x [expr {($j - 23) * $pitch}]
    set device [expr {$j % 2 ? "a" : "b"}]
    lappend stripes [expr {$x - 0.64}] $device s $x $device d [expr {$x + 0.64}] $device s
}
lappend stripes [expr {-$single_x - 0.32}] a s [expr {-$single_x + 0.32}] a d
lappend stripes [expr {$single_x - 0.32}] a d [expr {$single_x + 0.32}] a s

# common-gate rows, odd rows turned over so that each channel is shared
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    for {set j 0} {$j < $pairs} {incr j} {
        fet cg_${r}_$j [expr {($j - 23) * $pitch}] $y 2.5 0.35 2
    }
    foreach side {-1 1} tag {l r} {
        fet cg_${r}_single_$tag [expr {$side * $single_x}] $y 2.5 0.35 1
        fet cg_${r}_dummy_$tag [expr {$side * $dummy_x}] $y 2.5 0.35 1
    }

    # dummies have every terminal on vbcg, joined to the gate bars
    pair m1 [expr {$dummy_x - 0.45}] [expr {$y - 1.95}] [expr {$dummy_x + 0.45}] [expr {$y + 1.95}]
    pair via2 [expr {[lindex $strap_x 0] + 0.2}] [expr {$y - 1.0}] [expr {[lindex $strap_x 1] - 0.2}] [expr {$y - 0.2}]
    if {abs($y - $vbcg_y) > 10.2} {
        pair via3 [expr {[lindex $strap_x 0] + 0.2}] [expr {$y + 0.2}] [expr {[lindex $strap_x 1] - 0.2}] [expr {$y + 1.0}]
    }

    # stripes: every stripe of XM1P leaves an even row downwards and an odd
    # row upwards, XM1N's the other way; a source drops through a pad to the
    # bus over its row's edge, a drain runs out to the channel's drain bus
    foreach {x device terminal} $stripes {
        set down [expr {($device eq "a") == ($r % 2 == 0)}]
        set c [expr {$down ? $r : $r + 1}]
        set sign [expr {$down ? -1 : 1}]
        if {$terminal eq "s"} {
            via1 [expr {$x - 0.13}] [expr {$y + $sign * 0.25}] [expr {$x + 0.13}] [expr {$y + $sign * 0.6}]
            rect m2 [expr {$x - 0.16}] [expr {$y + $sign * 0.19}] [expr {$x + 0.16}] [expr {$y + $sign * 1.16}]
            rect via2 [expr {$x - 0.14}] [expr {$y + $sign * 0.7}] [expr {$x + 0.14}] [expr {$y + $sign * 1.1}]
            continue
        }
        lassign [bus_range $c d] low high
        via1 [expr {$x - 0.13}] [expr {$y + $sign * 0.85}] [expr {$x + 0.13}] [expr {$y + $sign * 1.15}]
        rect m2 [expr {$x - 0.16}] [expr {$y + $sign * 0.79}] [expr {$x + 0.16}] [expr {$down ? $low + 0.05 : $high - 0.05}]
        rect via2 [expr {$x - 0.14}] [expr {$low + 0.15}] [expr {$x + 0.14}] [expr {$high - 0.15}]
    }
}

# channel buses and taps, and met1 gate bars along the gate contacts of each
# row to the straps; each row's top bar widens to 2.16 um, under 3 um so
# that the stripes keep the narrow spacing
set bus_end [expr {$single_x + 0.7}]
for {set c 0} {$c <= $rows} {incr c} {
    set low [channel_low $c]
    set high [expr {$low + $channel}]
    foreach {a b} [list [expr {$low - 0.56}] [expr {$low + 1.6}] $high [expr {$high + 0.56}]] {
        rect m1 [expr {-[lindex $strap_x 1]}] $a [lindex $strap_x 1] [expr {min($b, $a + 0.56)}]
        pair via1 [expr {[lindex $strap_x 0] + 0.2}] [expr {$a + 0.1}] [expr {[lindex $strap_x 1] - 0.2}] [expr {$b - 0.1}]
    }

    # the wide bar stops short of the drain stripes that cross it
    set device [expr {$c % 2 ? "b" : "a"}]
    set edge [expr {-[lindex $strap_x 1]}]
    foreach {x stripe_device terminal} [concat [lsort -real -index 0 -stride 3 $stripes] [list [lindex $strap_x 1] $device d]] {
        if {$terminal ne "d" || $stripe_device ne $device} continue
        rect m1 $edge $low [expr {min($x - 0.2, [lindex $strap_x 1])}] [expr {$low + 1.6}]
        set edge [expr {$x + 0.2}]
    }
    foreach bus {s1 d s2} {
        if {($bus eq "s1" && $c == 0) || ($bus eq "s2" && $c == $rows)} continue
        lassign [bus_range $c $bus] low high
        rect m3 -$bus_end $low $bus_end $high
    }

    # taps in every other channel keep every row within 5 um of one
    if {$c % 2 == 0} {
        set low [expr {[channel_low $c] + 0.8}]
        rect psubdiff [expr {-$ring_x - 0.3}] $low [expr {$ring_x + 0.3}] [expr {$low + 0.5}]
        rect psubdiffcont [expr {-$ring_x + 1.0}] [expr {$low + 0.08}] [expr {$ring_x - 1.0}] [expr {$low + 0.42}]
    }
}
set cg_bottom [expr {[channel_low 0] - 1.55}]
set cg_top [expr {[channel_low $rows] + $channel + 1.55}]
ring [expr {-$ring_x - 0.6}] $cg_bottom [expr {$ring_x + 0.6}] $cg_top

# gate straps, met2 to met4
set strap_low [expr {[channel_low 0] - 0.56}]
set strap_high [expr {[channel_low $rows] + $channel + 0.56}]
foreach layer {m2 m3 m4} {
    pair $layer [lindex $strap_x 0] $strap_low [lindex $strap_x 1] $strap_high
}

# source spines on met4 and met5, pins at the bottom
set pin_y [expr {$cg_bottom - 4.0}]
lassign $source_spine inner outer
for {set c 0} {$c <= $rows} {incr c} {
    set side [expr {$c % 2 ? 1 : -1}]
    foreach bus {s1 s2} {
        if {($bus eq "s1" && $c == 0) || ($bus eq "s2" && $c == $rows)} continue
        lassign [bus_range $c $bus] low high
        rect via3 [expr {$side * ($outer - 0.3)}] [expr {$low + 0.2}] [expr {$side * ($inner + 0.3)}] [expr {$high - 0.2}]
    }
}
set spine_top [lindex [bus_range $rows s1] 1]
foreach layer {m4 m5} {
    pair $layer -$outer $pin_y -$inner $spine_top
}
for {set y [expr {$pin_y + 1.0}]} {$y < $spine_top - 1.5} {set y [expr {$y + 2.5}]} {
    foreach x {3.4 6.0 8.6} {
        pair via4 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$y + 1.2}]
    }
}

# steering row, left to right: every group of a side in pairs of slots
# mirrored about the centre, so that it is centred on the row, and the single
# units next to the centre
set units {
    n t4 p t4 n s4 p s4 n t2 p t2 n s2 p s2 n t4 p t4 n s4 p s4
    p t1 p s1 p on n on n s1 n t1
    p s4 n s4 p t4 n t4 p s2 n s2 p t2 n t2 p s4 n s4 p t4 n t4
}
set gate_lines {on s1 s2 s4 t1 t2 t4}
set gate_names {vbst s1 s2 s4 d1 d2 d4}
set buses {xp vdd xn cp cn}

proc steer_bus {net} {
    global buses steer_y
    set k [lsearch $buses $net]
    set low [expr {$steer_y + 4.1 + 1.5 * $k}]
    list $low [expr {$low + 0.8}]
}

proc gate_line {kind} {
    global gate_lines steer_y
    set k [lsearch $gate_lines $kind]
    set high [expr {$steer_y - 3.6 - 1.0 * $k}]
    list [expr {$high - 0.6}] $high
}

set slots [expr {[llength $units] / 2 + 2}]
for {set k 0} {$k < $slots} {incr k} {
    set x [expr {($k - ($slots - 1) / 2.0) * $unit_pitch}]
    fet steer_$k $x $steer_y 5 0.7 2
    foreach side {-1 1} {
        rect m1 [expr {$x - 0.9}] [expr {$steer_y + $side * 2.64}] [expr {$x + 0.9}] [expr {$steer_y + $side * 3.0}]
    }
    if {$k == 0 || $k == $slots - 1} {
        set edge [expr {$x < 0 ? -48.3 : 48.3}]
        rect m1 [expr {$x - 1.11}] [expr {$steer_y - 3.0}] [expr {$x + 1.11}] [expr {$steer_y + 3.0}]
        rect m1 $x [expr {$steer_y - 1.0}] $edge [expr {$steer_y + 1.0}]
        continue
    }
    lassign [lrange $units [expr {2 * ($k - 1)}] [expr {2 * $k - 1}]] side kind
    set source x$side
    set drain [expr {[string index $kind 0] eq "t" ? "vdd" : "c$side"}]

    # source in the middle, as the schematic's junctions have it, and drains
    # up to the buses
    foreach dx {-0.99 0 0.99} net [list $drain $source $drain] {
        set sx [expr {$x + $dx}]
        lassign [steer_bus $net] low high
        via1 [expr {$sx - 0.13}] [expr {$steer_y + 1.7}] [expr {$sx + 0.13}] [expr {$steer_y + 2.3}]
        rect m2 [expr {$sx - 0.16}] [expr {$steer_y + 1.65}] [expr {$sx + 0.16}] [expr {$high - 0.05}]
        rect via2 [expr {$sx - 0.14}] [expr {$low + 0.15}] [expr {$sx + 0.14}] [expr {$high - 0.15}]
    }

    # gate down to its line
    lassign [gate_line $kind] low high
    rect via1 [expr {$x - 0.13}] [expr {$steer_y - 2.97}] [expr {$x + 0.13}] [expr {$steer_y - 2.67}]
    rect m2 [expr {$x - 0.2}] [expr {$steer_y - 2.6}] [expr {$x + 0.2}] [expr {$low + 0.05}]
    rect via2 [expr {$x - 0.14}] [expr {$low + 0.12}] [expr {$x + 0.14}] [expr {$high - 0.12}]
}
ring -48.8 [expr {$steer_y - 3.95}] 48.8 [expr {$steer_y + 3.95}]
foreach net $buses {
    lassign [steer_bus $net] low high
    rect m3 -45.5 $low 45.5 $high
}
foreach kind $gate_lines {
    lassign [gate_line $kind] low high
    rect m3 -52.0 $low 52.0 $high
}

# drain spines from the common-gate channels up to the steering buses
lassign $drain_spine inner outer
lassign [steer_bus xp] low_p high_p
lassign [steer_bus xn] low_n high_n
rect m4 -$outer [lindex [bus_range 0 d] 0] -$inner $high_p
rect m4 $inner [lindex [bus_range 1 d] 0] $outer $high_n
rect via3 [expr {-$outer + 0.3}] [expr {$low_p + 0.2}] [expr {-$inner - 0.3}] [expr {$high_p - 0.2}]
rect via3 [expr {$inner + 0.3}] [expr {$low_n + 0.2}] [expr {$outer - 0.3}] [expr {$high_n - 0.2}]
for {set c 0} {$c <= $rows} {incr c} {
    lassign [bus_range $c d] low high
    set side [expr {$c % 2 ? 1 : -1}]
    rect via3 [expr {$side * ($outer - 0.3)}] [expr {$low + 0.2}] [expr {$side * ($inner + 0.3)}] [expr {$high - 0.2}]
}

# cascodes, mirrored, sources down to their own buses and drains up to the tank
set casc_fingers 40
fet casc_p -$casc_x $casc_y 2.5 0.15 $casc_fingers
fet casc_n $casc_x $casc_y 2.5 0.15 $casc_fingers
set span [expr {$casc_fingers * 0.24}]
foreach side {-1 1} {
    set cx [expr {$side * $casc_x}]
    for {set s 0} {$s <= $casc_fingers} {incr s} {
        set x [expr {$cx - $span + 0.48 * $s}]
        if {$s % 2} {
            via1 [expr {$x - 0.13}] [expr {$casc_y + 0.25}] [expr {$x + 0.13}] [expr {$casc_y + 1.15}]
            rect m2 [expr {$x - 0.13}] [expr {$casc_y + 0.2}] [expr {$x + 0.13}] [expr {$casc_y + 3.45}]
            rect via2 [expr {$x - 0.14}] [expr {$casc_y + 2.45}] [expr {$x + 0.14}] [expr {$casc_y + 3.35}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$casc_y - 1.15}] [expr {$x + 0.13}] [expr {$casc_y - 0.25}]
            rect m2 [expr {$x - 0.13}] [expr {$casc_y - 0.2}] [expr {$x + 0.13}] [expr {$casc_y - 3.45}]
            rect via2 [expr {$x - 0.14}] [expr {$casc_y - 3.35}] [expr {$x + 0.14}] [expr {$casc_y - 2.45}]
        }
    }
}
set casc_outer [expr {$casc_x + $span + 0.2}]
set casc_inner [expr {$casc_x - $span - 0.2}]
pair m3 $casc_inner [expr {$casc_y + 2.3}] $casc_outer [expr {$casc_y + 3.5}]
pair m3 $casc_inner [expr {$casc_y - 3.5}] $casc_outer [expr {$casc_y - 2.3}]
foreach side {-1 1} {
    rect m1 [expr {-$casc_outer - 0.8}] [expr {$casc_y + $side * 1.41}] [expr {$casc_outer + 0.8}] [expr {$casc_y + $side * 1.77}]
}
pair m1 [expr {$casc_outer + 0.1}] [expr {$casc_y - 1.77}] [expr {$casc_outer + 0.8}] [expr {$casc_y + 1.77}]
ring [expr {-$casc_outer - 1.8}] [expr {$casc_y - 2.6}] [expr {$casc_outer + 1.8}] [expr {$casc_y + 2.6}]

# cascode source buses down to the steering buses on met4
foreach x {4.5 19.5} {
    foreach side {-1 1} net {cp cn} {
        lassign [steer_bus $net] low high
        set a [expr {$side * ($x - 1.0)}]
        set b [expr {$side * ($x + 1.0)}]
        rect m4 $a [expr {$low + 0.1}] $b [expr {$casc_y - 2.4}]
        rect via3 [expr {$a + $side * 0.2}] [expr {$low + 0.2}] [expr {$b - $side * 0.2}] [expr {$high - 0.2}]
        rect via3 [expr {$a + $side * 0.2}] [expr {$casc_y - 3.3}] [expr {$b - $side * 0.2}] [expr {$casc_y - 2.5}]
    }
}

# rings joined on met1
pair m1 48.3 [expr {$cg_top - 0.6}] 48.8 [expr {$steer_y - 3.95}]
pair m1 [expr {$casc_outer + 1.2}] [expr {$steer_y + 3.95}] [expr {$casc_outer + 1.8}] [expr {$casc_y - 2.6}]

# cascode gates to vbcas, out to the decoupling on met3 and met4
pair via1 [expr {$casc_outer + 0.2}] [expr {$casc_y + 0.3}] [expr {$casc_outer + 0.7}] [expr {$casc_y + 0.9}]
pair m2 [expr {$casc_outer + 0.1}] [expr {$casc_y - 1.0}] [expr {$casc_outer + 0.8}] [expr {$casc_y + 1.0}]
pair via2 [expr {$casc_outer + 0.2}] [expr {$casc_y - 0.9}] [expr {$casc_outer + 0.7}] [expr {$casc_y - 0.3}]
pair m3 [expr {$casc_outer + 0.1}] [expr {$casc_y - 0.9}] 52.0 [expr {$casc_y - 0.1}]

# decoupling: two 25 um units a side, bottom plates on met3 to vss, top
# plates through via4 to a met5 bridge
proc decap {name y} {
    global mim_x mim_half
    set cx [expr {$mim_x + $mim_half}]
    foreach side {-1 1} tag {l r} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$tag w 25 l 25 nx 2 ny 1
        put ${name}_$tag [expr {$side * $cx}] $y [expr {$side < 0}]
    }
    pair m3 [expr {$cx - 0.7}] [expr {$y - 12.7}] [expr {$cx + 0.7}] [expr {$y + 12.7}]
}

proc bridge {y height from} {
    global mim_x mim_half
    set centre [expr {$mim_x + $mim_half}]
    set half [expr {$height / 2.0}]
    foreach {a b} {-27.06 -2.46 1.0 25.6} {
        pair via4 [expr {$centre + $a + 1.5}] [expr {$y - $half + 0.4}] [expr {$centre + $b - 1.5}] [expr {$y + $half - 0.4}]
    }
    pair m5 $from [expr {$y - $half}] [expr {$centre + 25.6}] [expr {$y + $half}]
}

proc vss_tab {y x1} {
    global mim_x
    pair m1 $x1 [expr {$y - 2.0}] [expr {$x1 + 2.0}] [expr {$y + 2.0}]
    pair via1 [expr {$x1 + 0.3}] [expr {$y - 1.8}] [expr {$x1 + 1.7}] [expr {$y - 0.4}]
    pair m2 $x1 [expr {$y - 2.0}] [expr {$x1 + 2.0}] [expr {$y + 2.0}]
    pair via2 [expr {$x1 + 0.3}] [expr {$y + 0.4}] [expr {$x1 + 1.7}] [expr {$y + 1.8}]
    pair m3 $x1 [expr {$y - 2.0}] [expr {$mim_x + 0.6}] [expr {$y + 2.0}]
}

# vbcg beside the common-gate rows
decap vbcg $vbcg_y
pair via4 [expr {[lindex $strap_x 0] + 0.5}] [expr {$vbcg_y - 9.6}] [expr {[lindex $strap_x 1] - 0.5}] [expr {$vbcg_y + 9.6}]
bridge $vbcg_y 20.0 [lindex $strap_x 0]
vss_tab 21.0 $ring_x

# vbst beside the steering row, from the end of its gate line
set vbst_y 77.0
decap vbst $vbst_y
lassign [gate_line on] low high
set line_y [expr {($low + $high) / 2.0}]
pair via3 50.2 [expr {$low + 0.1}] 51.8 [expr {$high - 0.1}]
pair m4 50.0 [expr {$line_y - 0.8}] 52.0 [expr {$line_y + 0.8}]
pair via4 50.4 [expr {$line_y - 0.6}] 51.6 [expr {$line_y + 0.6}]
bridge $line_y 4.0 49.6
pair m1 48.3 78.0 50.3 81.0
vss_tab 79.5 48.8

# vbcas beside the cascodes
set vbcas_y 104.0
decap vbcas $vbcas_y
pair via3 50.2 [expr {$casc_y - 0.8}] 51.8 [expr {$casc_y - 0.2}]
pair m4 50.0 [expr {$casc_y - 1.0}] 52.0 [expr {$vbcas_y + 0.8}]
pair via4 50.4 [expr {$vbcas_y - 0.6}] 51.6 [expr {$vbcas_y + 0.6}]
bridge $vbcas_y 4.0 49.6
pair m1 [expr {$casc_outer + 1.8}] [expr {$casc_y + 1.0}] 50.3 [expr {$casc_y + 2.6}]
vss_tab [expr {$casc_y + 3.0}] 50.3

# ports and inner nets
label_at rf_inp m5 [expr {-([lindex $source_spine 0] + [lindex $source_spine 1]) / 2.0}] [expr {$pin_y + 0.5}]
label_at rf_inn m5 [expr {([lindex $source_spine 0] + [lindex $source_spine 1]) / 2.0}] [expr {$pin_y + 0.5}]
label_at out_p m3 [expr {-$casc_x}] [expr {$casc_y + 2.9}]
label_at out_n m3 $casc_x [expr {$casc_y + 2.9}]
label_at vbcg m4 [expr {-([lindex $strap_x 0] + [lindex $strap_x 1]) / 2.0}] [expr {[row_y 0] + 0.6}]
label_at vbcas m3 -51.0 [expr {$casc_y - 0.5}]
foreach kind $gate_lines name $gate_names {
    lassign [gate_line $kind] low high
    label_at $name m3 -51.0 [expr {($low + $high) / 2.0}]
}
lassign [steer_bus vdd] low high
label_at vdd m3 -45.0 [expr {($low + $high) / 2.0}]
label_at vss m1 [expr {-$ring_x - 0.3}] [expr {$cg_bottom + 0.3}]
foreach net {xp xn cp cn} {
    lassign [steer_bus $net] low high
    label_at $net m3 -44.0 [expr {($low + $high) / 2.0}] 0
}

gds write $gds_path
quit -noprompt
