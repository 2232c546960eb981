# ---------------------------------------------------------------------------
# tanrota_amp.tcl  two-stage Miller error amplifier
# ---------------------------------------------------------------------------
# The input pair and the load are common-centroid quads, each in two rows
# with a dummy at either end. Each half of a side sits diagonally across from
# its other half, and every device carries its current left to right. The
# pair's sources and drains leave outwards, top row up and bottom row down,
# to tracks in the same order, so xm1 and xm2 see the same metal. The 14 um
# left of the pair is kept clear for the chopper's switches.

proc draw_amp {} {
    load tanrota_amp -silent
    device tanrota_amp_pair_t sky130_fd_pr__nfet_01v8     w 10   l 10 nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_pair_b sky130_fd_pr__nfet_01v8     w 10   l 10 nf 1 guard 0 topc 0 botc 1
    device tanrota_amp_load_t sky130_fd_pr__pfet_01v8_lvt w 8    l 20 nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_load_b sky130_fd_pr__pfet_01v8_lvt w 8    l 20 nf 1 guard 0 topc 0 botc 1
    device tanrota_amp_out    sky130_fd_pr__pfet_01v8_lvt w 16   l 20 nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_bias   sky130_fd_pr__pfet_01v8_lvt w 3    l 12 nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_stand  sky130_fd_pr__pfet_01v8     w 0.42 l 17 nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_sink   sky130_fd_pr__nfet_01v8     w 8    l 4  nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_tail   sky130_fd_pr__nfet_01v8     w 3    l 4  nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_diode  sky130_fd_pr__nfet_01v8     w 2    l 4  nf 1 guard 0 topc 1 botc 0
    device tanrota_amp_res    sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 317  nx 4 guard 1
    device tanrota_amp_zero   sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 63.4 nx 1 guard 1
    device tanrota_amp_cc     sky130_fd_pr__cap_mim_m3_1 w 35 l 35 wmax 35 lmax 35 nx 2 ny 2
    device tanrota_amp_cg     sky130_fd_pr__cap_mim_m3_1 w 35 l 35 wmax 35 lmax 35 nx 1 ny 2

    # supply spines and taps
    rect metal1 0.885 0.5 1.115 46.01
    rect metal1 0.885 47.2 1.115 95.8
    tap psub 0.5 0.5 119.7
    tap psub 0.5 15.25 91.6
    tap psub 0.5 45.6 91.6
    tap nsub 0.5 47.2 90.5
    tap nsub 0.5 72.3 90.5
    tap nsub 0.5 95.2 90.5
    rect nwell 0.2 46.6 91.6 96.0

    # bias and tail, sources on the VSS rail
    set y0 5.2
    foreach {name cell x w right gate} {
        xm6  tanrota_amp_sink  4.5 8 GP   NB
        xmt  tanrota_amp_tail  11  3 TAIL NB
        xmts tanrota_amp_diode 17  2 TAIL NS
        xmnb tanrota_amp_diode 23  2 NB   NB
        xmns tanrota_amp_diode 29  2 NS   NS
    } {
        array set below {GP 3.0 TAIL 2.3 NB 3.7 NS 4.4}
        array set above {NB 14.2 NS 14.9}
        set y [expr {$y0 + $w / 2.0 + 0.155}]
        mos $cell $name $x $y 4 $w t {VSS 0.705} [list $right $below($right)] [list $gate $above($gate) 0]
    }

    # input pair, bottom row D xm2 xm1 D, top row D xm1 xm2 D
    set bottom 24.055
    set top    36.72
    array set low  {VSS 16.0 TAIL 16.7 D1 17.4 X 18.1}
    array set high {X 42.7 D1 43.4 TAIL 44.1 VSS 45.805}
    foreach {column bottom_device top_device} {0 dummy dummy 1 xm2 xm1 2 xm1 xm2 3 dummy dummy} {
        set x [expr {22 + 12 * $column}]
        foreach device [list $bottom_device $top_device] row {bottom top} {
            set cell [expr {$row eq "bottom" ? "tanrota_amp_pair_t" : "tanrota_amp_pair_b"}]
            set side [expr {$row eq "bottom" ? "t" : "b"}]
            set y [set $row]
            set tracks [expr {$row eq "bottom" ? "low" : "high"}]
            set offset [expr {$row eq "bottom" ? -2 : 2}]
            switch $device {
                dummy {set nets {VSS VSS dummy}}
                xm1   {set nets {TAIL D1 INN}}
                xm2   {set nets {TAIL X INP}}
            }
            lassign $nets left right gate
            set gate_track [expr {$gate eq "INN" ? 30.05 : 30.75}]
            mos $cell ${device}_$row$column $x $y 10 10 $side \
                [list $left [set ${tracks}($left)]] [list $right [set ${tracks}($right)]] \
                [list $gate $gate_track $offset]
        }
    }

    # load, bottom row D xm3u xm4u D, top row D xm4l xm3l D
    set bottom 53.955
    set top    63.845
    array set low  {VDD 47.405 l3 48.3 l4 49.0}
    array set high {X 68.8 D1 69.5 l3 70.2 l4 70.9 VDD 71.6}
    foreach {column bottom_device top_device} {0 dummy dummy 1 xm3u xm4l 2 xm4u xm3l 3 dummy dummy} {
        set x [expr {12 + 22 * $column}]
        foreach device [list $bottom_device $top_device] row {bottom top} {
            set cell [expr {$row eq "bottom" ? "tanrota_amp_load_t" : "tanrota_amp_load_b"}]
            set side [expr {$row eq "bottom" ? "t" : "b"}]
            set y [set $row]
            set tracks [expr {$row eq "bottom" ? "low" : "high"}]
            switch $device {
                dummy {set nets {VDD VDD dummy}}
                xm3u  {set nets {VDD l3 D1}}
                xm4u  {set nets {VDD l4 D1}}
                xm3l  {set nets {l3 D1 D1}}
                xm4l  {set nets {l4 X D1}}
            }
            lassign $nets left right gate
            mos $cell ${device}_$row$column $x $y 20 8 $side \
                [list $left [set ${tracks}($left)]] [list $right [set ${tracks}($right)]] \
                [list $gate 58.9 [expr {$column == 1 ? -3 : 3}]]
        }
    }
    stub VDD 1.0 71.6 71.6

    # output stage and bias mirror
    mos tanrota_amp_out  xm5  12 83.755 20 16 t {VDD 72.505} {GP 73.4}  {X 92.7 0}
    mos tanrota_amp_bias xmbu 32 77.255 12 3  t {VDD 72.505} {nbu 74.1} {GB 93.4 0}
    mos tanrota_amp_bias xmbl 46 77.255 12 3  t {nbu 74.1}   {NB 74.8}  {GB 93.4 0}

    # standing bias, four in series, gates on VSS
    mos tanrota_amp_stand xms1 63.5 81 17 0.42 t {NS 76.0} {ns1 ""} {VSS 94.1 0}
    mos tanrota_amp_stand xms2 82   81 17 0.42 t {ns1 ""}  {ns2 ""} {VSS 94.1 0}
    mos tanrota_amp_stand xms3 82   85 17 0.42 t {ns3 ""}  {ns2 ""} {VSS 94.1 0}
    mos tanrota_amp_stand xms4 63.5 85 17 0.42 t {VDD ""}  {ns3 ""} {VSS 94.1 0}
    rect metal1 72.03 80.645 73.47 81.045
    rect metal1 72.03 84.645 73.47 85.045
    rect metal1 90.53 80.645 91.33 81.045
    rect metal1 90.53 84.645 91.33 85.045
    rect metal1 91.1 80.645 91.33 85.045
    rect metal1 54.2 84.645 54.97 85.045
    stub VDD 54.315 84.645 94.8
    stub VDD 1.0 94.8 94.8

    # zero resistor, X at the bottom head and cz at the top
    set xz 118.7
    set yz 45.0
    place tanrota_amp_zero xrz $xz $yz
    stub X  $xz [expr {$yz - 33.0}] 13.0
    stub cz $xz [expr {$yz + 33.0}] 77.7

    # bias resistor right of it, four stripes from GP to GB linked at
    # alternate ends, with the bottom heads level with the zero resistor's
    set xb 123.0
    set yb 171.8
    place tanrota_amp_res xrg $xb $yb
    for {set unit 0} {$unit < 3} {incr unit} {
        set x0 [expr {$xb - 1.755 - 0.295 + 1.17 * $unit}]
        set y [expr {$unit % 2 == 0 ? $yb + 159.2 : $yb - 159.8}]
        rect metal1 $x0 $y [expr {$x0 + 1.76}] [expr {$y + 0.6}]
    }
    stub GP [expr {$xb - 1.755}] [expr {$yb - 159.8}] 11.6
    stub GB [expr {$xb + 1.755}] [expr {$yb - 159.8}] 12.3

    # guard rings tied to the VSS tap below
    foreach layer {locali viali} {
        rect $layer 117.8 10.57 125.65 10.74
    }
    rect metal1 117.8 10.505 125.65 10.805
    rect metal1 117.7 0.7 117.93 10.8

    # capacitors: filter column on the left, Miller quad on the right
    set yc 132.5
    place tanrota_amp_cg xcg 18.93 $yc
    place tanrota_amp_cc xcc 76.82 $yc
    rect metal3 0.5 96.5 37.36 168.5
    rect metal3 39.36 96.5 114.28 168.5
    foreach x {18.2 57.06 95.12} {
        rect metal4 [expr {$x - 0.26}] 95.3 [expr {$x + 0.26}] 95.9
    }
    rect metal4 17.94 94.7 20.3 95.3
    rect metal4 56.8 94.7 118.95 95.3
    via34 20.0 95.0
    via34 118.7 95.0
    rect metal3 19.8 93.4 20.2 95.0
    via2_pad 20.0 93.4
    lappend ::span(GB,93.4) 20.0
    via1 1.0 95.6
    via2_pad 1.0 95.6
    rect metal3 0.8 95.6 1.2 96.6

    # trunks
    trunk TAIL 14.0  {2.3 16.7 44.1}
    trunk D1   66.0  {17.4 43.4 58.9 69.5}
    trunk X    67.0  {13.0 18.1 42.7 68.8 92.7}
    trunk NB   68.0  {3.7 14.2 74.8}
    trunk NS   69.0  {4.4 14.9 76.0}
    trunk VSS  70.0  {45.805 94.1}
    trunk l3   89.5  {48.3 70.2}
    trunk l4   90.2  {49.0 70.9}
    trunk GP   92.5  {3.0 11.6 73.4}
    rect metal3 92.3 73.4 92.7 96.6
    trunk GB   93.2  {12.3 93.4}
    trunk cz   118.7 {77.7 95.0}
    stub VSS 70.0 45.805 45.805
    stub VSS 1.0 16.0 16.0

    # ports on the left edge
    foreach {net y} {GP 3.0 X 18.1 INN 30.05 INP 30.75} {
        lappend ::span($net,$y) 0.25
    }
    tracks
    pin VSS metal1 0.885 2.0 1.115 3.0
    pin VDD metal1 0.885 50.0 1.115 51.0
    pin GP  metal2 0.0 2.85 1.0 3.15
    pin X   metal2 0.0 17.95 1.0 18.25
    pin INN metal2 0.0 29.9 1.0 30.2
    pin INP metal2 0.0 30.6 1.0 30.9

    finish tanrota_amp {tanrota_amp_pair_t tanrota_amp_pair_b tanrota_amp_load_t tanrota_amp_load_b
        tanrota_amp_out tanrota_amp_bias tanrota_amp_stand tanrota_amp_sink tanrota_amp_tail
        tanrota_amp_diode tanrota_amp_res tanrota_amp_zero tanrota_amp_cc tanrota_amp_cg}
}

draw_amp
