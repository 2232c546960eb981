Tanrota drawn ripple filter testbench
* ---------------------------------------------------------------------------
* drawn_filter.sp  attenuation of the drawn ladder at the rotation frequency
* ---------------------------------------------------------------------------

* source and load
* The trim tree's tap drives IN, about 0.3 MOhm at its worst code, which is
* left out so that the figure is the ladder's own. OUT feeds only the gates
* of the buffer's input pair, whose source and FB follow VREF in the closed
* loop. The load is what does not follow: 27 fF of shielded wiring and gate
* fringe in the buffer's extraction and about 7 fF of overlap into the
* cascoded drains.
Vin  in  0 dc 0.9 ac 1
Cl   out 0 35f
Vss  vss 0 0

Xdut in out vss tanrota_filter

.control
set num_threads=1
ac lin 1 33.3k 33.3k
let atten_db = -db(v(out))
let mid_db   = -db(v(xdut.mid))
print atten_db mid_db
.endc

.end
