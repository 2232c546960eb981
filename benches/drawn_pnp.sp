Tanrota drawn PNP array testbench
* ---------------------------------------------------------------------------
* drawn_pnp.sp  delta VBE of the drawn 1 to 8 PNP array
* ---------------------------------------------------------------------------

* branch currents, the 1.25 uA PTAT share of the core at 27 C
Vss vss 0 0
I1  0 e1 1.25u
I8  0 e8 1.25u

Xdut e1 e8 vss tanrota_pnp

.control
set num_threads=1
op
let dvbe_mv = 1000 * (v(e1) - v(e8))
print dvbe_mv
.endc

.end
