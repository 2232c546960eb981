* ---------------------------------------------------------------------------
* tanrota_switch.spice  transmission gates routing the legs
* ---------------------------------------------------------------------------

.subckt tanrota_switch D0 D1 D2 A B TOP PH[0] PH[1] PH[2] PHB[0] PHB[1] PHB[2] VDD VSS

* Leg i sits at position (i + phase) mod 3, with A, B and TOP as 0, 1 and 2.
* The phase decode is one-hot, so exactly one gate of each leg is on.

* leg 0
xn0a D0 PH[0]  A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp0a D0 PHB[0] A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn0b D0 PH[1]  B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp0b D0 PHB[1] B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn0top D0 PH[2]  TOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mostly off near 1 V, kept for low codes
xp0top D0 PHB[2] TOP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes TOP alone at ss and 1.62 V

* leg 1
xn1a D1 PH[2]  A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp1a D1 PHB[2] A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn1b D1 PH[0]  B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp1b D1 PHB[0] B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn1top D1 PH[1]  TOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mostly off near 1 V, kept for low codes
xp1top D1 PHB[1] TOP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes TOP alone at ss and 1.62 V

* leg 2
xn2a D2 PH[1]  A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp2a D2 PHB[1] A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn2b D2 PH[2]  B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, for low charge injection
xp2b D2 PHB[2] B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt minimum length
xn2top D2 PH[0]  TOP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mostly off near 1 V, kept for low codes
xp2top D2 PHB[0] TOP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes TOP alone at ss and 1.62 V

.ends tanrota_switch
