# ---------------------------------------------------------------------------
# tanrota_trim.tcl  six-level transmission-gate trim tree
# ---------------------------------------------------------------------------
# One row of gates a level, each gate placed midway between the two gates of
# the level above that drive its input, so the tree needs one metal3 wire a
# node. Every gate has the same pair of metal2 straps, input 0.6 um left of
# its centre and output 0.6 um right. The code lines of a level run on metal1
# above the PMOS row and below the NMOS row; the nearer line is reached
# directly, the farther one through a short metal2 jog, which the straps
# clear by 0.29 um. The inverter of each bit sits at the left end of its row.

set levels    6
set tap_pitch 6.2
set tap_x     10.0
set offset    0.6
set inverter  5.0
set level_top 78.0
set level_step 12.6
set supply_x  {404.0 405.0}
set right     406.5

proc gate_x {level index} {
    if {$level == 0} {
        return [expr {$::tap_x + $::offset + $::tap_pitch * $index}]
    }
    return [expr {([gate_x [expr {$level - 1}] [expr {2 * $index}]] \
                 + [gate_x [expr {$level - 1}] [expr {2 * $index + 1}]]) / 2.0}]
}

# rows and lines of one level, from the top of the level down
proc rows {level} {
    set top [expr {$::level_top - $::level_step * $level}]
    set prow [expr {$top - 4.2}]
    set nrow [expr {$prow - 4.4}]
    return [dict create top $top pfar [expr {$top - 0.6}] pnear [expr {$top - 1.6}] prow $prow \
                nrow $nrow nnear [expr {$nrow - 1.5}] nfar [expr {$nrow - 2.5}] wire [expr {$nrow - 3.4}]]
}

proc hline {y x0 x1} {
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# gate contact to its line, directly or through a metal2 jog
proc gate_stub {x contact line via} {
    if {$via eq ""} {
        rect metal1 [expr {$x - 0.155}] [expr {min($contact, $line)}] [expr {$x + 0.155}] [expr {max($contact, $line)}]
        return
    }
    rect metal1 [expr {$x - 0.155}] [expr {min($contact, $via)}] [expr {$x + 0.155}] [expr {max($contact, $via)}]
    via1 $x $via
    via1 $x $line
    rect metal2 [expr {$x - 0.15}] [expr {min($via, $line)}] [expr {$x + 0.15}] [expr {max($via, $line)}]
}

# metal1 from a diffusion strip out to a strap, with its via
proc strip_pad {x strip strap y} {
    if {$strap < $strip} {
        rect metal1 [expr {$strap - 0.16}] [expr {$y - 0.16}] [expr {$strip + 0.1}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$strip - 0.1}] [expr {$y - 0.16}] [expr {$strap + 0.16}] [expr {$y + 0.16}]
    }
    via1 $strap $y
}

proc strap {x y0 y1} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.3}]
}

