# ---------------------------------------------------------------------------
# tanrota_mirror.tcl  three mirror legs in one interdigitated row
# ---------------------------------------------------------------------------
# Row order D 0u 1u 2u 2l 1l 0l D puts the centroid of every leg at the
# middle of the row. Current flows left to right in every device, so the
# legs also match in orientation. Each metal2 bus is drawn over the vias
# that land on it.

set mirror_order {dummy 0u 1u 2u 2l 1l 0l dummy}

proc mirror_x {position} {
    return [expr {8.0 + 14.0 * $position}]
}

proc tap_side {x0 y0 x1 y1 cx0 cy0 cx1 cy1} {
    foreach layer {nsubdiff locali metal1} {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer {nsubdiffcont viali} {
        rect $layer $cx0 $cy0 $cx1 $cy1
    }
}

proc draw_mirror {} {
    load tanrota_mirror -silent
    device tanrota_mirror_pfet sky130_fd_pr__pfet_01v8_lvt w 25 l 12 nf 1 guard 0

    set strip 6.145
    set edge  114.5
    array set height {VDD 9.0 n0 6.0 n1 4.5 n2 3.0 D2 -3.0 D1 -4.5 D0 -6.0}
    array set taps   {VDD {0.6 113.4} n0 {} n1 {} n2 {} D0 {114.5} D1 {114.5} D2 {114.5}}

    # devices and the nets of their left and right strips
    set position 0
    foreach device $::mirror_order {
        set x [mirror_x $position]
        place tanrota_mirror_pfet m$position $x 0
        set leg [string index $device 0]
        switch -glob $device {
            dummy   {set nets {VDD VDD}}
            ?u      {set nets [list VDD n$leg]}
            ?l      {set nets [list n$leg D$leg]}
        }
        foreach net $nets side {-1 1} {
            set sx [expr {$x + $side * $strip}]
            via1 $sx $height($net)
            lappend taps($net) $sx
        }
        incr position
    }

    # buses
    foreach net [array names height] {
        set xs [lsort -real $taps($net)]
        if {[llength $xs] == 0} continue
        set y $height($net)
        rect metal2 [expr {[lindex $xs 0] - 0.23}] [expr {$y - 0.3}] \
                    [expr {[lindex $xs end] + 0.23}] [expr {$y + 0.3}]
    }

    # gates of the six active devices, top and bottom contacts
    set x0 [expr {[mirror_x 1] - 5.98}]
    set x1 [expr {[mirror_x 6] + 5.98}]
    rect metal1 $x0 12.705 $x1 12.935
    rect metal1 $x0 -12.935 $x1 -12.705

    # dummy gates to the well tap
    foreach position {0 7} {
        set x [mirror_x $position]
        rect metal1 [expr {$x - 1.0}] 12.8 [expr {$x + 1.0}] 13.7
    }

    # well tap ring, tied to VDD
    tap_side 0.795 -13.905 1.205 13.905      0.915 -13.2 1.085 13.2
    tap_side 112.795 -13.905 113.205 13.905  112.915 -13.2 113.085 13.2
    tap_side 0.795 -13.905 113.205 -13.495   1.5 -13.785 112.5 -13.615
    tap_side 0.795 13.495 113.205 13.905     1.5 13.615 112.5 13.785
    via1 1.0 $height(VDD)
    via1 113.0 $height(VDD)
    rect nwell 0.45 -14.25 113.55 14.25

    # ports
    pin VDD metal1 0.795 -1.0 1.205 1.0
    pin GP  metal1 56.5 12.705 57.5 12.935
    foreach net {D0 D1 D2} {
        set y $height($net)
        pin $net metal2 113.8 [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    }

    finish tanrota_mirror {tanrota_mirror_pfet}
}

draw_mirror
