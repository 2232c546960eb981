# ---------------------------------------------------------------------------
# tanrota_startup.tcl  start-up pull-down and branch-A replica
# ---------------------------------------------------------------------------
# The replica resistor is five long stripes in one array on the right. The
# PNP sits beside the sense inverter, with its base bridged to its collector
# ring as in the PNP array.

proc draw_startup {} {
    load tanrota_startup -silent
    device tanrota_startup_leg   sky130_fd_pr__pfet_01v8_lvt w 2    l 12 nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_weak  sky130_fd_pr__pfet_01v8     w 0.42 l 20 nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_pinv  sky130_fd_pr__pfet_01v8     w 0.42 l 1  nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_lift  sky130_fd_pr__pfet_01v8     w 1    l 1  nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_sense sky130_fd_pr__nfet_01v8_lvt w 4    l 1  nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_kick  sky130_fd_pr__nfet_01v8     w 1    l 1  nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_ninv  sky130_fd_pr__nfet_01v8     w 0.42 l 1  nf 1 guard 0 topc 1 botc 0
    device tanrota_startup_res   sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 346 nx 5 guard 1
    device tanrota_startup_delay sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4

    # rails and well
    tap psub 0.5 0.5 65.0
    tap nsub 0.5 38.6 64.5
    rect nwell 0.2 38.2 65.0 50.3

    # sense inverter, pull-down and ZB inverter, sources on the VSS rail
    set y0 3.8
    foreach {name cell x w right gate track} {
        xmsn tanrota_startup_sense 4   4    ZN 8.9 SNS
        xmpd tanrota_startup_kick  7.5 1    GP 9.6 ZN
        xmin tanrota_startup_ninv  11  0.42 ZB 9.6 ZN
    } {
        array set below {ZN 1.6 GP 2.3 ZB 3.0}
        set y [expr {$y0 + $w / 2.0 + 0.155}]
        mos $cell $name $x $y 1 $w t {VSS 0.705} [list $right $below($right)] [list $track $gate 0]
    }

    # replica PNP, emitter on SNS
    set px 16.0
    set py 1.5
    box values [um $px] [um $py] [um $px] [um $py]
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 xqr nx 1 ny 1
    rect locali [expr {$px + 0.5}] [expr {$py + 3.1}] [expr {$px + 1.05}] [expr {$py + 3.6}]
    rect locali [expr {$px + 0.3}] [expr {$py + 0.15}] [expr {$px + 6.4}] [expr {$py + 0.6}]
    rect viali  [expr {$px + 0.5}] [expr {$py + 0.29}] [expr {$px + 6.2}] [expr {$py + 0.46}]
    rect metal1 [expr {$px + 0.4}] [expr {$py + 0.2}]  [expr {$px + 6.3}] [expr {$py + 0.55}]
    rect metal1 [expr {$px + 0.5}] 0.7 [expr {$px + 1.5}] [expr {$py + 0.3}]
    set cx [expr {$px + 3.35}]
    set cy [expr {$py + 3.35}]
    rect metal2 [expr {$cx - 0.75}] [expr {$cy - 0.75}] [expr {$cx + 0.75}] [expr {$cy + 0.75}]
    rect via1   [expr {$cx - 0.6}] [expr {$cy - 0.6}] [expr {$cx + 0.6}] [expr {$cy + 0.6}]
    lappend ::span(SNS,4.0) $cx

    # delay capacitor, top plate on ZN, bottom plate on VSS
    place tanrota_startup_delay xczn 13.0 24.0
    rect metal4 12.0 34.5 13.0 36.6
    rect metal4 12.0 36.0 27.25 36.6
    via34 27.0 36.3
    rect metal3 25.0 12.6 25.7 35.4

    # replica leg, ZB inverter and X lift
    mos tanrota_startup_leg  xmru 7  43.755 12 2    t {VDD 38.805} {rs 39.7}  {GP 45.7 0}
    mos tanrota_startup_leg  xmrl 21 43.755 12 2    t {rs 39.7}    {SNS 40.4} {GP 45.7 0}
    mos tanrota_startup_pinv xmip 30 42.965 1  0.42 t {VDD 38.805} {ZB 41.1}  {ZN 46.4 0}
    mos tanrota_startup_lift xmpx 33 43.255 1  1    t {VDD 38.805} {X 41.8}   {ZB 47.1 0}

    # weak pull-up, three in series, gates on VSS
    mos tanrota_startup_weak xmp1 11   48.865 20 0.42 t {ZN 46.4} {p1 ""}      {VSS 50.0 0}
    mos tanrota_startup_weak xmp2 32.2 48.865 20 0.42 t {p1 ""}   {p2 ""}      {VSS 50.0 0}
    mos tanrota_startup_weak xmp3 53.4 48.865 20 0.42 t {p2 ""}   {VDD 38.805} {VSS 50.0 0}
    rect metal1 21.03 48.51 22.17 48.91
    rect metal1 42.23 48.51 43.37 48.91

    # replica resistor, SNS at unit 0 to VSS at unit 4
    set xr 70.3
    set yr 177.4
    place tanrota_startup_res xrs $xr $yr
    for {set unit 0} {$unit < 4} {incr unit} {
        set x0 [expr {$xr - 2.635 + 1.17 * $unit}]
        set y [expr {$unit % 2 == 0 ? $yr + 173.7 : $yr - 174.3}]
        rect metal1 $x0 $y [expr {$x0 + 1.76}] [expr {$y + 0.6}]
    }
    stub SNS [expr {$xr - 2.34}] [expr {$yr - 174.3}] 4.0
    foreach {y0 y1} {1.67 1.84 352.96 353.13} {
        foreach layer {locali viali} {
            rect $layer 68.0 $y0 73.4 $y1
        }
        rect metal1 68.0 [expr {$y0 - 0.065}] 73.4 [expr {$y1 + 0.065}]
    }
    rect metal1 72.345 351.8 72.935 353.2
    rect metal1 68.0 0.7 68.5 1.8

    # trunks
    stub VSS 25.5 0.705 0.705
    trunk VSS 25.5 {0.705 50.0}
    trunk ZN  27.0 {1.6 9.6 36.3 46.4}
    trunk GP  27.8 {2.3 45.7}
    trunk ZB  28.6 {3.0 41.1 47.1}
    trunk SNS 64.0 {4.0 8.9 40.4}

    # ports on the left edge
    foreach {net y} {GP 2.3 X 41.8} {
        lappend ::span($net,$y) 0.25
    }
    tracks
    pin VSS metal1 0.5 0.5 1.5 0.91
    pin VDD metal1 0.5 38.6 1.5 39.01
    pin GP  metal2 0.0 2.15 1.0 2.45
    pin X   metal2 0.0 41.65 1.0 41.95

    finish tanrota_startup {tanrota_startup_leg tanrota_startup_weak tanrota_startup_pinv
        tanrota_startup_lift tanrota_startup_sense tanrota_startup_kick tanrota_startup_ninv
        tanrota_startup_res tanrota_startup_delay}
}

draw_startup