proc draw_trim {} {
    load tanrota_trim -silent
    device tanrota_trim_nfet     sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    device tanrota_trim_pfet     sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100
    device tanrota_trim_inv_nfet sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    device tanrota_trim_inv_pfet sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

    for {set level 0} {$level < $::levels} {incr level} {
        set row [rows $level]
        dict with row {}
        set count [expr {64 >> $level}]
        set last [gate_x $level [expr {$count - 1}]]
        set end [expr {$last + 1.5}]

        # gates; the input strap of level 0 runs up to its tap pin
        for {set index 0} {$index < $count} {incr index} {
            set x [gate_x $level $index]
            place tanrota_trim_nfet n${level}_$index $x $nrow
            place tanrota_trim_pfet p${level}_$index $x $prow
            set in  [expr {$x - $::offset}]
            set out [expr {$x + $::offset}]
            strip_pad $x [expr {$x - 0.32}] $in [expr {$prow - 0.18}]
            strip_pad $x [expr {$x + 0.32}] $out [expr {$prow - 0.18}]
            strip_pad $x [expr {$x - 0.22}] $in [expr {$nrow + 0.155}]
            strip_pad $x [expr {$x + 0.22}] $out [expr {$nrow + 0.155}]
            if {$level == 0} {
                set from [expr {$::level_top + 1.0}]
                strap $in [expr {$from - 0.3}] [expr {$nrow + 0.155}]
                pin T$index metal2 [expr {$in - 0.15}] [expr {$from - 1.0}] [expr {$in + 0.15}] $from
            } else {
                set from [dict get [rows [expr {$level - 1}]] wire]
                strap $in $from [expr {$nrow + 0.155}]
                via2 $in $from
            }
            strap $out [expr {$prow - 0.18}] $wire
            via2 $out $wire

            # even gates pass with the bit low, odd gates with it high
            if {$index % 2 == 0} {
                gate_stub $x [expr {$nrow - 0.6}] $nnear ""
                gate_stub $x [expr {$prow + 1.1}] $pnear ""
            } else {
                gate_stub $x [expr {$nrow - 0.6}] $nfar [expr {$nrow - 1.0}]
                gate_stub $x [expr {$prow + 1.1}] $pfar [expr {$prow + 1.75}]
            }
        }

        # node wires on metal3, one a pair
        for {set index 0} {$index < $count} {incr index 2} {
            set x0 [expr {[gate_x $level $index] + $::offset}]
            set x1 [expr {[gate_x $level [expr {$index + 1}]] + $::offset}]
            rect metal3 [expr {$x0 - 0.3}] [expr {$wire - 0.2}] [expr {$x1 + 0.3}] [expr {$wire + 0.2}]
        }

        # inverter of the bit, TRIM on the near PMOS and far NMOS lines
        set x $::inverter
        place tanrota_trim_inv_nfet inv_n$level $x [expr {$nrow + 0.29}]
        place tanrota_trim_inv_pfet inv_p$level $x [expr {$prow - 0.5}]
        gate_stub $x [expr {$prow + 0.1}] $pnear ""
        gate_stub $x [expr {$nrow - 0.1}] $nfar [expr {$nrow - 1.0}]
        rect metal1 [expr {$x - 0.335}] [expr {$prow - 1.6}] [expr {$x - 0.105}] [expr {$prow - 0.7}]
        rect metal1 [expr {$x - 0.335}] [expr {$nrow + 0.5}] [expr {$x - 0.105}] [expr {$nrow + 1.1}]
        strip_pad $x [expr {$x + 0.22}] [expr {$x + $::offset}] [expr {$prow - 0.68}]
        strip_pad $x [expr {$x + 0.22}] [expr {$x + $::offset}] [expr {$nrow + 0.445}]
        strap [expr {$x - $::offset}] $pnear $nfar
        via1 [expr {$x - $::offset}] $pnear
        via1 [expr {$x - $::offset}] $nfar
        strap [expr {$x + $::offset}] $pfar $nnear
        via1 [expr {$x + $::offset}] $pfar
        via1 [expr {$x + $::offset}] $nnear

        # code lines, supply bars and wells
        hline $pnear 0 $end
        hline $nfar 0 $end
        hline $pfar [expr {$x + 0.3}] $end
        hline $nnear [expr {$x + 0.3}] $end
        rect metal1 2.0 [expr {$prow - 1.77}] $::right [expr {$prow - 1.54}]
        rect metal1 2.0 [expr {$nrow + 1.015}] $::right [expr {$nrow + 1.245}]
        foreach supply {VDD VSS} x $::supply_x y [list [expr {$prow - 1.655}] [expr {$nrow + 1.13}]] {
            via1 $x $y
        }
        rect nwell 3.0 [expr {$prow - 1.92}] [expr {$end + 0.5}] [expr {$prow + 1.92}]
        rect pwell 3.0 [expr {$nrow - 1.4}] [expr {$end + 0.5}] [expr {$nrow + 1.4}]
        pin TRIM\[$level\] metal1 0 [expr {$nfar - 0.15}] 1.0 [expr {$nfar + 0.15}]
    }

    # supply joins down the right side
    set top [rows 0]
    set bottom [rows [expr {$::levels - 1}]]
    foreach x $::supply_x {
        strap $x [expr {[dict get $top prow] - 1.655}] [expr {[dict get $bottom nrow] + 1.13}]
    }
    set y [expr {[dict get $top prow] - 1.655}]
    pin VDD metal1 [expr {$::right - 0.5}] [expr {$y - 0.115}] $::right [expr {$y + 0.115}]
    set y [expr {[dict get $top nrow] + 1.13}]
    pin VSS metal1 [expr {$::right - 0.5}] [expr {$y - 0.115}] $::right [expr {$y + 0.115}]

    # OUT down to the bottom edge from the last pair's wire
    set wire [dict get $bottom wire]
    set x [expr {([gate_x 5 0] + [gate_x 5 1]) / 2.0}]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $wire
    pin OUT metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0

    finish tanrota_trim {tanrota_trim_nfet tanrota_trim_pfet tanrota_trim_inv_nfet tanrota_trim_inv_pfet}
}

draw_trim
