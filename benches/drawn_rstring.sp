Tanrota drawn resistor string testbench
* ---------------------------------------------------------------------------
* drawn_rstring.sp  unit ratios of the drawn resistor string
* ---------------------------------------------------------------------------

* 0.1 V across each resistor, a few uA at most
* R1 runs from B to E8, held at 0 V so that its current is read there, and
* R2b from B to VSS. T0 sees the R3 base and the trim row, whose TOP floats.
Vss vss 0 0
Va  a   0 0.1
Vb  b   0 0.1
Ve8 e8  0 0
Vt0 t0  0 0.1

Xdut a b e8 top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss tanrota_rstring

.control
set num_threads=1
op

* resistances from the source currents
let r1   = 0.1 / i(ve8)
let r2a  = -0.1 / i(va)
let r2b  = -0.1 / (i(vb) + i(ve8))
let base = -0.1 / i(vt0)

* ratios against the unit counts: R1 is 11/15 of a unit, R2a and R2b 7, base 5
let r2a_pct  = 100 * (r2a / r1 / (7 * 15 / 11) - 1)
let r2b_pct  = 100 * (r2b / r1 / (7 * 15 / 11) - 1)
let base_pct = 100 * (base / r1 / (5 * 15 / 11) - 1)
let r1_kohm  = r1 / 1e3
let ratio_pct = r2a_pct
if abs(r2b_pct) gt abs(ratio_pct)
  let ratio_pct = r2b_pct
end
if abs(base_pct) gt abs(ratio_pct)
  let ratio_pct = base_pct
end
print r1_kohm r2a_pct r2b_pct base_pct ratio_pct
.endc

.end
