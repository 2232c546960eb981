Tanrota output buffer, loop gain
* ---------------------------------------------------------------------------
* buffer_ac.sp  phase margin of the buffer's loop at a load
* ---------------------------------------------------------------------------
* The buffer alone, fed through the ripple ladder from a 0.9 V tap, with GP
* from a replica of one mirror leg. The loop is broken at the sense gate FB:
* a large inductor keeps FB at VREFB's DC level and a large capacitor injects
* the test signal, so the operating point is the closed loop's. FB is a gate,
* so the break loads neither side. A second run closes the loop and gives the
* buffer's own rejection of a 10 kHz supply tone, with GP from the replica.

Vdd  vdd  0 dc {vdd} ac 0
Vtap tap  0 0.9
Vben ben  0 {vdd}

* mirror leg replica, 2.6 uA
xgu  gpu gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
xgl  gp  gp  gpu vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58
Igp  gp  0   2.6u

xfil tap vref 0 tanrota_filter
xdut vref vrefb fb ben gp vdd 0 tanrota_buffer
Cl   vrefb 0 {cload}
Rl   vrefb 0 {rload}

* loop break
Lb   vrefb fb  1e9
Cb   fb    inj 1e9
Vinj inj   0   dc 0 ac 1

.control
set num_threads=1
ac dec 40 10 100meg
let t   = -v(vrefb) / v(fb)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tdb=0
meas ac phase_deg find tph at=ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = tdb[0]
print pm_deg ugf_hz dc_gain_db
* the loop closed again, for the supply rejection of the buffer alone
alter lb 1e-9
alter cb 1e-18
alter vinj acmag=0
alter vdd acmag=1
ac lin 1 10k 10k
let psrr_buffer_db = -db(v(vrefb))
print psrr_buffer_db
.endc

.end
