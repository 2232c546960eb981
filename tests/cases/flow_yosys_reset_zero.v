
module tanrota_sequencer(CLK, RST_N, PH, PHB);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output [2:0] PH;
  wire [2:0] PH;
  output [2:0] PHB;
  wire [2:0] PHB;
  wire _0_;
  wire \state[0] ;
  wire \state[1] ;
  wire \state[2] ;
  sky130_fd_sc_hd__nand2b_1 _1_ (
    .A_N(\state[0] ),
    .B(\state[1] ),
    .Y(PHB[1])
  );
  sky130_fd_sc_hd__o21bai_1 _2_ (
    .A1(\state[2] ),
    .A2(\state[1] ),
    .B1_N(\state[0] ),
    .Y(PH[0])
  );
  sky130_fd_sc_hd__o21ba_2 _3_ (
    .A1(\state[2] ),
    .A2(\state[1] ),
    .B1_N(\state[0] ),
    .X(PHB[0])
  );
  sky130_fd_sc_hd__nor2_1 _4_ (
    .A(\state[0] ),
    .B(\state[1] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nor3b_1 _5_ (
    .A(\state[0] ),
    .B(\state[1] ),
    .C_N(\state[2] ),
    .Y(PH[2])
  );
  sky130_fd_sc_hd__or3b_1 _6_ (
    .A(\state[0] ),
    .B(\state[1] ),
    .C_N(\state[2] ),
    .X(PHB[2])
  );
  sky130_fd_sc_hd__and2b_2 _7_ (
    .A_N(\state[0] ),
    .B(\state[1] ),
    .X(PH[1])
  );
  (* \always_ff  = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (
    .CLK(CLK),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(RST_N)
  );
  (* \always_ff  = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (
    .CLK(CLK),
    .D(\state[0] ),
    .Q(\state[1] ),
    .RESET_B(RST_N)
  );
  (* \always_ff  = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__dfrtp_1 \state[2]$_DFF_PN0_  (
    .CLK(CLK),
    .D(\state[1] ),
    .Q(\state[2] ),
    .RESET_B(RST_N)
  );
endmodule
