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

proc via34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# substrate (psub) or well (nsub) tap of any extent, up to metal1, with its
# contact rectangle
proc tap_rect {kind x0 y0 x1 y1 cx0 cy0 cx1 cy1} {
    foreach layer [list ${kind}diff locali metal1] {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer [list ${kind}diffcont viali] {
        rect $layer $cx0 $cy0 $cx1 $cy1
    }
}

# substrate (psub) or well (nsub) tap strip, 0.41 um high, up to metal1
proc tap {kind x0 y0 x1} {
    set y1 [expr {$y0 + 0.41}]
    tap_rect $kind $x0 $y0 $x1 $y1 [expr {$x0 + 0.3}] [expr {$y0 + 0.12}] [expr {$x1 - 0.3}] [expr {$y1 - 0.12}]
}

proc stub {net x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
    via1 $x $y1
    lappend ::span($net,$y1) $x
}

proc trunk {net x ys} {
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via2_pad $x $y
        lappend ::span($net,$y) $x
    }
}

proc tracks {} {
    foreach key [array names ::span] {
        set y [lindex [split $key ,] end]
        set xs [lsort -real $::span($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
    array unset ::span
}

# A generated MOS (guard 0) with its gate contact on one side, t or b. The
# generator moves the diffusion 0.155 um away from that side. Source and drain
# stubs leave on the other side; terminals are {net track_y}, the gate's
# {net track_y x_offset}, and an empty track leaves the terminal unwired.
# A dummy has its gate joined to its left strip.
proc mos {cell name x y l w side left right gate} {
    place $cell $name $x $y
    set half [expr {$l / 2.0}]
    set xl [expr {$x - $half - 0.145}]
    set xr [expr {$x + $half + 0.145}]
    if {$side eq "t"} {
        set edge [expr {$y - $w / 2.0 - 0.155}]
        set inner [expr {$edge + 0.1}]
        set bar [expr {$y + $w / 2.0 + 0.12}]
        set join [list [expr {$y + $w / 2.0 - 0.455}] [expr {$bar + 0.115}]]
    } else {
        set edge [expr {$y + $w / 2.0 + 0.155}]
        set inner [expr {$edge - 0.1}]
        set bar [expr {$y - $w / 2.0 - 0.12}]
        set join [list [expr {$bar - 0.115}] [expr {$y - $w / 2.0 + 0.455}]]
    }
    foreach terminal [list $left $right] sx [list $xl $xr] {
        lassign $terminal net track
        if {$track ne ""} {
            stub $net $sx $inner $track
        }
    }
    lassign $gate net track offset
    if {$net eq "dummy"} {
        rect metal1 [expr {$xl - 0.115}] [lindex $join 0] [expr {$x - $half + 0.3}] [lindex $join 1]
    } elseif {$track ne ""} {
        stub $net [expr {$x + $offset}] $bar $track
    }
    return [list $xl $xr $edge $bar]
}
