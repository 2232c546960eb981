* Cells handed to the sequencer bench, shortened to one kit cell
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 a_109_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__nor2_1

.subckt tanrota_sequencer CLK RST_N PH[0] PH[1] PH[2] PHB[0] PHB[1] PHB[2] VDD VSS
Xclk_buf CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__clkbuf_2
Xstate_0 clk_buf n5 RST_N VSS VSS VDD VDD state_0 sky130_fd_sc_hd__dfstp_1
Xstate_1 clk_buf state_0 RST_N VSS VSS VDD VDD state_1 sky130_fd_sc_hd__dfrtp_1
Xstate_2 clk_buf state_1 RST_N VSS VSS VDD VDD state_2 sky130_fd_sc_hd__dfrtp_1
Xn1 state_0 state_1 VSS VSS VDD VDD n1 sky130_fd_sc_hd__nor2b_1
Xn2 state_0 state_1 VSS VSS VDD VDD n2 sky130_fd_sc_hd__nand2b_1
Xn3 state_2 state_1 state_0 VSS VSS VDD VDD n3 sky130_fd_sc_hd__o21bai_1
Xn4 state_2 state_1 state_0 VSS VSS VDD VDD n4 sky130_fd_sc_hd__o21ba_1
Xn5 state_0 state_1 VSS VSS VDD VDD n5 sky130_fd_sc_hd__nor2_1
Xn6 state_0 state_1 state_2 VSS VSS VDD VDD n6 sky130_fd_sc_hd__nor3b_1
Xn7 state_0 state_1 state_2 VSS VSS VDD VDD n7 sky130_fd_sc_hd__or3b_1
XPH_0 n3 VSS VSS VDD VDD PH[0] sky130_fd_sc_hd__buf_2
XPH_1 n1 VSS VSS VDD VDD PH[1] sky130_fd_sc_hd__buf_2
XPH_2 n6 VSS VSS VDD VDD PH[2] sky130_fd_sc_hd__buf_2
XPHB_0 n4 VSS VSS VDD VDD PHB[0] sky130_fd_sc_hd__buf_2
XPHB_1 n2 VSS VSS VDD VDD PHB[1] sky130_fd_sc_hd__buf_2
XPHB_2 n7 VSS VSS VDD VDD PHB[2] sky130_fd_sc_hd__buf_2
Cwire1    clk_buf  VSS 3f
Cwire2    state_0  VSS 3f
Cwire3    state_1  VSS 3f
Cwire4    state_2  VSS 3f
Cwire5    n1       VSS 3f
Cwire6    n2       VSS 3f
Cwire7    n3       VSS 3f
Cwire8    n4       VSS 3f
Cwire9    n5       VSS 3f
Cwire10   n6       VSS 3f
Cwire11   n7       VSS 3f
Cwire12   PH[0]    VSS 3f
Cwire13   PH[1]    VSS 3f
Cwire14   PH[2]    VSS 3f
Cwire15   PHB[0]   VSS 3f
Cwire16   PHB[1]   VSS 3f
Cwire17   PHB[2]   VSS 3f
.ends tanrota_sequencer
