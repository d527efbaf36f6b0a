source layout/common.tcl
set gds_path [gds_path tune_array]

# unit grid
set pitch_x 12.76
set pitch_y 11.3
set unit_w 11.56
set unit_h 10.1
set channel 7.4

# bits by column from the bottom row, -1 for the shorted dummy
set full_bits {7 6 7 5 7 6 7}
set centre_left {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}
set centre_right [lreplace [lreverse $centre_left] 7 7 -1]
set track_bits {1 3 4 2 0}

# buses under the array
set bus_width {7 3.0 6 3.0 5 2.0 4 1.6 3 1.2 2 1.2 1 1.2 0 1.2}
set row_y -34.5
set gate_top [expr {$row_y - 10.5}]

# switch fingers, two a unit
set finger 11.0
set reach [expr {$finger / 2.0}]

# switch cells outwards from the centre, bit and fingers
set switches {0 2 1 4 2 8 3 16 4 32 5 64 6 64 6 64 7 64 7 64 7 64 7 64}

proc column_x {k} {
    global pitch_x channel
    expr {$k * $pitch_x + ($k >= 9 ? $channel : 0)}
}

proc row_y {j} {
    global pitch_y
    expr {$j * $pitch_y}
}

# paint in unit coordinates, flipped for the mirrored right-hand columns
proc unit_rect {layer k j x1 y1 x2 y2} {
    global unit_w
    set x0 [column_x $k]
    set y0 [row_y $j]
    if {$k >= 9} {
        set a [expr {$x0 + $unit_w - $x2}]
        set b [expr {$x0 + $unit_w - $x1}]
    } else {
        set a [expr {$x0 + $x1}]
        set b [expr {$x0 + $x2}]
    }
    rect $layer $a [expr {$y0 + $y1}] $b [expr {$y0 + $y2}]
}

proc unit_cap_x {k} {
    global unit_w
    if {$k >= 9} {
        return [expr {[column_x $k] + $unit_w - 5.05}]
    }
    expr {[column_x $k] + 5.05}
}

