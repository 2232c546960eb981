Tanrota output buffer, DC
* ---------------------------------------------------------------------------
* buffer_dc.sp  offset, load regulation, quiescent and off current
* ---------------------------------------------------------------------------
* The buffer alone, fed through VREF's source impedance (the ripple ladder)
* from a 0.9 V tap, with GP from a replica of one mirror leg at its design
* current. Mismatch is the trim bench's business; this deck gives the
* systematic offset.

Vdd  vdd  0 {vdd}
Vddb vdd  vddb 0
Vtap tap  0 0.9
Vben ben  0 {vdd}

* mirror leg replica, 2.6 uA
xgu  gpu gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
xgl  gp  gp  gpu vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
Igp  gp  0   2.6u

xfil tap vref 0 tanrota_filter
xdut vref vrefb vrefb ben gp vddb 0 tanrota_buffer
Cl   vrefb 0 2p
Rl   vrefb 0 1e12

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vrefb) - v(vref))
let iq_ua     = 1e6 * i(vddb)
let gate_v    = v(xdut.g)
print offset_mv iq_ua gate_v
alter rl 9k
op
let load_mv  = 1000 * (op1.v(vrefb) - v(vrefb))
let iload_ua = 1e6 * v(vrefb) / 9k
let gate_load_v = v(xdut.g)
print load_mv iload_ua gate_load_v
alter vben dc=0
op
let off_na      = 1e9 * i(vddb)
let off_vrefb_v = v(vrefb)
print off_na off_vrefb_v
.endc

.end
