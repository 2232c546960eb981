Tanrota drawn switch matrix testbench
* ---------------------------------------------------------------------------
* drawn_switch.sp  on-resistance of the drawn switch matrix
* ---------------------------------------------------------------------------

* supply and phase 0 lines, driven through 1 kOhm
* Phase 0 routes leg 0 to A, leg 1 to B and leg 2 to TOP.
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vph0  ph0s  0 {vdd}
Vph1  ph1s  0 0
Vph2  ph2s  0 0
Vphb0 phb0s 0 0
Vphb1 phb1s 0 {vdd}
Vphb2 phb2s 0 {vdd}
Rph0  ph0s  ph0  1k
Rph1  ph1s  ph1  1k
Rph2  ph2s  ph2  1k
Rphb0 phb0s phb0 1k
Rphb1 phb1s phb1 1k
Rphb2 phb2s phb2 1k

* output levels
* A and B sit at the PNP's VEB (0.67 V at 27 C, about -2 mV/K) and TOP at
* its highest level, 0.97 V.
Ba   a   0 V = 0.67 - 2m*(temper - 27)
Bb   b   0 V = 0.67 - 2m*(temper - 27)
Vtop top 0 0.97

* legs at the design current
I0 0 d0 2.6u
I1 0 d1 2.6u
I2 0 d2 2.6u

Xdut d0 d1 d2 a b top ph0 ph1 ph2 phb0 phb1 phb2 vdd vss tanrota_switch

.control
set num_threads=1
op
let ron_a    = (v(d0) - v(a)) / 2.6e-6 / 1e3
let ron_b    = (v(d1) - v(b)) / 2.6e-6 / 1e3
let ron_top  = (v(d2) - v(top)) / 2.6e-6 / 1e3
compose ron values $&ron_a $&ron_b $&ron_top
let ron_kohm = vecmax(ron)
print ron_a ron_b ron_top ron_kohm
.endc

.end