proc place_unit {k j} {
    box [format %.3fum [column_x $k]] [format %.3fum [row_y $j]] \
        [format %.3fum [column_x $k]] [format %.3fum [row_y $j]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${k}_$j w 9.7 l 9.7
    if {$k >= 9} {
        select cell unit_${k}_$j
        sideways
    }
    select clear
}

proc track_x {bit} {
    global track_bits unit_w
    set t [lsearch $track_bits $bit]
    expr {[column_x 8] + $unit_w + 1.1 + 1.6 * $t}
}

proc bus_range {bit} {
    global bus_width
    set top -3.0
    foreach {b w} $bus_width {
        if {$b == $bit} {
            return [list [expr {$top - $w}] $top]
        }
        set top [expr {$top - $w - 1.0}]
    }
}

proc reach {bit x} {
    global bus_reach
    lappend bus_reach($bit) $x
}

proc bus_via {via bit x1 x2} {
    lassign [bus_range $bit] bottom top
    rect $via $x1 [expr {$bottom + 0.15}] $x2 [expr {$top - 0.15}]
    reach $bit $x1
    reach $bit $x2
}

proc gate_range {bit} {
    global gate_top
    set top [expr {$gate_top - 2.0 * $bit}]
    list [expr {$top - 1.0}] $top
}

load tune_half

# units and dummy ring
for {set k 0} {$k < 18} {incr k} {
    for {set j 0} {$j < 18} {incr j} {
        place_unit $k $j
        if {$k == 0 || $k == 17 || $j == 0 || $j == 17} {
            unit_rect m4 $k $j 9.6 4.4 11.2 5.7
        } else {
            unit_rect via4 $k $j 4.45 4.45 5.65 5.65
        }
    }
}
for {set k 0} {$k < 17} {incr k} {
    foreach j {0 17} {
        if {$j == 0 && $k == 8} continue
        rect m3 [expr {[column_x $k] + $unit_w}] [row_y $j] [column_x [expr {$k + 1}]] [expr {[row_y $j] + $unit_h}]
    }
}
for {set j 0} {$j < 17} {incr j} {
    foreach k {0 17} {
        rect m3 [column_x $k] [expr {[row_y $j] + $unit_h}] [expr {[column_x $k] + $unit_w}] [row_y [expr {$j + 1}]]
    }
}

# top plates to met5
set bar_y [expr {[row_y 17] + $unit_h + 1.0}]
for {set k 1} {$k < 17} {incr k} {
    set x [unit_cap_x $k]
    rect m5 [expr {$x - 1.0}] [expr {[row_y 1] + 4.0}] [expr {$x + 1.0}] [expr {$bar_y + 4.0}]
}
rect m5 [expr {[unit_cap_x 1] - 1.0}] $bar_y [expr {[unit_cap_x 16] + 1.0}] [expr {$bar_y + 4.0}]

# whole columns
# the exit tab sits on the contact side to keep 1.34 um from the capm of the
# dummy below and of the next column
for {set k 1} {$k < 17} {incr k} {
    if {$k == 8 || $k == 9} continue
    set bit [lindex $full_bits [expr {$k < 9 ? $k - 1 : 16 - $k}]]
    for {set j 1} {$j < 16} {incr j} {
        unit_rect m3 $k $j 0 $unit_h $unit_w $pitch_y
    }
    unit_rect m3 $k 1 11.0 -0.6 11.62 0
    unit_rect via2 $k 1 11.11 -0.5 11.51 -0.1
    lassign [bus_range $bit] bottom top
    unit_rect m2 $k 1 10.3 [expr {$bottom - [row_y 1]}] 12.3 -0.05
    if {$k < 9} {
        bus_via via2 $bit [expr {[column_x $k] + 10.5}] [expr {[column_x $k] + 12.1}]
    } else {
        bus_via via2 $bit [expr {[column_x $k] - 0.54}] [expr {[column_x $k] + 1.06}]
    }
}

# centre columns to the channel tracks
set track_top [dict create]
foreach k {8 9} bits [list $centre_left $centre_right] {
    for {set r 0} {$r < 16} {incr r} {
        set j [expr {$r + 1}]
        set bit [lindex $bits $r]
        if {$bit < 0} {
            unit_rect m4 $k $j 9.6 4.4 11.2 5.7
            continue
        }
        set x [track_x $bit]
        if {$k == 8} {
            set y [expr {[row_y $j] + 7.0}]
            rect m4 [expr {[column_x 8] + 11.06}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
        } else {
            set y [expr {[row_y $j] + 3.1}]
            rect m4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {[column_x 9] + 0.5}] [expr {$y + 0.4}]
        }
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {![dict exists $track_top $bit] || [dict get $track_top $bit] < $y} {
            dict set track_top $bit $y
        }
    }
}
foreach bit $track_bits {
    set x [track_x $bit]
    lassign [bus_range $bit] bottom top
    rect m3 [expr {$x - 0.5}] -1.95 [expr {$x + 0.5}] [expr {[dict get $track_top $bit] + 0.5}]
    rect via2 [expr {$x - 0.25}] -1.9 [expr {$x + 0.25}] -1.4
    rect m2 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] -1.35
    bus_via via2 $bit [expr {$x - 0.3}] [expr {$x + 0.3}]
}

# hold resistors
set res_x [expr {[column_x 17] + $unit_w + 1.5 + 3.855}]
set res_y 109.355
box [format %.3fum [expr {$res_x - 3.645}]] [format %.3fum [expr {$res_y - 110.145}]] \
    [format %.3fum [expr {$res_x - 3.645}]] [format %.3fum [expr {$res_y - 110.145}]]
# bits 6 and 7 have two and four holds in parallel, so that their plates recover as fast as bit 5's
set hold_bits {0 1 2 3 4 5 6 6 7 7 7 7}
set hold_span [expr {0.83 * ([llength $hold_bits] - 8)}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 hold w 0.35 l 215 nx [llength $hold_bits]
select clear
set centre_x [expr {$res_x + $hold_span + 3.855 + 0.6}]
set index 0
foreach bit $hold_bits {
    set x [expr {$res_x - 2.905 + 0.83 * $index}]
    incr index
    lassign [bus_range $bit] bottom top
    rect via1 [expr {$x - 0.13}] [expr {$res_y - 109.4}] [expr {$x + 0.13}] [expr {$res_y - 107.6}]
    rect m2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$res_y - 107.55}]
    bus_via via2 $bit [expr {$x - 0.15}] [expr {$x + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$res_y + 107.6}] [expr {$x + 0.13}] [expr {$res_y + 109.4}]
}
rect m2 [expr {$res_x - 3.205}] [expr {$res_y + 107.5}] $centre_x [expr {$res_y + 109.5}]

