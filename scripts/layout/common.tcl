# ---------------------------------------------------------------------------
# common.tcl  drawing helpers shared by the cell scripts
# ---------------------------------------------------------------------------
# Coordinates are in um and must fall on the 5 nm grid.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 with its 0.03 um overhang, metal1 along y and metal2 along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via2 with square metal2 and metal3 pads, for the long enclosure rules
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# via3 and via4 at their Magic sizes, with pads on both metals
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make
}

# The generated cell is renamed, so its name does not change between runs
proc device {name generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$args
    set generated [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $generated $name
    return $name
}

# getcell only warns about a missing cell, so the check is made here
proc place {cell name x y} {
    if {[cellname list exists $cell] == 0} {
        error "no cell $cell to place"
    }
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc finish {cell children} {
    select top cell
    save $cell
    foreach child $children {
        writeall force $child
    }
    gds write $cell.gds
}
