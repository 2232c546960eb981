# ---------------------------------------------------------------------------
# tanrota_switch.tcl  nine transmission gates of the switch matrix
# ---------------------------------------------------------------------------
# Nine columns, leg by leg, each leg with its A, B and TOP gates in the same
# order, so the three legs are translated copies of one another. The PMOS row
# sits in one n-well above the NMOS row, the leg and output lines run the full
# width on metal3 between them, and each gate has the same pair of metal2
# straps from its PMOS to its NMOS.

proc draw_switch {} {
    load tanrota_switch -silent
    device tanrota_switch_nfet    sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    device tanrota_switch_pfet    sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100
    device tanrota_switch_pfet_w4 sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100

    set nrow   5.0
    set prow   16.0
    set width  28.5
    set offset 0.40
    array set line {A 13.4 B 12.4 TOP 11.4 D0 10.0 D1 9.0 D2 8.0}
    set outputs {A B TOP}

    for {set column 0} {$column < 9} {incr column} {
        set x        [expr {2.5 + 3.0 * $column}]
        set leg      [expr {$column / 3}]
        set position [expr {$column % 3}]
        set output   [lindex $outputs $position]
        set phase    [expr {($position - $leg + 3) % 3}]

        # devices; the wide TOP PMOS is raised so that its diffusion starts level
        place tanrota_switch_nfet n$column $x $nrow
        if {$output eq "TOP"} {
            place tanrota_switch_pfet_w4 p$column $x [expr {$prow + 1.5}]
            set pgate [expr {$prow + 3.64}]
        } else {
            place tanrota_switch_pfet p$column $x $prow
            set pgate [expr {$prow + 0.64}]
        }

        # metal2 straps from PMOS to NMOS, leg side on the left
        # The straps sit 0.40 um either side of the gate, clear of each other
        # for both gate lengths, and a metal1 pad reaches each from its strip.
        set ny [expr {$nrow + 0.155}]
        set py [expr {$prow - 0.18}]
        foreach side {-1 1} {
            set sx [expr {$x + $side * $offset}]
            rect metal1 [expr {$sx - 0.16}] [expr {$ny - 0.16}] [expr {$sx + 0.16}] [expr {$ny + 0.16}]
            rect metal1 [expr {$sx - 0.16}] [expr {$py - 0.16}] [expr {$sx + 0.16}] [expr {$py + 0.16}]
            via1 $sx $ny
            via1 $sx $py
            rect metal2 [expr {$sx - 0.15}] [expr {$ny - 0.16}] [expr {$sx + 0.15}] [expr {$py + 0.16}]
        }
        via2 [expr {$x - $offset}] $line(D$leg)
        via2 [expr {$x + $offset}] $line($output)

        # gate stubs to the phase lines
        set phb [expr {$prow + 5.2 + 0.8 * $phase}]
        rect metal1 [expr {$x - 0.115}] $pgate [expr {$x + 0.115}] [expr {$phb + 0.16}]
        via1 $x $phb
        set ph [expr {$nrow - 2.0 - 0.8 * $phase}]
        rect metal1 [expr {$x - 0.115}] [expr {$ph - 0.16}] [expr {$x + 0.115}] [expr {$nrow - 0.62}]
        via1 $x $ph
    }

    # supply bars over the guard ring contacts
    rect metal1 0.5 [expr {$prow - 1.27}] $width [expr {$prow - 1.04}]
    rect metal1 0.5 [expr {$nrow + 1.015}] $width [expr {$nrow + 1.245}]
    rect nwell 1.1 [expr {$prow - 1.65}] 27.9 [expr {$prow + 4.45}]
    rect pwell 1.3 [expr {$nrow - 1.4}] 27.7 [expr {$nrow + 1.4}]

    # leg and output lines on metal3, phase lines on metal2
    foreach name {D0 D1 D2 A B TOP} {
        rect metal3 0.5 [expr {$line($name) - 0.2}] $width [expr {$line($name) + 0.2}]
    }
    for {set phase 0} {$phase < 3} {incr phase} {
        set y [expr {$prow + 5.2 + 0.8 * $phase}]
        rect metal2 0.5 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        set y [expr {$nrow - 2.0 - 0.8 * $phase}]
        rect metal2 0.5 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # ports, in the order of the schematic
    foreach name {D0 D1 D2 A B TOP} {
        pin $name metal3 0.5 [expr {$line($name) - 0.2}] 1.0 [expr {$line($name) + 0.2}]
    }
    for {set phase 0} {$phase < 3} {incr phase} {
        set y [expr {$nrow - 2.0 - 0.8 * $phase}]
        pin PH\[$phase\] metal2 0.5 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }
    for {set phase 0} {$phase < 3} {incr phase} {
        set y [expr {$prow + 5.2 + 0.8 * $phase}]
        pin PHB\[$phase\] metal2 0.5 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }
    pin VDD metal1 0.5 [expr {$prow - 1.27}] 1.0 [expr {$prow - 1.04}]
    pin VSS metal1 0.5 [expr {$nrow + 1.015}] 1.0 [expr {$nrow + 1.245}]

    finish tanrota_switch {tanrota_switch_nfet tanrota_switch_pfet tanrota_switch_pfet_w4}
}

draw_switch
