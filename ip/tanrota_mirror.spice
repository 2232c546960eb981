* ---------------------------------------------------------------------------
* tanrota_mirror.spice  three rotating PMOS mirror legs
* ---------------------------------------------------------------------------

.subckt tanrota_mirror VDD GP D0 D1 D2

* legs
* Each leg is two W 25 / L 12 devices in series: 600 um2 gives about 0.25%
* current sigma, and the model bins stop near L 20 um.
xm0u n0 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; lvt, Vov about 0.35 V at 2.6 uA
xm0l D0 GP n0  VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; series half of leg 0
xm1u n1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; same as leg 0
xm1l D1 GP n1  VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; same as leg 0
xm2u n2 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; same as leg 0
xm2l D2 GP n2  VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; same as leg 0

* end dummies
xmd0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; held off
xmd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; held off

.ends tanrota_mirror
