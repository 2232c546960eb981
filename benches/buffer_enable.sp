Tanrota output buffer, enable
* ---------------------------------------------------------------------------
* buffer_enable.sp  VREF's kick when the buffer is turned on
* ---------------------------------------------------------------------------
* The buffer alone behind the ripple ladder from a 0.9 V tap, with GP from a
* replica of one mirror leg and the 2 pF gate load on VREF. BUF_EN rises at
* 20 us through the bench source impedance.

Vdd  vdd  0 {vdd}
Vtap tap  0 0.9
Vben bend 0 pwl(0 0 20u 0 20.005u {vdd})
Rben bend ben 1k

* mirror leg replica, 2.6 uA
xgu  gpu gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
xgl  gp  gp  gpu vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
Igp  gp  0   2.6u

xfil  tap vref 0 tanrota_filter
xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xdut  vref vrefb vrefb ben gp vdd 0 tanrota_buffer
Cl    vrefb 0 2p

.control
set num_threads=1
tran 10n 400u 0 0.2u
meas tran vref_before find v(vref) at=19u
meas tran vref_top max v(vref) from=20u to=400u
meas tran vref_end find v(vref) at=399u
let kick_mv = 1000 * (vref_top - vref_before)
let end_mv = 1000 * (vref_end - vref_before)
print kick_mv end_mv
meas tran back_s when v(vref)=vref_before+0.0009 fall=last
let back_us = 1e6 * back_s - 20
print back_us
.endc

.end
