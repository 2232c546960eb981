# ---------------------------------------------------------------------------
# tanrota_rstring.tcl  interdigitated string and tapped trim row
# ---------------------------------------------------------------------------
# The 128 units of R1 (r), R2a (a), R2b (b) and the R3 base (c) stand in one
# row between two dummies. The row is a mirror image about its centre except
# for one unit of each resistor, whose counts are odd; those four sit at the
# four middle places, so every centroid lies within 0.05 of a pitch of the
# centre. Each resistor is wired as one chain taken left to right, entering
# its first unit at the top; links alternate between the top and bottom
# heads, so that each chain has one track of its own on either side. R1 is
# one chain of 33 whose nodes after units 11 and 22 are E8 and B, which makes
# its three parallel strings of 11.

set string_order [split "abrcabrcabrcabrabrcabrcabrabcrabrcabrabcrabcrabrcabrabcrabcrabarcbbarcbarcbarbacrbarcbarcbarbacrbarcbarbacrbacrbarbacrbacrbacrba" ""]

# main row
set pitch    3.33
set row_x    4.0
set row_y    24.8
set head_in  8.6
set head_out 10.2

# tracks, nearest the row first
set top_tracks    {r a b c T0 B A}
set bottom_tracks {r a b c E8 VSS}

# trim row and its taps, at the tree's pitch
set tap_pitch 6.2
set tap_x     10.0
set trim_y    5.0
set strip_y   9.1

proc track_y {side index} {
    if {$side eq "top"} {
        return [expr {$::row_y + 11.0 + 0.7 * $index}]
    }
    return [expr {$::row_y - 11.0 - 0.7 * $index}]
}

proc unit_x {position} {
    return [expr {$::row_x + $::pitch * $position}]
}

proc turned {cell name x y} {
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    identify $name
}

proc segment {y x0 x1} {
    set low  [expr {min($x0, $x1) - 0.16}]
    set high [expr {max($x0, $x1) + 0.16}]
    rect metal2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}

# metal1 from a unit's head to a track, with its via
proc stub {x side track} {
    if {$side eq "top"} {
        set names $::top_tracks
        set head [expr {$::row_y + $::head_in}]
    } else {
        set names $::bottom_tracks
        set head [expr {$::row_y - $::head_in}]
    }
    set y [track_y $side [lsearch -exact $names $track]]
    rect metal1 [expr {$x - 0.15}] [expr {min($head, $y)}] [expr {$x + 0.15}] [expr {max($head, $y)}]
    via1 $x $y
    return $y
}

