* ---------------------------------------------------------------------------
* tanrota_buffer.spice  unity-gain output buffer, VREF to VREFB
* ---------------------------------------------------------------------------
* A folded-cascode transconductor with an NMOS pair drives the gate of a
* native NMOS follower whose drain faces VDD through a native cascode, so
* that a supply tone meets the output resistance of both and not a PMOS
* output device. The follower's gate ranges from 0.49 V (ff, 105 C, no load)
* to 0.96 V (ss, -40 C, 100 uA), which the folded output covers at every
* corner. The pair's sources and drains are held to VSS-referred levels, so
* that a supply tone does not reach VREF through the pair's gate capacitance
* (a PMOS pair's tail, with 0.11 V of headroom at ss, -40 C and 1.62 V, put
* 29 mV/V on VREF).
* FB is the sense input, tied to VREFB at the core; it is a pin of its own so
* that a bench can break the loop at a gate and keep the operating point.

.subckt tanrota_buffer VREF VREFB FB BUF_EN GP VDD VSS

* enable
xmei ENB  BUF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; inverter, a gate load only
xmep ENB  BUF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen VDDB ENB    VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; feeds every current source, a few mV at 2.5 uA

* bias from the mirror gate
* Scaled copies of a mirror leg, so that the currents follow the core and
* reject a supply tone as the legs do.
xmbu nbu  GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/25 of a leg, about 0.31 uA
xmbl NB   GP  nbu  VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series half
xmnb NB   NB  VSS  VSS sky130_fd_pr__nfet_01v8     w=2 l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias diode
xmbo NB   ENB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the bias off
xmcu ncu  GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.31 uA for the load cascodes' gate
xmcl NBC  GP  ncu  VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series half
xmnc NBC  NBC VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow long diode, a cascode's VGS plus about 0.2 V
xmco NBC  ENB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, cascoded
xmt  TAIL NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=4  l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, 2 x bias, about 0.62 uA
xm1  C1   VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; lvt, conducts while VREF is low; 360 um2 for 0.34 mV of offset
xm2  C2   FB   TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matched to xm1
xmhu nhu  GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/25 of a leg, about 0.1 uA
xmhl NBH  GP  nhu  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series half
xmnh NBH  NBH TAIL VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard-VT diode on the tail: the cascodes leave the pair about 0.2 V at every corner
xmho NBH  ENB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds it off
xm1c F1   NBH  C1   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, holds the pair's drain still
xm2c F2   NBH  C2   VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode

* folding
* Each source is four W 10 / L 12 devices in series, the ratio of a W 5 / L 24
* device on four times its area, because its current error reaches the input
* through the pair's small gm (0.38 mV of offset at W 5).
xms1a s1a GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5/25 of a leg, about 0.52 uA
xms1b s1b GP  s1a  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms1c s1c GP  s1b  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms1d F1  GP  s1c  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2a s2a GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to xms1a to xms1d
xms2b s2b GP  s2a  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2c s2c GP  s2b  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms2d F2  GP  s2c  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1 D1   GP  F1   VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; folding cascode, gate at GP leaves 0.2 V to the source
xmp2 G    GP  F2   VDD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; folding cascode

* load, a cascoded mirror
xm3c D1   NBC N3   VSS sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
xm4c G    NBC N4   VSS sky130_fd_pr__nfet_01v8 w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
xm3  N3   D1  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, low gm for low offset
xm4  N4   D1  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xm3

* compensation
* The dominant pole sits at the follower's gate, against VSS, so that the
* gate stays still when VDD moves.
xcc1 G VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 4 x 2.45 pF
xcc2 G VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc3 G VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcc4 G VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xmgo G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the gate low when off

* output
* A native follower: its body sits at VSS, 0.9 V below its source, which an
* lvt device could not carry at 100 uA and ss, -40 C.
xmf  DF G VREFB VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; drawn as four fingers of W 10
xmsk VREFB NB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3 x bias, standing 0.93 uA

* drain cascode
* The follower's drain conductance passes a supply tone to VREFB that the
* loop suppresses too little at 10 kHz (-40 dB at 100 uA, ss, 105 C and
* 1.62 V). A native cascode holds the drain at a VSS-referred level. Its
* gate is the follower's gate shifted up by an lvt source follower, so it
* tracks the follower's gate-source voltage over load and corner and leaves
* each device about 0.2 V at the worst.
xmfc DS VC DF VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to xmf, four fingers of W 10
xmfe DS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; supply switch, wide: at 100 uA a W 10 switch's drop followed VDD
xmlu nlu GP  VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/25 of a leg, about 0.1 uA
xmll VC  GP  nlu  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series half
xmls VSS G   VC   VC  sky130_fd_pr__pfet_01v8_lvt w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 ; well on its source, so the supply does not reach it; 0.16 to 0.57 V of shift

.ends tanrota_buffer
