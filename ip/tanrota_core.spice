* ---------------------------------------------------------------------------
* tanrota_core.spice  analog core with phase lines as ports
* ---------------------------------------------------------------------------

.subckt tanrota_core VDD VSS PH[0] PH[1] PH[2] PHB[0] PHB[1] PHB[2]
+ TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF BUF_EN VREFB

* rotating legs
xmirror VDD GP D0 D1 D2 tanrota_mirror
xswitch D0 D1 D2 A B TOP PH[0] PH[1] PH[2] PHB[0] PHB[1] PHB[2] VDD VSS tanrota_switch

* Banba cell
xpnp    A E8 VSS tanrota_pnp
xrstring A B E8 TOP
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ VSS tanrota_rstring

* loop
xamp    B A GP X VDD VSS tanrota_amp
xstart  GP X VDD VSS tanrota_startup

* trim and filter
xtrim
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TAP VDD VSS tanrota_trim
xfilter TAP VREF VSS tanrota_filter

* output buffer
* Its sense input is tied to VREFB here, and its bias comes from the mirror
* gate GP. Adding it changed the mismatch draws of the other devices for a
* given seed (3.1 mV at VREF for tt, seed 1), so the seeded figures of runs
* before it are a different sample.
xbuffer VREF VREFB VREFB BUF_EN GP VDD VSS tanrota_buffer

* estimated wire loads
cwgp  GP  VSS 50f
cwd0  D0  VSS 20f
cwd1  D1  VSS 20f
cwd2  D2  VSS 20f
cwa   A   VSS 30f
cwb   B   VSS 30f
cwtop TOP VSS 30f
cwe8  E8  VSS 10f
cwx   X   VSS 10f
cwtap TAP VSS 20f

.ends tanrota_core
