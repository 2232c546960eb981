# ---------------------------------------------------------------------------
# tanrota_mirror.tcl  three mirror legs in two interdigitated rows
# ---------------------------------------------------------------------------
# The upper devices of the legs fill one row and the lower devices the other,
# each as D 0 1 2 2 1 0 D, so the upper devices and the lower devices each
# share one centroid. The lower device of a leg is the saturated one and
# weighs about twice the upper, so a single row with one centroid per leg
# would leave a gradient's difference of the two. Current flows left to right
# in every device. Each metal2 bus is drawn over the vias that land on it.

set mirror_rows {
    upper {dummy 0u 1u 2u 2u 1u 0u dummy}
    lower {dummy 0l 1l 2l 2l 1l 0l dummy}
}

proc mirror_x {position} {
    return [expr {8.0 + 14.0 * $position}]
}

proc draw_mirror {} {
    load tanrota_mirror -silent
    device tanrota_mirror_pfet sky130_fd_pr__pfet_01v8_lvt w 12.5 l 12 nf 1 guard 0

    set strip  6.145
    set edge   114.5
    set gate   {6.455 6.685}
    set ring   {14.845 15.255}
    array set centre {upper 7.6 lower -7.6}
    array set height {
        upper,VDD 12.6   upper,n0 10.0  upper,n1 7.6   upper,n2 5.2
        lower,VDD -2.2   lower,n0 -3.8  lower,n1 -5.4  lower,n2 -7.0
        lower,D0  -8.6   lower,D1 -10.2 lower,D2 -11.8
    }
    array set riser {n0 101.5 n1 103.0 n2 104.5}
    foreach key [array names height] {
        set taps($key) {}
    }
    foreach row {upper lower} {
        set taps($row,VDD) {0.6 113.4}
    }
    foreach net {D0 D1 D2} {
        set taps(lower,$net) [list $edge]
    }
    foreach net {n0 n1 n2} {
        foreach row {upper lower} {
            set taps($row,$net) [list [expr {$riser($net) + 0.3}]]
        }
    }

    # devices and the nets of their left and right strips
    foreach {row order} $::mirror_rows {
        set y $centre($row)
        set position 0
        foreach device $order {
            set x [mirror_x $position]
            place tanrota_mirror_pfet ${row}$position $x $y
            set leg [string index $device 0]
            switch -glob $device {
                dummy   {set nets {VDD VDD}}
                ?u      {set nets [list VDD n$leg]}
                ?l      {set nets [list n$leg D$leg]}
            }
            foreach net $nets side {-1 1} {
                set sx [expr {$x + $side * $strip}]
                via1 $sx $height($row,$net)
                lappend taps($row,$net) $sx
            }
            incr position
        }
    }

    # buses
    foreach key [array names height] {
        set xs [lsort -real $taps($key)]
        set y $height($key)
        rect metal2 [expr {[lindex $xs 0] - 0.23}] [expr {$y - 0.3}] \
                    [expr {[lindex $xs end] + 0.23}] [expr {$y + 0.3}]
    }

    # the legs' middle nodes, joined between the rows on metal3
    foreach net {n0 n1 n2} {
        set x $riser($net)
        via2 $x $height(upper,$net)
        via2 $x $height(lower,$net)
        rect metal3 [expr {$x - 0.4}] [expr {$height(lower,$net) - 0.4}] \
                    [expr {$x + 0.4}] [expr {$height(upper,$net) + 0.4}]
    }

    # gates of the twelve active devices, top and bottom contacts of each row,
    # joined in the gap at the middle of the rows
    set x0 [expr {[mirror_x 1] - 5.98}]
    set x1 [expr {[mirror_x 6] + 5.98}]
    foreach row {upper lower} {
        foreach side {-1 1} {
            set y0 [expr {$centre($row) + $side * [lindex $gate 0]}]
            set y1 [expr {$centre($row) + $side * [lindex $gate 1]}]
            rect metal1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
        }
    }
    set middle [expr {([mirror_x 3] + [mirror_x 4]) / 2.0}]
    set top [expr {$centre(upper) + [lindex $gate 1]}]
    rect metal1 [expr {$middle - 0.2}] [expr {-$top}] [expr {$middle + 0.2}] $top

    # dummy gates to the well tap, upward in the upper row, downward in the lower
    foreach position {0 7} {
        set x [mirror_x $position]
        rect metal1 [expr {$x - 1.0}] [expr {$top - 0.1}] [expr {$x + 1.0}] [expr {[lindex $ring 0] + 0.2}]
        rect metal1 [expr {$x - 1.0}] [expr {-[lindex $ring 0] - 0.2}] [expr {$x + 1.0}] [expr {0.1 - $top}]
    }

    # well tap ring, tied to VDD
    set inner [lindex $ring 0]
    set outer [lindex $ring 1]
    set contact [expr {$outer - 0.12}]
    tap_rect nsub 0.795 -$outer 1.205 $outer        0.915 -[expr {$contact - 0.6}] 1.085 [expr {$contact - 0.6}]
    tap_rect nsub 112.795 -$outer 113.205 $outer    112.915 -[expr {$contact - 0.6}] 113.085 [expr {$contact - 0.6}]
    tap_rect nsub 0.795 -$outer 113.205 -$inner     1.5 -[expr {$outer - 0.12}] 112.5 -[expr {$inner + 0.12}]
    tap_rect nsub 0.795 $inner 113.205 $outer       1.5 [expr {$inner + 0.12}] 112.5 [expr {$outer - 0.12}]
    foreach row {upper lower} {
        via1 1.0 $height($row,VDD)
        via1 113.0 $height($row,VDD)
    }
    rect nwell 0.45 [expr {-$outer - 0.345}] 113.55 [expr {$outer + 0.345}]

    # ports
    pin VDD metal1 0.795 -1.0 1.205 1.0
    pin GP  metal1 [expr {$middle - 0.5}] [expr {$top - 0.23}] [expr {$middle + 0.5}] $top
    foreach net {D0 D1 D2} {
        set y $height(lower,$net)
        pin $net metal2 113.8 [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
    }

    finish tanrota_mirror {tanrota_mirror_pfet}
}

draw_mirror
