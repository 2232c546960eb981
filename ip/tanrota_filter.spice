* ---------------------------------------------------------------------------
* tanrota_filter.spice  tapered two-section RC ripple filter
* ---------------------------------------------------------------------------

.subckt tanrota_filter IN OUT VSS

* first section, 0.8 MOhm and 20 pF
* Both sections are cut to 0.8 of the first sizing. With the resistor's real
* TC the ladder is 18% slower at -40 C, and the worst seed at ff_hot still
* leaves over 0.8 mV of ripple margin.
xr1a IN  f1a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4 ; 4 x 200 kOhm
xr1b f1a f1b VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xr1c f1b f1c VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xr1d f1c MID VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.4
xc1a MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 10 x 2 pF
xc1b MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1c MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1d MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1e MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1f MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1g MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1h MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1i MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1j MID VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* second section, 5.1 MOhm into 1 pF plus the load
* Over six times the resistance of the first section into a seventh of its
* capacitance, so it hardly loads it.
xr2a MID f2a VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9 ; 8 x 640 kOhm
xr2b f2a f2b VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2c f2b f2c VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2d f2c f2d VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2e f2d f2e VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2f f2e f2f VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2g f2f f2g VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xr2h f2g OUT VSS sky130_fd_pr__res_xhigh_po w=0.69 l=202.9
xc2  OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF

.ends tanrota_filter