# resistor ring to the source band
set ring [expr {$res_x + $hold_span + 3.645}]
rect mcon [expr {$ring - 0.085}] [expr {$res_y - 100.0}] [expr {$ring + 0.085}] [expr {$res_y - 98.0}]
rect m1 [expr {$ring - 0.165}] [expr {$res_y - 100.1}] [expr {$ring + 0.165}] [expr {$res_y - 97.9}]
rect via1 [expr {$ring - 0.13}] [expr {$res_y - 100.0}] [expr {$ring + 0.13}] [expr {$res_y - 98.0}]
rect m2 [expr {$ring - 0.2}] [expr {$res_y - 100.1}] $centre_x [expr {$res_y - 97.9}]
rect m2 [expr {$centre_x - 0.5}] [expr {$row_y - 0.42}] $centre_x [expr {$res_y - 97.9}]

# switch row
set right [expr {$centre_x - 0.6}]
set outer 0
foreach {bit nf} $switches {
    set half [expr {$nf * 0.24}]
    set cx [expr {$right - $half - 0.78}]
    set cy $row_y
    box [format %.3fum [expr {$cx - $half - 0.57}]] [format %.3fum [expr {$cy - $reach - 0.785}]] \
        [format %.3fum [expr {$cx - $half - 0.57}]] [format %.3fum [expr {$cy - $reach - 0.785}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 switch_${bit}_[expr {int($cx)}] w $finger l 0.15 nf $nf guard 1
    select clear
    set x0 [expr {$cx - $half}]
    set x1 [expr {$cx + $half}]

    # drains up, sources down
    for {set s 0} {$s <= $nf} {incr s} {
        set x [expr {$x0 + 0.48 * $s}]
        if {$s % 2} {
            rect via1 [expr {$x - 0.13}] [expr {$cy + 0.5}] [expr {$x + 0.13}] [expr {$cy + $reach - 0.5}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$cy - $reach + 0.5}] [expr {$x + 0.13}] [expr {$cy - 0.5}]
        }
    }
    rect m2 $x0 [expr {$cy + 0.42}] $x1 [expr {$cy + $reach - 0.42}]

    # poly contacts alternate ends at this length, so both gate bars are joined
    foreach side {-1 1} {
        rect m1 [expr {$x0 - 0.1}] [expr {$cy + $side * ($reach + 0.16)}] [expr {$x1 + 0.1}] [expr {$cy + $side * ($reach + 0.52)}]
        rect via1 $x0 [expr {$cy + $side * ($reach + 0.21)}] $x1 [expr {$cy + $side * ($reach + 0.47)}]
        rect m2 [expr {$x0 - 1.3}] [expr {$cy + $side * ($reach + 0.13)}] [expr {$x1 + 0.1}] [expr {$cy + $side * ($reach + 0.55)}]
        rect m3 [expr {$x0 - 1.25}] [expr {$cy + $side * ($reach + 0.15)}] [expr {$x0 - 0.75}] [expr {$cy + $side * ($reach + 0.53)}]
        rect via2 [expr {$x0 - 1.2}] [expr {$cy + $side * ($reach + 0.20)}] [expr {$x0 - 0.8}] [expr {$cy + $side * ($reach + 0.48)}]
    }
    rect m3 [expr {$x0 - 1.25}] [expr {$cy - $reach - 0.3}] [expr {$x0 - 0.75}] [expr {$cy + $reach + 0.3}]
    lassign [gate_range $bit] bottom top
    rect m2 [expr {$x0 - 1.2}] $bottom [expr {$x0 - 0.8}] [expr {$cy - $reach - 0.2}]
    rect via2 [expr {$x0 - 1.2}] [expr {$bottom + 0.3}] [expr {$x0 - 0.8}] [expr {$top - 0.3}]

    # ring taps to the source band
    foreach ring [list [expr {$x0 - 0.57}] [expr {$x1 + 0.57}]] {
        rect mcon [expr {$ring - 0.085}] [expr {$cy - $reach + 0.7}] [expr {$ring + 0.085}] [expr {$cy - 0.7}]
        rect m1 [expr {$ring - 0.16}] [expr {$cy - $reach + 0.6}] [expr {$ring + 0.16}] [expr {$cy - 0.6}]
        rect via1 [expr {$ring - 0.13}] [expr {$cy - $reach + 0.7}] [expr {$ring + 0.13}] [expr {$cy - 0.7}]
    }

    # drain risers
    set count [expr {max(1, int($nf * 0.48 / 8.0))}]
    lassign [bus_range $bit] bottom top
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$cx + ($i - ($count - 1) / 2.0) * $nf * 0.48 / $count}]
        rect m3 [expr {$x - 0.3}] [expr {$cy + 0.9}] [expr {$x + 0.3}] [expr {$cy + 2.8}]
        rect via2 [expr {$x - 0.2}] [expr {$cy + 1.0}] [expr {$x + 0.2}] [expr {$cy + 1.4}]
        rect via3 [expr {$x - 0.2}] [expr {$cy + 2.2}] [expr {$x + 0.2}] [expr {$cy + 2.6}]
        rect m4 [expr {$x - 0.5}] [expr {$cy + 2.1}] [expr {$x + 0.5}] $top
        bus_via via3 $bit [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
    set outer [expr {$cx - $half - 0.78}]
    set right [expr {$outer - 1.4}]
}

