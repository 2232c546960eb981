Tanrota drawn start-up testbench
* ---------------------------------------------------------------------------
* drawn_startup.sp  pull-down current of the drawn start-up on GP
* ---------------------------------------------------------------------------

* GP at VDD, so the replica leg is off and ZN is high, as at power-up.
* X is held at the amplifier's level.
Vdd vdd 0 {vdd}
Vgp gp  0 {vdd}
Vx  x   0 1.0

Xdut gp x vdd 0 tanrota_startup

.control
set num_threads=1
op
let kick_ua = -1e6 * i(vgp)
let zn_v    = v(xdut.zn)
print kick_ua zn_v
.endc

.end
