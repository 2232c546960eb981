* ---------------------------------------------------------------------------
* tanrota_pnp.spice  1 to 8 PNP array, common centroid
* ---------------------------------------------------------------------------

.subckt tanrota_pnp E1 E8 VSS

* centre device, branch A
xq1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit emitter in the middle of the 3 x 3 array

* ring of eight, branch B
* Eight separate instances, because copies made with m share one mismatch draw.
xq2a VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 1
xq2b VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 2
xq2c VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 3
xq2d VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 4
xq2e VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 5
xq2f VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 6
xq2g VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 7
xq2h VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40 ; ring position 8

.ends tanrota_pnp
