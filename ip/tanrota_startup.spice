* ---------------------------------------------------------------------------
* tanrota_startup.spice  start-up pull-down, released by PNP conduction
* ---------------------------------------------------------------------------

.subckt tanrota_startup GP X VDD VSS

* branch A replica
* A scaled leg feeds a PNP with a scaled R2 across it, like branch A. With
* little current the node sits at I R2, well below a VBE, so the sense only
* trips once the PNP conducts.
xmru rs  GP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/12.5 of a leg, about 0.22 uA
xmrl SNS GP  rs  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series half
xqr  VSS VSS SNS sky130_fd_pr__pnp_05v5_W3p40L3p40 ; replica of Q1
* The replica resistor is five long stripes rather than short units, because
* each unit is a behavioural source in simulation and costs transient time.
xrs1 SNS s1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=346 ; 5 x 1.09 MOhm, 12.5 x R2
xrs2 s1  s2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=346
xrs3 s2  s3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=346
xrs4 s3  s4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=346
xrs5 s4  VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=346

* sense inverter
xmsn ZN  SNS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, still releases on the 0.47 V of ss at 105 C
xmp1 ZN  VSS p1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, about 0.1 uA
xmp2 p1  VSS p2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; series
xmp3 p2  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; series

* pull-down on the mirror gate
* The pull-up charges this capacitor for about 5 us before the pull-down acts,
* so that a short dip of a running loop does not fire the start-up again.
xczn ZN  VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF delay
xmpd GP  ZN  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick of tens of uA, for a fast start at ss and -40 C

* amplifier output stage held off
* The Miller capacitor carries the kick on GP into X and turns the output
* stage on against it, so X is held at VDD while the kick lasts.
xmin ZB  ZN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, nothing on it but a gate
xmip ZB  ZN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpx X   ZB  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts X while ZN is high

.ends tanrota_startup
