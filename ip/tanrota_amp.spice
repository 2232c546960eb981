* ---------------------------------------------------------------------------
* tanrota_amp.spice  two-stage Miller error amplifier
* ---------------------------------------------------------------------------

.subckt tanrota_amp INP INN GP X VDD VSS

* bias from the mirror gate
* The bias follows the core current, so that a supply tone does not reach GP
* through the output sink. Its gate is filtered to VDD above about 8 kHz,
* because the sink path is positive feedback and would eat the phase margin.
* The bias resistor is four long stripes rather than short units, because
* each unit is a behavioural source in simulation and costs transient time.
xrg1 GP  g1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=317 ; 4 x 1 MOhm
xrg2 g1  g2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=317
xrg3 g2  g3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=317
xrg4 g3  GB  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=317
xcg1 GB  VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2 x 2.45 pF, pole near 8 kHz
xcg2 GB  VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xmbu nbu GB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/25 of a leg, about 0.34 uA
xmbl NB  GB  nbu VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series half
xmnb NB  NB  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias diode

* standing bias
* A small tail current that needs no core current keeps the input stage alive
* while the core starts. It feeds the tail alone, because a supply-dependent
* current in the output sink would put the supply tone on GP.
* The standing current grows with the supply (at ss and -40 C, 2.5 times more
* at 1.98 V than at 1.62 V). Its share of the tail is kept to one unit, since
* at two units the pair's gm put the crossover at 266 kHz and the phase
* margin at 42 degrees there.
xmns NS  NS  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 ; standing bias diode
xms1 NS  VSS ns1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 4 in series, about 0.1 uA
xms2 ns1 VSS ns2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 ns2 VSS ns3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 ns3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input stage
xmt  TAIL NB  VSS  VSS sky130_fd_pr__nfet_01v8 w=3  l=4  ad=0.87 as=0.87 pd=6.58  ps=6.58  ; 1.5 x bias, about 0.5 uA
xmts TAIL NS  VSS  VSS sky130_fd_pr__nfet_01v8 w=2  l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58  ; 1 x standing bias, about 0.1 uA
xm1  D1   INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8  as=5.8  pd=40.58 ps=40.58 ; 200 um2, offset sigma about 0.24 mV
xm2  X    INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8  as=5.8  pd=40.58 ps=40.58 ; matched to xm1
xm3u l3   D1  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long load, low gm for low offset
xm3l D1   D1  l3   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series half
xm4u l4   D1  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xm3u
xm4l X    D1  l4   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; series half

* output stage
xm5  GP   X   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; load density at 1.4 uA, no systematic offset
xm6  GP   NB  VSS  VSS sky130_fd_pr__nfet_01v8     w=8  l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 x bias, sinks 1.4 uA

* compensation
xrz  X    cz  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4 ; 200 kOhm, zero below the output pole, one unit
xcc1 cz   GP  sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; Cc 4 x 2.45 pF
xcc2 cz   GP  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 cz   GP  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 cz   GP  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends tanrota_amp
