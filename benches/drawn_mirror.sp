Tanrota drawn mirror testbench
* ---------------------------------------------------------------------------
* drawn_mirror.sp  TOP leg current of the drawn mirror
* ---------------------------------------------------------------------------

* supply and drain levels
* A and B sit at the PNP's VEB, which falls about 2 mV/K from 0.67 V at
* 27 C. TOP is held at its highest level, 0.97 V (code 0, ss_cold).
Vdd  vdd 0 {vdd}
Ba   a   0 V = 0.67 - 2m*(temper - 27)
Vtop top 0 0.97

* gate bias
* GP is servoed, as the core's amplifier does, so that leg 0 carries the
* 2.6 uA design current with its drain at the A level.
Iref d0  0   2.6u
Egp  gpd 0   d0 a 1000
Rgp  gpd gp  1k

* cell, legs 1 and 2 at the B and TOP levels
Xdut vdd gp d0 d1 d2 tanrota_mirror
Vb   d1 a   0
Vt   d2 top 0

.control
set num_threads=1
op
let top_pct = 100 * (i(vt) / 2.6e-6 - 1)
let b_pct   = 100 * (i(vb) / 2.6e-6 - 1)
let gp_v    = v(gp)
print top_pct b_pct gp_v
.endc

.end
