# ---------------------------------------------------------------------------
# tanrota_buffer.tcl  output buffer in two device rows
# ---------------------------------------------------------------------------
# The NMOS row has its gates below and its strips above, the PMOS row its
# strips below and its gates above, so each row has a gate zone and a strip
# zone of metal2 tracks, one track a net. Every strip and gate reaches its
# track by a straight metal1 stub. Nets in more than one zone are joined by
# metal3 risers at the right end, before the four compensation capacitors.
# The input quad D A B B A D sits at the left end, so that VREF stays short
# under a metal3 VSS shield.

# strip and gate contacts of a generated device, in um from its origin
proc contacts {cell} {
    writeall force $cell
    set strips {}
    set gates {}
    set rings {}
    set layer ""
    set bbox {1e9 1e9 -1e9 -1e9}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        set box [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        if {$layer ne "checkpaint"} {
            lassign $bbox bx0 by0 bx1 by1
            set bbox [list [expr {min($bx0, [lindex $box 0])}] [expr {min($by0, [lindex $box 1])}] \
                           [expr {max($bx1, [lindex $box 2])}] [expr {max($by1, [lindex $box 3])}]]
        }
        if {[regexp {^(mv)?[np]diffc$} $layer]} {
            lappend strips $box
        } elseif {$layer eq "polycont"} {
            lappend gates $box
        } elseif {$layer eq "viali"} {
            lappend rings $box
        }
    }
    close $file
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates] $rings $bbox]
}

# devices drawn with a guard ring of their own
proc ringed {generator row} {
    return [expr {$generator eq "nfet_03v3_nvt" || ($row eq "n" && [string match pfet* $generator])}]
}

