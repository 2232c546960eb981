* ---------------------------------------------------------------------------
* tanrota.spice  reference top level with sequencer
* ---------------------------------------------------------------------------

.subckt tanrota VDD VSS CLK RST_N TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF BUF_EN VREFB

* The core comes first, so that its mismatch draws match those of the
* frozen-phase benches, which place it first too.
xcore VDD VSS PH0 PH1 PH2 PHB0 PHB1 PHB2
+ TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VREF BUF_EN VREFB tanrota_core
xsequencer CLK RST_N PH0 PH1 PH2 PHB0 PHB1 PHB2 VDD VSS tanrota_sequencer

* estimated wire loads, phase lines
cwph0  PH0  VSS 30f
cwph1  PH1  VSS 30f
cwph2  PH2  VSS 30f
cwphb0 PHB0 VSS 30f
cwphb1 PHB1 VSS 30f
cwphb2 PHB2 VSS 30f

.ends tanrota