# source band and ring link
set link [expr {$outer - 3.0}]
rect m2 $link [expr {$row_y - $reach + 0.42}] $centre_x [expr {$row_y - 0.42}]
rect m2 $link [expr {$row_y - $reach + 0.42}] [expr {$link + 1.5}] 5.5
rect m2 $link 4.0 -0.5 5.5
rect m3 -1.5 3.5 0 6.5
rect via2 -1.3 4.3 -0.6 5.2

# buses and gate lines
foreach {bit width} $bus_width {
    lassign [bus_range $bit] bottom top
    set xs [lsort -real $bus_reach($bit)]
    rect m3 [expr {[lindex $xs 0] - 0.5}] $bottom [expr {[lindex $xs end] + 0.5}] $top
}
for {set bit 0} {$bit < 8} {incr bit} {
    lassign [gate_range $bit] bottom top
    rect m3 [expr {$outer - 1.5}] $bottom $centre_x $top
}

# both halves
# magic refuses a second instance on the origin of the first, so the n half is
# placed at its mirrored origin and flipped in place
select top cell
lassign [box values] half_left bottom half_right top
load tune_array
box 0 0 0 0
getcell tune_half child 0 0 parent 0 0
set flip_origin [expr {2.0 * $centre_x - $half_left - $half_right}]
box 0 0 0 0
getcell tune_half child 0 0 parent [format %.3fum $flip_origin] 0
sideways
select clear

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.5}]] [format %.3fum [expr {$y - 0.5}]] \
        [format %.3fum [expr {$x + 0.5}]] [format %.3fum [expr {$y + 0.5}]]
    paint $layer
    label $name c $layer
    port make
}

set mirror [expr {2.0 * $centre_x}]
pin out_p m5 [unit_cap_x 1] [expr {$bar_y + 2.0}]
pin out_n m5 [expr {$mirror - [unit_cap_x 1]}] [expr {$bar_y + 2.0}]
for {set bit 0} {$bit < 8} {incr bit} {
    lassign [gate_range $bit] bottom top
    pin b$bit m3 [expr {$outer - 0.5}] [expr {($bottom + $top) / 2.0}]
}
pin vmid m2 $centre_x [expr {$res_y + 108.5}]
pin vss m2 $centre_x [expr {$row_y - 3.75}]

gds write $gds_path
quit -noprompt
