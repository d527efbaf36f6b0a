# shared by the layout scripts, which make runs from the project's root

proc gds_path {cell} {
    set path build/gds/$cell.gds
    file mkdir [file dirname $path]
    return $path
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

units microns
snap internal
