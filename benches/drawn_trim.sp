Tanrota drawn trim tree testbench
* ---------------------------------------------------------------------------
* drawn_trim.sp  on-resistance of the drawn trim tree, codes 0 and 63
* ---------------------------------------------------------------------------

* supply and code lines, driven through 1 kOhm
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vcode code 0 0
Rc0  code trim0 1k
Rc1  code trim1 1k
Rc2  code trim2 1k
Rc3  code trim3 1k
Rc4  code trim4 1k
Rc5  code trim5 1k

* taps
* Every tap sits at one level, so only the selected path carries the test
* current. The levels are the lowest and highest taps that codes 0 and 63
* select on a centred part, 0.86 and 0.94 V.
Vtap tap 0 0.86
Iout out 0 1u

Xdut tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap tap
+ trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss tanrota_trim

.control
set num_threads=1

* code 0 at the lowest tap, code 63 at the highest
op
let ron0_kohm = (v(tap) - v(out)) / 1e-6 / 1e3
let supply = v(vdd)
alter vcode dc = $&supply
alter vtap dc = 0.94
op
let ron63_kohm = (v(tap) - v(out)) / 1e-6 / 1e3
let ron0_kohm  = op1.ron0_kohm

compose ron values $&ron0_kohm $&ron63_kohm
let ron_kohm = vecmax(ron)
print ron0_kohm ron63_kohm ron_kohm
.endc

.end
