# ---------------------------------------------------------------------------
# tanrota_rstring.tcl  interdigitated string and tapped trim row
# ---------------------------------------------------------------------------
# The 26 units of R1 (p, s, q), R2a (a), R2b (b) and the R3 base (c) stand in
# one row between two dummies. R1's units weigh by their share of its power
# (p 5/33, s 12/55, q 3/55), and with that weighting every first moment lies
# within 0.13 of a pitch of the others and every second moment within 0.3%.
# The counts are odd, so no order puts the centroids exactly on the centre.
# The chains of R2a, R2b and the base are taken left to right, entering their
# first unit at the top, with links alternating between the bottom and the
# top heads, so that each chain has one track of its own on either side.

set string_order [split "acbpbpacbsaqabqcabcsabcbap" ""]

# main row
set pitch    3.33
set row_x    14.0
set row_y    58.11
set head_in  41.91
set head_out 43.51

# tracks, nearest the row first
set top_tracks    {a b c N M B A T0}
set bottom_tracks {a b c M E8 VSS}

# trim row and its taps, at the tree's pitch
set tap_pitch 6.2
set tap_x     10.0
set trim_y    5.0
set strip_y   9.1

proc track_y {side index} {
    set offset [expr {$::head_out + 0.8 + 0.7 * $index}]
    if {$side eq "top"} {
        return [expr {$::row_y + $offset}]
    }
    return [expr {$::row_y - $offset}]
}

proc unit_x {position} {
    return [expr {$::row_x + $::pitch * $position}]
}

proc turned {cell name x y} {
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    identify $name
}

# metal1 from a unit's head to its net's track, with its via
proc stub {x side net} {
    if {$side eq "top"} {
        set names $::top_tracks
        set head [expr {$::row_y + $::head_in}]
    } else {
        set names $::bottom_tracks
        set head [expr {$::row_y - $::head_in}]
    }
    set track [expr {[regexp {^[abc][0-9]+$} $net] ? [string index $net 0] : $net}]
    set y [track_y $side [lsearch -exact $names $track]]
    rect metal1 [expr {$x - 0.15}] [expr {min($head, $y)}] [expr {$x + 0.15}] [expr {max($head, $y)}]
    via1 $x $y
    lappend ::vias($net,$side) $x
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

# heads of one unit, top net first
proc heads {unit index count} {
    switch $unit {
        p {return {B M}}
        s {return {M E8}}
        q {return [expr {$index == 0 ? "N M" : "N E8"}]}
    }
    array set start {a A b B c T0}
    set link $unit$index
    set other [expr {$index == 0 ? $start($unit) : "$unit[expr {$index - 1}]"}]
    if {$index == $count - 1} {
        set link VSS
    }
    if {$index % 2 == 0} {
        return [list $other $link]
    }
    return [list $link $other]
}

proc draw_rstring {} {
    load tanrota_rstring -silent
    device tanrota_rstring_unit sky130_fd_pr__res_xhigh_po_2p85 w 2.85 l 83.21 guard 0
    device tanrota_rstring_trim sky130_fd_pr__res_xhigh_po_5p73 w 5.73 l 1.12 guard 0

    # main row, dummies at both ends
    set order [concat D $::string_order D]
    set last [expr {[llength $order] - 1}]
    foreach unit {p s q a b c} {
        set count($unit) [llength [lsearch -all $::string_order $unit]]
        set seen($unit) 0
    }
    set position 0
    foreach unit $order {
        set x [unit_x $position]
        place tanrota_rstring_unit u$position $x $::row_y
        if {$unit ne "D"} {
            lassign [heads $unit $seen($unit) $count($unit)] top bottom
            stub $x top $top
            stub $x bottom $bottom
            incr seen($unit)
        }
        incr position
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
    }

    # R1's middle node joins its two tracks past the right dummy
    set link_x [expr {[unit_x $last] + 3.5}]
    lappend ::vias(M,top) $link_x
    lappend ::vias(M,bottom) $link_x
    set top_m [track_y top [lsearch -exact $::top_tracks M]]
    set bottom_m [track_y bottom [lsearch -exact $::bottom_tracks M]]
    via_stack $link_x $top_m
    via_stack $link_x $bottom_m
    rect metal3 [expr {$link_x - 0.2}] $bottom_m [expr {$link_x + 0.2}] $top_m

    # T0 from its top track down to the trim row on metal3, left of the row
    set drop_x [expr {$::tap_x + 0.5}]
    lappend ::vias(T0,top) $drop_x
    set y [track_y top [lsearch -exact $::top_tracks T0]]
    via_stack $drop_x $y
    via_stack $drop_x $::trim_y metal1
    rect metal3 [expr {$drop_x - 0.2}] $::trim_y [expr {$drop_x + 0.2}] $y

    # ports reach the left edge
    foreach key {A,top B,top E8,bottom VSS,bottom} {
        lappend ::vias($key) 0.16
    }

    # tracks, drawn over the vias that land on them
    foreach key [array names ::vias] {
        lassign [split $key ,] net side
        set names [expr {$side eq "top" ? $::top_tracks : $::bottom_tracks}]
        set track [expr {[regexp {^[abc][0-9]+$} $net] ? [string index $net 0] : $net}]
        set y [track_y $side [lsearch -exact $names $track]]
        set xs [lsort -real $::vias($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
    }

    # substrate tap strip, tied to VSS, under the whole trim row
    set right [expr {$::tap_x + $::tap_pitch * 64.5 + 3.0}]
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

    # ports on the left edge
    foreach net {A B} {
        set y [track_y top [lsearch -exact $::top_tracks $net]]
        pin $net metal2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }
    foreach net {E8 VSS} {
        set y [track_y bottom [lsearch -exact $::bottom_tracks $net]]
        pin $net metal2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }

    finish tanrota_rstring {tanrota_rstring_unit tanrota_rstring_trim}
}

draw_rstring
