# ---------------------------------------------------------------------------
# layout.tcl  mirror, switch matrix and PNP array in Magic
# ---------------------------------------------------------------------------
# Run from the project root with make layout. Coordinates are in um and
# must fall on the 5 nm grid.

set out build/layout
file mkdir $out
foreach stale [glob -nocomplain $out/*.mag $out/*.gds] {
    file delete $stale
}
cd $out
snap internal

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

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

# ---------------------------------------------------------------------------
# tanrota_mirror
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

# ---------------------------------------------------------------------------
# tanrota_switch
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

# ---------------------------------------------------------------------------
# tanrota_pnp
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

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
# Magic exits with status 0 after a script error, so the error is caught
# and turned into a failing exit status here.

if {[catch {draw_mirror; draw_switch; draw_pnp} message]} {
    puts stderr "layout.tcl: $message"
    exit 1
}
quit -noprompt
