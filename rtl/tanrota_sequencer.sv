// ---------------------------------------------------------------------------
// tanrota_sequencer.sv  three-phase rotation sequencer for the mirror legs
// ---------------------------------------------------------------------------

module tanrota_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    output logic [2:0] PH,
    output logic [2:0] PHB
);

    // state register, bit n is Qn
    // Keep this encoding through synthesis. A recoded state machine would
    // lose the recovery from the unused states.
    (* fsm_encoding = "none" *)
    logic [2:0] state;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            state <= 3'b001;
        else
            state <= {state[1], state[0], ~(state[0] | state[1])};
    end

    // phase decode
    // The unused states also decode to a single phase, which keeps one
    // mirror leg selected while the register recovers.
    assign PH[0] = state[0] | ~(state[1] | state[2]);
    assign PH[1] = state[1] & ~state[0];
    assign PH[2] = state[2] & ~(state[0] | state[1]);

    assign PHB = ~PH;

endmodule
