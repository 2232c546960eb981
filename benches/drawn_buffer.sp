Tanrota drawn output buffer testbench
* ---------------------------------------------------------------------------
* drawn_buffer.sp  offset and load regulation of the drawn buffer
* ---------------------------------------------------------------------------

* supply, input and enable
* VREF comes from an ideal 0.9 V source, so the figures are the buffer's own.
Vdd  vdd  0 {vdd}
Vddb vdd  vddb 0
Vref vref 0 0.9
Vben ben  0 {vdd}

* mirror leg replica, 2.6 uA
xgu  gpu gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
xgl  gp  gp  gpu vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
Igp  gp  0   2.6u

* cell, sensing its own output
Xdut vref vrefb vrefb ben gp vddb 0 tanrota_buffer
Cl   vrefb 0 2p
Rl   vrefb 0 1e12

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vrefb) - v(vref))
let iq_ua     = 1e6 * i(vddb)
print offset_mv iq_ua
alter rl 9k
op
let offset_load_mv = 1000 * (v(vrefb) - v(vref))
let load_mv        = 1000 * (op1.v(vrefb) - v(vrefb))
let iload_ua       = 1e6 * v(vrefb) / 9k
print offset_load_mv load_mv iload_ua
.endc

.end
