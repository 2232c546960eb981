# ---------------------------------------------------------------------------
# tanrota_filter.tcl  tapered RC ladder inside a VSS shield
# ---------------------------------------------------------------------------
# Twelve resistor units stand side by side at one pitch, bottoms level, and
# are joined in a serpentine on metal1: four of 200 kOhm, then eight of
# 640 kOhm. The capacitors form two columns beside them, with their bottom
# plates merged into one metal3 VSS plane that also covers the resistors.
# MID and OUT run under that plane (metal2) or between it and a metal5 VSS
# plane (metal4), so no later route can cross them.

proc hole {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}

proc half_height {cell} {
    load $cell
    select top cell
    set top [lindex [box values] 3]
    return [expr {$top * 0.005}]
}

# metal2 up to metal4 through a hole in the metal3 plane
proc riser {x y} {
    hole metal3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2_pad $x $y
    via3 $x $y
}

proc draw_filter {} {
    device tanrota_filter_r1 sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 63.4 guard 0
    device tanrota_filter_r2 sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 202.9 guard 0
    device tanrota_filter_c1 sky130_fd_pr__cap_mim_m3_1 w 31.6 l 31.6 wmax 40 lmax 40
    device tanrota_filter_c2 sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4
    set short [half_height tanrota_filter_r1]
    set long  [half_height tanrota_filter_r2]
    load tanrota_filter -silent

    set width  102.0
    set height 226.0
    set bottom 12.0
    set pitch  2.0
    set xa     49.5
    set xb     84.0
    set rows   {28.5 61.5 94.5 127.5 160.5}
    set xout   29.0

    # resistor units, IN at the bottom of unit 0, MID after unit 3, OUT after unit 11
    for {set unit 0} {$unit < 12} {incr unit} {
        set x [expr {3.0 + $pitch * $unit}]
        if {$unit < 4} {
            set half $short
            set cell tanrota_filter_r1
        } else {
            set half $long
            set cell tanrota_filter_r2
        }
        place $cell r$unit $x [expr {$bottom + $half}]
        set end($unit) [expr {$bottom + 2 * $half}]
    }

    # serpentine links, tops on even units and bottoms on odd ones
    for {set unit 0} {$unit < 11} {incr unit} {
        set x0 [expr {3.0 + $pitch * $unit - 0.295}]
        set x1 [expr {$x0 + $pitch + 0.59}]
        if {$unit % 2 == 0} {
            set y $end($unit)
            rect metal1 $x0 [expr {$y - 1.0}] $x1 [expr {$y - 0.03}]
        } else {
            rect metal1 $x0 [expr {$bottom + 0.03}] $x1 [expr {$bottom + 1.0}]
        }
    }

    # substrate tap ring around the resistors
    set top [expr {$end(4) + 1.6}]
    tap_rect psub 0.5 [expr {$bottom - 2.0}] 0.91 [expr {$top + 0.41}] 0.62 [expr {$bottom - 1.5}] 0.79 [expr {$top - 0.1}]
    tap_rect psub 27.0 [expr {$bottom - 2.0}] 27.41 [expr {$top + 0.41}] 27.12 [expr {$bottom - 1.5}] 27.29 [expr {$top - 0.1}]
    tap_rect psub 0.5 [expr {$bottom - 2.0}] 27.41 [expr {$bottom - 1.59}] 1.4 [expr {$bottom - 1.88}] 26.5 [expr {$bottom - 1.71}]
    tap_rect psub 0.5 $top 27.41 [expr {$top + 0.41}] 1.4 [expr {$top + 0.12}] 26.5 [expr {$top + 0.29}]

    # capacitors, 2 pF units in two columns and the 1 pF unit over column A
    set index 0
    foreach y $rows {
        foreach x [list $xa $xb] {
            place tanrota_filter_c1 c$index $x $y
            incr index
        }
    }
    set yout 191.0
    place tanrota_filter_c2 c$index $xa $yout

    # metal3 plane, the bottom plates and the shield over the resistors
    rect metal3 0.0 0.0 $width $height

    # MID from the link of units 3 and 4 to both columns on metal4
    set ymid [expr {$bottom + 0.6}]
    set xmid [expr {3.0 + $pitch * 3.5}]
    via1 $xmid $ymid
    riser $xmid $ymid
    rect metal4 [expr {$xmid - 1.0}] 4.0 [expr {$xmid + 1.0}] [expr {$ymid + 0.2}]
    rect metal4 [expr {$xmid - 1.0}] 4.0 [expr {$xb + 2.0}] 6.0
    foreach x [list $xa $xb] {
        rect metal4 [expr {$x - 2.0}] 4.0 [expr {$x + 2.0}] [expr {[lindex $rows 0] - 15.0}]
        foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
            rect metal4 [expr {$x - 2.0}] [expr {$lower + 15.0}] [expr {$x + 2.0}] [expr {$upper - 15.0}]
        }
    }

    # OUT from unit 11 up the side of the resistors, under the metal3 plane
    set xlast [expr {3.0 + $pitch * 11}]
    via1 $xlast $ymid
    rect metal2 [expr {$xlast - 0.16}] [expr {$ymid - 0.2}] [expr {$xout + 0.2}] [expr {$ymid + 0.2}]
    rect metal2 [expr {$xout - 0.2}] [expr {$ymid - 0.2}] [expr {$xout + 0.2}] $height
    foreach x [list [expr {$xout - 1.0}] [expr {$xout + 1.0}]] {
        rect metal2 [expr {$x - 0.15}] [expr {$ymid + 1.0}] [expr {$x + 0.15}] $height
        via2_pad $x [expr {$ymid + 1.3}]
        via2_pad $x [expr {$height - 1.0}]
    }
    riser $xout $yout
    rect metal4 [expr {$xout - 0.2}] [expr {$yout - 2.0}] [expr {$xa - 8.0}] [expr {$yout + 2.0}]

    # IN to the left edge, under the plane
    set xfirst 3.0
    via1 $xfirst $ymid
    rect metal2 0.0 [expr {$ymid - 0.2}] [expr {$xfirst + 0.16}] [expr {$ymid + 0.2}]

    # ring to the metal3 plane
    foreach y [list [expr {$bottom + 8.0}] [expr {$top - 8.0}]] {
        foreach x {0.705 27.205} {
            via1 $x $y
            via2_pad $x $y
        }
    }

    # metal5 plane over everything, tied through metal4 pads
    rect metal5 0.0 0.0 $width $height
    foreach {x y} [list $xb 192.0 $xb 210.0 95.0 5.0 15.0 220.0 60.0 220.0] {
        foreach dx {-1.0 1.0} {
            foreach dy {-1.0 1.0} {
                via3 [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
        rect metal4 [expr {$x - 1.6}] [expr {$y - 1.6}] [expr {$x + 1.6}] [expr {$y + 1.6}]
        via4 $x $y
    }

    # MID named for the benches' probes
    box values [um 40.0] [um 4.5] [um 41.0] [um 5.5]
    label MID c metal4

    # ports
    pin IN  metal2 0.0 [expr {$ymid - 0.2}] 0.5 [expr {$ymid + 0.2}]
    pin OUT metal2 [expr {$xout - 0.2}] [expr {$height - 0.5}] [expr {$xout + 0.2}] $height
    pin VSS metal3 0.0 1.0 0.5 3.0

    finish tanrota_filter {tanrota_filter_r1 tanrota_filter_r2 tanrota_filter_c1 tanrota_filter_c2}
}

draw_filter