proc tap_strip {diff contact x0 y0 x1 y1} {
    foreach layer [list $diff locali] {
        rect $layer $x0 $y0 $x1 $y1
    }
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

# name, generator, w, l, nf, row, strip nets left to right, gate net
set buffer_devices {
    xdl   nfet_01v8_lvt  7.5  6   4 n {VSS VSS VSS VSS VSS} VSS
    xm1a  nfet_01v8_lvt  7.5  6   4 n {TAIL C1 TAIL C1 TAIL} VREF
    xm2a  nfet_01v8_lvt  7.5  6   4 n {TAIL C2 TAIL C2 TAIL} FB
    xm2b  nfet_01v8_lvt  7.5  6   4 n {TAIL C2 TAIL C2 TAIL} FB
    xm1b  nfet_01v8_lvt  7.5  6   4 n {TAIL C1 TAIL C1 TAIL} VREF
    xdr   nfet_01v8_lvt  7.5  6   4 n {VSS VSS VSS VSS VSS} VSS
    xmt   nfet_01v8      4    4   1 n {VSS TAIL}            NB
    xmnh  nfet_01v8      0.42 4   1 n {TAIL NBH}            NBH
    xm1c  nfet_01v8_lvt  4    1   1 n {C1 F1}               NBH
    xm2c  nfet_01v8_lvt  4    1   1 n {C2 F2}               NBH
    xm3c  nfet_01v8      4    1   1 n {N3 D1}               NBC
    xm4c  nfet_01v8      4    1   1 n {N4 G}                NBC
    xm3   nfet_01v8      2    20  1 n {VSS N3}              D1
    xm4   nfet_01v8      2    20  1 n {VSS N4}              D1
    xmnb  nfet_01v8      2    4   1 n {VSS NB}              NB
    xmnc  nfet_01v8      0.42 8   1 n {VSS NBC}             NBC
    xmbo  nfet_01v8      0.42 0.5 1 n {VSS NB}              ENB
    xmco  nfet_01v8      0.42 0.5 1 n {VSS NBC}             ENB
    xmho  nfet_01v8      0.42 0.5 1 n {VSS NBH}             ENB
    xmgo  nfet_01v8      0.42 0.5 1 n {VSS G}               ENB
    xmei  nfet_01v8      0.42 0.5 1 n {VSS ENB}             BUF_EN
    xmsk  nfet_01v8      6    4   1 n {VSS VREFB}           NB
    xmf   nfet_03v3_nvt  10   0.5 4 n {VREFB DF VREFB DF VREFB} G
    xmfc  nfet_03v3_nvt  10   0.5 4 n {DF DS DF DS DF}      VC
    xmls  pfet_01v8_lvt  4    1   1 n {VC VSS}              G
    xmep  pfet_01v8      0.42 0.5 1 p {VDD ENB}             BUF_EN
    xmen  pfet_01v8      4    0.5 1 p {VDD VDDB}            ENB
    xmbu  pfet_01v8_lvt  3    12  1 p {VDDB nbu}            GP
    xmbl  pfet_01v8_lvt  3    12  1 p {nbu NB}              GP
    xmcu  pfet_01v8_lvt  3    12  1 p {VDDB ncu}            GP
    xmcl  pfet_01v8_lvt  3    12  1 p {ncu NBC}             GP
    xmhu  pfet_01v8_lvt  1    12  1 p {VDDB nhu}            GP
    xmhl  pfet_01v8_lvt  1    12  1 p {nhu NBH}             GP
    xmlu  pfet_01v8_lvt  1    12  1 p {VDDB nlu}            GP
    xmll  pfet_01v8_lvt  1    12  1 p {nlu VC}              GP
    xms1a pfet_01v8_lvt  10   12  1 p {VDDB s1a}            GP
    xms1b pfet_01v8_lvt  10   12  1 p {s1a s1b}             GP
    xms1c pfet_01v8_lvt  10   12  1 p {s1b s1c}             GP
    xms1d pfet_01v8_lvt  10   12  1 p {s1c F1}              GP
    xms2a pfet_01v8_lvt  10   12  1 p {VDDB s2a}            GP
    xms2b pfet_01v8_lvt  10   12  1 p {s2a s2b}             GP
    xms2c pfet_01v8_lvt  10   12  1 p {s2b s2c}             GP
    xms2d pfet_01v8_lvt  10   12  1 p {s2c F2}              GP
    xmp1  pfet_01v8_lvt  4    1   1 p {F1 D1}               GP
    xmp2  pfet_01v8_lvt  4    1   1 p {F2 G}                GP
    xmfe  pfet_01v8      10   0.5 4 p {VDD DS VDD DS VDD}   ENB
}

# tracks of each zone, bottom up; the series nodes of the PMOS legs share one
set buffer_tracks {
    ngate  {VSS VREF FB NB NBH NBC D1 G ENB BUF_EN VC}
    nstrip {VSS TAIL C1 C2 F1 F2 N3 N4 D1 G NB NBC NBH ENB VREFB DF DS VC}
    pstrip {DS VC G D1 F2 F1 NBH NBC NB ENB {nbu ncu nhu nlu s1a s2a} {s1b s2b} {s1c s2c} VDDB VDD}
    pgate  {VDD BUF_EN ENB GP}
}

set buffer_risers {VDD BUF_EN ENB DS VC F2 F1 D1 NBH NBC NB G VSS}

proc draw_buffer {} {
    load tanrota_buffer -silent
    set pitch 0.8

    # devices, one cell for each size
    # The native follower and its cascode keep the generator's own thick-oxide
    # tap ring, which meets their marker and well rules, 3 um clear of the thin
    # devices. The level shifter's well sits on its source, so it stands in
    # the NMOS row in a well and guard ring of its own.
    foreach {name generator w l nf row strips gate} $::buffer_devices {
        set key ${generator}_${w}_${l}_$nf[expr {[ringed $generator $row] ? "_ring" : ""}]
        if {![info exists made($key)]} {
            set cell tanrota_buffer_[string map {. p} $key]
            if {[ringed $generator $row]} {
                device $cell sky130_fd_pr__$generator w $w l $l nf $nf guard 1 topc 0 botc 1 viagl 100
            } elseif {$row eq "n"} {
                device $cell sky130_fd_pr__$generator w $w l $l nf $nf guard 0 topc 0 botc 1
            } else {
                device $cell sky130_fd_pr__$generator w $w l $l nf $nf guard 0 topc 1 botc 0
            }
            set made($key) $cell
            set shape($cell) [contacts $cell]
            lappend children $cell
        }
        set cellof($name) $made($key)
    }

    # rows: gate contacts level, cells packed from the left
    set ygate(n) 10.6
    set x(n) 2.0
    set x(p) 2.0
    set top(n) 0.0
    set depth(p) 0.0
    foreach {name generator w l nf row strips gate} $::buffer_devices {
        lassign $shape($cellof($name)) cellstrips cellgates rings bbox
        set gy [expr {([lindex $cellgates 0 1] + [lindex $cellgates 0 3]) / 2}]
        set gap [expr {[ringed $generator $row] ? 3.0 : 1.0}]
        set x($row) [expr {$x($row) + $gap - [lindex $bbox 0]}]
        set origin($name) [list $x($row) $gy]
        set x($row) [expr {$x($row) + [lindex $bbox 2]}]
        if {$row eq "n"} {
            set top(n) [expr {max($top(n), [lindex $bbox 3] - $gy)}]
        } else {
            set depth(p) [expr {max($depth(p), $gy - [lindex $bbox 1])}]
        }
    }

    # zone heights
    array set tracks $::buffer_tracks
    set base(ngate)  1.0
    set base(nstrip) [expr {$ygate(n) + $top(n) + 1.0}]
    set base(pstrip) [expr {$base(nstrip) + $pitch * [llength $tracks(nstrip)] + 0.6}]
    set ygate(p)     [expr {$base(pstrip) + $pitch * [llength $tracks(pstrip)] + 0.6 + $depth(p)}]
    set ytap(p)      [expr {$ygate(p) + 1.0}]
    set base(pgate)  [expr {$ytap(p) + 1.6}]
    foreach zone {ngate nstrip pstrip pgate} {
        set index 0
        foreach group $tracks($zone) {
            foreach net $group {
                set ytrack($zone,$net) [expr {$base($zone) + $pitch * $index}]
            }
            incr index
        }
    }
    set height [expr {$base(pgate) + $pitch * [llength $tracks(pgate)] + 0.6}]

    # stubs and vias
    set right [expr {max($x(n), $x(p)) + 2.0}]
    foreach {name generator w l nf row strips gate} $::buffer_devices {
        lassign $origin($name) ox gy
        set oy [expr {$ygate($row) - $gy}]
        place $cellof($name) $name $ox $oy
        lassign $shape($cellof($name)) cellstrips cellgates rings bbox
        set zone [expr {$row eq "n" ? "nstrip" : "pstrip"}]
        foreach box $cellstrips net $strips {
            lassign $box x0 y0 x1 y1
            set sx [expr {$ox + ($x0 + $x1) / 2}]
            set ty $ytrack($zone,$net)
            if {$row eq "n"} {
                rect metal1 [expr {$sx - 0.115}] [expr {$oy + $y1 - 0.2}] [expr {$sx + 0.115}] [expr {$ty + 0.16}]
            } else {
                rect metal1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] [expr {$oy + $y0 + 0.2}]
            }
            via1 $sx $ty
            lappend taps($zone,$net) $sx
        }

        # gate bar over every finger, one stub from the first
        set g0 [lindex $cellgates 0]
        set g1 [lindex $cellgates end]
        set gy0 [expr {$oy + [lindex $g0 1] - 0.03}]
        set gy1 [expr {$oy + [lindex $g0 3] + 0.03}]
        rect metal1 [expr {$ox + [lindex $g0 0]}] $gy0 [expr {$ox + [lindex $g1 2]}] $gy1
        set gx [expr {$ox + ([lindex $g0 0] + [lindex $g0 2]) / 2}]
        set zone [expr {$row eq "n" ? "ngate" : "pgate"}]
        set ty $ytrack($zone,$gate)
        if {$row eq "n"} {
            rect metal1 [expr {$gx - 0.115}] [expr {$ty - 0.16}] [expr {$gx + 0.115}] $gy1
        } else {
            rect metal1 [expr {$gx - 0.115}] $gy0 [expr {$gx + 0.115}] [expr {$ty + 0.16}]
        }
        via1 $gx $ty
        lappend taps($zone,$gate) $gx

        # guard ring to the VSS track, or to the source in its own well
        if {[ringed $generator $row]} {
            set ringnet [expr {$generator eq "nfet_03v3_nvt" ? "VSS" : [lindex $strips 0]}]
            set ring [lindex [lsort -real -index 0 $rings] 0]
            set rx [expr {$ox + ([lindex $ring 0] + [lindex $ring 2]) / 2}]
            set ty $ytrack(nstrip,$ringnet)
            rect metal1 [expr {$rx - 0.115}] [expr {$oy + [lindex $ring 3] - 0.3}] [expr {$rx + 0.115}] [expr {$ty + 0.16}]
            via1 $rx $ty
            lappend taps(nstrip,$ringnet) $rx
        }
    }

    # substrate and well taps, tied at their left ends
    set tapend [expr {[lindex $origin(xmf) 0] - 7.0}]
    tap_strip psubdiff psubdiffcont 0.6 9.0 $tapend 9.5
    rect viali 0.8 9.12 1.2 9.38
    rect metal1 0.75 9.06 1.25 9.44
    rect metal1 0.885 [expr {$ytrack(ngate,VSS) - 0.16}] 1.115 9.44
    via1 1.0 $ytrack(ngate,VSS)
    lappend taps(ngate,VSS) 1.0
    tap_strip nsubdiff nsubdiffcont 0.6 $ytap(p) [expr {$x(p) + 0.5}] [expr {$ytap(p) + 0.5}]
    rect viali 0.8 [expr {$ytap(p) + 0.12}] 1.2 [expr {$ytap(p) + 0.38}]
    rect metal1 0.75 [expr {$ytap(p) + 0.06}] 1.25 [expr {$ytap(p) + 0.44}]
    rect metal1 0.885 [expr {$ytap(p) + 0.06}] 1.115 [expr {$ytrack(pgate,VDD) + 0.16}]
    via1 1.0 $ytrack(pgate,VDD)
    lappend taps(pgate,VDD) 1.0
    rect nwell 0.2 [expr {$base(pstrip) + $pitch * [llength $tracks(pstrip)]}] \
        [expr {$x(p) + 0.9}] [expr {$ytap(p) + 0.9}]

    # risers at the right end
    set rx $right
    foreach net $::buffer_risers {
        set ys {}
        foreach zone {ngate nstrip pstrip pgate} {
            if {[info exists taps($zone,$net)]} {
                set ty $ytrack($zone,$net)
                via2_pad $rx $ty
                lappend taps($zone,$net) $rx
                lappend ys $ty
            }
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$rx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$rx + 0.2}] [expr {[lindex $ys end] + 0.2}]
        set riser($net) $rx
        set rx [expr {$rx + 1.0}]
    }

    # pins reach the left edge
    set pins {VSS ngate VREF ngate FB ngate BUF_EN ngate VREFB nstrip GP pgate VDD pgate}
    foreach {net zone} $pins {
        lappend taps($zone,$net) 0.0
    }

    # tracks, drawn over their vias
    foreach zone {ngate nstrip pstrip pgate} {
        foreach group $tracks($zone) {
            foreach net $group {
                if {![info exists taps($zone,$net)]} continue
                set xs [lsort -real $taps($zone,$net)]
                set ty $ytrack($zone,$net)
                rect metal2 [expr {max(0.0, [lindex $xs 0] - 0.23)}] [expr {$ty - 0.15}] \
                            [expr {[lindex $xs end] + 0.23}] [expr {$ty + 0.15}]
            }
        }
    }

    # inner nets named on their first track, so that a bench can probe them
    # even in a layout that no longer matches the schematic
    set named [dict keys $pins]
    foreach zone {ngate nstrip pstrip pgate} {
        foreach group $tracks($zone) {
            foreach net $group {
                if {$net in $named || ![info exists taps($zone,$net)]} continue
                set x0 [lindex [lsort -real $taps($zone,$net)] 0]
                set ty $ytrack($zone,$net)
                box values [um [expr {$x0 - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x0 + 0.1}]] [um [expr {$ty + 0.1}]]
                label $net c metal2
                lappend named $net
            }
        }
    }

    # metal3 VSS shield over VREF and the input quad
    set shield [expr {[lindex $origin(xdr) 0] + 8.0}]
    rect metal3 0.0 0.5 $shield [expr {$ygate(n) + $top(n)}]
    via2_pad 1.6 $ytrack(ngate,VSS)
    rect metal2 1.0 [expr {$ytrack(ngate,VSS) - 0.15}] 1.8 [expr {$ytrack(ngate,VSS) + 0.15}]

    # compensation capacitors, bottom plates on a metal3 VSS plane
    device tanrota_buffer_cap sky130_fd_pr__cap_mim_m3_1 w 35 l 35 wmax 40 lmax 40
    lappend children tanrota_buffer_cap
    set x0 [expr {$rx + 2.0}]
    set columns [list [expr {$x0 + 19.0}] [expr {$x0 + 58.0}]]
    set rows {28.0 66.0}
    set index 1
    foreach y $rows {
        foreach cx $columns {
            place tanrota_buffer_cap xcc$index $cx $y
            incr index
        }
    }
    set width [expr {[lindex $columns 1] + 20.0}]
    set height [expr {max($height, [lindex $rows 1] + 20.0)}]
    rect metal3 $x0 2.0 $width $height
    rect metal3 [expr {$riser(VSS) - 0.2}] 2.0 $x0 3.0

    # G to the top plates on metal4
    set gy $ytrack(ngate,G)
    via3 $riser(G) $gy
    rect metal4 [expr {$riser(G) - 0.2}] [expr {$gy - 0.2}] [expr {[lindex $columns 1] + 2.0}] [expr {$gy + 1.8}]
    foreach cx $columns {
        rect metal4 [expr {$cx - 2.0}] $gy [expr {$cx + 2.0}] [expr {[lindex $rows 0] - 17.0}]
        rect metal4 [expr {$cx - 2.0}] [expr {[lindex $rows 0] + 17.0}] [expr {$cx + 2.0}] [expr {[lindex $rows 1] - 17.0}]
    }

    # ports
    foreach {net zone} $pins {
        set ty $ytrack($zone,$net)
        pin $net metal2 0.0 [expr {$ty - 0.15}] 0.5 [expr {$ty + 0.15}]
    }

    finish tanrota_buffer $children
}

draw_buffer
