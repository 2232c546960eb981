* ---------------------------------------------------------------------------
* tanrota_mirror.spice  three rotating PMOS mirror legs
* ---------------------------------------------------------------------------

.subckt tanrota_mirror VDD GP D0 D1 D2

* legs
* Each leg is two W 25 / L 12 devices in series: 600 um2 gives about 0.25%
* current sigma, and the model bins stop near L 20 um. Each device is drawn as
* two W 12.5 halves in parallel, so that the upper devices and the lower
* devices each sit on a common centroid of their own. The lower device is the
* saturated one and weighs about twice the upper in the leg current.
xm0ua n0 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; lvt, Vov about 0.35 V at 2.6 uA
xm0ub n0 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; other half
xm0la D0 GP n0  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; series half of leg 0
xm0lb D0 GP n0  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1ua n1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; same as leg 0
xm1ub n1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1la D1 GP n1  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1lb D1 GP n1  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2ua n2 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; same as leg 0
xm2ub n2 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2la D2 GP n2  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm2lb D2 GP n2  VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58

* end dummies, two a row
xmd0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58 ; held off
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmd3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=12 ad=3.625 as=3.625 pd=25.58 ps=25.58

.ends tanrota_mirror