# via2 with its pads, and via1 below it for metal1
proc via_stack {x y {from metal2}} {
    if {$from eq "metal1"} {
        via1 $x $y
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

proc draw_rstring {} {
    load tanrota_rstring -silent
    device tanrota_rstring_unit sky130_fd_pr__res_xhigh_po_2p85 w 2.85 l 16.59 guard 0
    device tanrota_rstring_trim sky130_fd_pr__res_xhigh_po_5p73 w 5.73 l 1.12 guard 0

    # main row, dummies at both ends
    set order [concat D $::string_order D]
    set last [expr {[llength $order] - 1}]
    set position 0
    foreach unit $order {
        place tanrota_rstring_unit u$position [unit_x $position] $::row_y
        if {$unit ne "D"} {
            lappend members($unit) [unit_x $position]
        }
        incr position
    }

    # chains
    # first and last nodes of each chain, and R1's nodes after units 11 and 22
    array set start {r B a A b B c T0}
    array set end   {r E8 a VSS b VSS c VSS}
    foreach unit {r a b c} {
        set xs $members($unit)
        set count [llength $xs]
        set first [lindex $xs 0]
        lappend terminals($start($unit)) [list $first [stub $first top $start($unit)]]
        for {set index 0} {$index < $count} {incr index} {
            set x [lindex $xs $index]
            set side [expr {$index % 2 == 0 ? "bottom" : "top"}]
            if {$index == $count - 1} {
                lappend terminals($end($unit)) [list $x [stub $x $side $end($unit)]]
                continue
            }
            set next [lindex $xs [expr {$index + 1}]]
            set net $unit
            if {$unit eq "r" && $index == 10} {set net E8}
            if {$unit eq "r" && $index == 21} {set net B}
            if {$net eq $unit} {
                segment [stub $x $side $unit] $x $next
                stub $next $side $unit
            } else {
                lappend terminals($net) [list $x [stub $x $side $net]]
                lappend terminals($net) [list $next [stub $next $side $net]]
            }
        }
    }

    # dummies, top head to bottom head on the outside and down to VSS
    foreach position [list 0 $last] side {-1 1} {
        set x [unit_x $position]
        set outer [expr {$x + $side * 2.35}]
        set inner [expr {$x + $side * 1.0}]
        rect metal1 [expr {min($outer, $inner) - 0.25}] [expr {$::row_y - $::head_out}] \
                    [expr {max($outer, $inner) + 0.25}] [expr {$::row_y - $::head_in}]
        rect metal1 [expr {min($outer, $inner) - 0.25}] [expr {$::row_y + $::head_in}] \
                    [expr {max($outer, $inner) + 0.25}] [expr {$::row_y + $::head_out}]
        rect metal1 [expr {$outer - 0.25}] [expr {$::row_y - $::head_out}] [expr {$outer + 0.25}] [expr {$::row_y + $::head_out}]
        set y [stub $x bottom VSS]
        rect metal1 [expr {$x - 0.15}] $::strip_y [expr {$x + 0.15}] $y
        lappend terminals(VSS) [list $x $y]
    }

    # terminal tracks, drawn over the vias that land on them, out to the left edge
    foreach net {A B E8 VSS} {
        set y [lindex $terminals($net) 0 1]
        set xs {}
        foreach tap $terminals($net) {
            lappend xs [lindex $tap 0]
        }
        rect metal2 0 [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.15}]
    }

    # substrate tap strip, tied to VSS
    set right [expr {[unit_x $last] + 3.0}]
    foreach layer {psubdiff locali metal1} {
        rect $layer 1.5 [expr {$::strip_y - 0.205}] $right [expr {$::strip_y + 0.205}]
    }
    foreach layer {psubdiffcont viali} {
        rect $layer 1.8 [expr {$::strip_y - 0.085}] [expr {$right - 0.3}] [expr {$::strip_y + 0.085}]
    }

    # trim row, TOP at the right end, dummies at both ends
    for {set k -1} {$k <= 64} {incr k} {
        set x [expr {$::tap_x + $::tap_pitch * ($k + 0.5)}]
        turned tanrota_rstring_trim trim[expr {$k + 1}] $x $::trim_y
    }

    # junctions T0 to T63 and TOP, each with its stub to the bottom edge
    for {set k 0} {$k <= 64} {incr k} {
        set x [expr {$::tap_x + $::tap_pitch * $k}]
        set low  [expr {$k == 0 ? $x - 0.2 : $x - 0.9}]
        set high [expr {$k == 64 ? $x + 0.2 : $x + 0.9}]
        rect metal1 $low [expr {$::trim_y - 2.845}] $high [expr {$::trim_y + 2.845}]
        rect metal1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $::trim_y
        set name [expr {$k == 64 ? "TOP" : "T$k"}]
        pin $name metal1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }

    # trim dummies up to the tap strip
    foreach k {-1 64} {
        set x [expr {$::tap_x + $::tap_pitch * ($k + 0.5)}]
        foreach side {-1 1} {
            set near [expr {$x + $side * 1.0}]
            set far  [expr {$x + $side * 2.0}]
            rect metal1 [expr {min($near, $far)}] $::trim_y [expr {max($near, $far)}] $::strip_y
        }
    }

    # T0 from its top track down to the trim row on metal3
    set y [lindex $terminals(T0) 0 1]
    set x [expr {$::tap_x + 0.5}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {[lindex $terminals(T0) 0 0] + 0.16}] [expr {$y + 0.15}]
    via_stack $x $y
    via_stack $x $::trim_y metal1
    rect metal3 [expr {$x - 0.2}] $::trim_y [expr {$x + 0.2}] $y

    # ports on the left edge
    foreach net {A B E8 VSS} {
        set y [lindex $terminals($net) 0 1]
        pin $net metal2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }

    finish tanrota_rstring {tanrota_rstring_unit tanrota_rstring_trim}
}

draw_rstring
