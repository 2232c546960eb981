# ---------------------------------------------------------------------------
# tanrota_pnp.tcl  common-centroid 1 to 8 PNP array
# ---------------------------------------------------------------------------
# The kit's fixed cell is 6.7 um square; at a 6.44 um step the collector
# rings of neighbours abut and the n-wells keep their 1.27 um spacing.
# Base and collector both go to VSS: a short local-interconnect bridge joins
# each base ring to its collector ring.

proc draw_pnp {} {
    load tanrota_pnp -silent

    set step   6.44
    set centre 3.35
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$step * $column}]
            set y [expr {$step * $row}]
            box values [um $x] [um $y] [um $x] [um $y]
            if {$row == 1 && $column == 1} {
                set name q1
            } else {
                set name q2_$row$column
            }
            magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1
            rect locali [expr {$x + 0.5}] [expr {$y + 3.1}] [expr {$x + 1.05}] [expr {$y + 3.6}]

            # emitter plate to metal2
            set cx [expr {$x + $centre}]
            set cy [expr {$y + $centre}]
            rect metal2 [expr {$cx - 0.75}] [expr {$cy - 0.75}] [expr {$cx + 0.75}] [expr {$cy + 0.75}]
            rect via1   [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + 0.6}] [expr {$cy + 0.6}]
        }
    }

    # E8 ring over the eight outer emitters
    set low  [expr {$centre - 0.75}]
    set high [expr {2 * $step + $centre + 0.75}]
    rect metal2 $low $low $high [expr {$low + 1.5}]
    rect metal2 $low [expr {$high - 1.5}] $high $high
    rect metal2 $low $low [expr {$low + 1.5}] $high
    rect metal2 [expr {$high - 1.5}] $low $high $high

    # E1 from the centre up on metal3
    set cx [expr {$step + $centre}]
    via2 $cx $cx
    rect metal3 [expr {$cx - 0.4}] [expr {$cx - 0.4}] [expr {$cx + 0.4}] 21.0

    # VSS along the collector ring of the bottom row
    rect locali 0.3 0.15 19.2 0.6
    rect viali  0.5 0.29 19.0 0.46
    rect metal1 0.4 0.2  19.1 0.55

    pin E1  metal3 [expr {$cx - 0.4}] 20.2 [expr {$cx + 0.4}] 21.0
    pin E8  metal2 $low [expr {$high - 1.5}] [expr {$low + 1.5}] $high
    pin VSS metal1 0.4 0.2 1.4 0.55

    finish tanrota_pnp {}
}

draw_pnp
