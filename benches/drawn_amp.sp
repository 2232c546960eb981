Tanrota drawn amplifier testbench
* ---------------------------------------------------------------------------
* drawn_amp.sp  open-loop gain of the drawn amplifier
* ---------------------------------------------------------------------------

* supply and node levels
* INN sits at the PNP's VEB, about 0.67 V at 27 C and -2 mV/K. The TOP leg
* is held at its highest level, 0.97 V.
Vdd  vdd 0 {vdd}
Ba   a   0 V = 0.67 - 2m*(temper - 27)
Vtop top 0 0.97

* loop closed at DC only
* The drawn mirror is GP's load. Leg 0 feeds 2.6 uA back to INP through
* 1e9 H, so the loop settles the leg at its design current, while 1 F holds
* the AC drive on INP.
Xmir  vdd gp d0 d1 d2 tanrota_mirror
Vb    d1  a   0
Vt    d2  top 0
Iref  d0  0   2.6u
Lloop d0  inp 1e9
Cin   inp drive 1
Vac   drive 0 dc 0 ac 1

Xdut inp a gp x vdd 0 tanrota_amp

.control
set num_threads=1
op
let gp_v = v(gp)
print gp_v
ac lin 1 0.1 0.1
let gain_db = db(v(gp) / v(inp))
print gain_db
.endc

.end
