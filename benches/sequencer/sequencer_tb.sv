// ---------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the rotation sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PERIOD_NS   = 10000;     // 100 kHz
    localparam int HALF_NS     = PERIOD_NS / 2;
    localparam int SAMPLE_NS   = PERIOD_NS / 4;
    localparam int CONTROL_NS  = PERIOD_NS / 8;
    localparam int RESPONSE_NS = 100;
    localparam int WATCHDOG_NS = 2000000;

    localparam int START_EDGES    = 2;
    localparam int RESET_EDGES    = 2;
    localparam int ROTATION_EDGES = 9;
    localparam int RECOVERY_EDGES = 3;
    localparam int RESUME_EDGES   = 3;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    wire  [2:0] PH;
    wire  [2:0] PHB;

    tanrota_sequencer dut (.CLK(CLK), .RST_N(RST_N), .PH(PH), .PHB(PHB));

    // clock, rising edges at 5 us plus whole periods
    initial forever begin
        #(HALF_NS) CLK = 1'b1;
        #(HALF_NS) CLK = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    // Table of the register states (Q2 Q1 Q0), from the next-state rule
    // {Q1, Q0, NOR(Q0, Q1)} and the phase decode.
    function automatic logic [2:0] model_next(input logic [2:0] state);
        case (state)
            3'b000:  return 3'b001;
            3'b001:  return 3'b010;
            3'b010:  return 3'b100;
            3'b011:  return 3'b110;
            3'b100:  return 3'b001;
            3'b101:  return 3'b010;
            3'b110:  return 3'b100;
            3'b111:  return 3'b110;
            default: return 3'bxxx;
        endcase
    endfunction

    function automatic logic [2:0] model_phase(input logic [2:0] state);
        case (state)
            3'b010, 3'b110: return 3'b010;
            3'b100:         return 3'b100;
            3'b000, 3'b001, 3'b011, 3'b101, 3'b111:
                            return 3'b001;
            default:        return 3'bxxx;
        endcase
    endfunction

    logic [2:0] model_state;
    logic       model_load = 1'b0;
    logic [2:0] model_value;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            model_state <= 3'b001;
        else if (model_load)
            model_state <= model_value;
        else
            model_state <= model_next(model_state);
    end

    wire [2:0] model_ph = model_phase(model_state);

    // -----------------------------------------------------------------------
    // Check bookkeeping
    // -----------------------------------------------------------------------

    int errors       = 0;
    int checks       = 0;
    int unknown_bits = 0;
    int start_unknown_bits = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            errors++;
            $display("FAIL %s at %0.3f us: %s", name, $realtime / 1000.0, detail);
        end
    endtask

    function automatic int unknown_count(input logic [5:0] bits);
        int count = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(bits[i]))
                count++;
        return count;
    endfunction

    function automatic int phase_index(input logic [2:0] ph);
        case (ph)
            3'b001:  return 0;
            3'b010:  return 1;
            3'b100:  return 2;
            default: return -1;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Sampled checks
    // -----------------------------------------------------------------------

    // Outputs are sampled a quarter period after each clock edge. The order
    // check compares the sample after a rising edge with the one after the
    // rising edge before, and is skipped where RST_N was low at the edge or
    // fell after it.
    bit checking    = 1'b0;
    bit order_armed = 1'b0;
    bit clean_edge  = 1'b0;
    int last_phase  = -1;

    task automatic sample(input bit after_rise);
        int phase;
        string seen;
        phase = phase_index(PH);
        seen = $sformatf("PH %b PHB %b, model PH %b", PH, PHB, model_ph);

        if (checking) begin
            check($countones(PH) == 1 && !$isunknown(PH), "one_hot", seen);
            check(!$isunknown(PHB) && PHB === ~PH, "complement", seen);
            check(PH === model_ph && PHB === ~model_ph, "model", seen);
            if (!RST_N)
                check(PH === 3'b001, "reset_hold", seen);
            if (after_rise && order_armed && clean_edge && last_phase >= 0)
                check(phase == (last_phase + 1) % 3, "order",
                      $sformatf("phase %0d after phase %0d", phase, last_phase));
        end

        if (after_rise)
            last_phase = phase;
    endtask

    always @(negedge RST_N)
        clean_edge = 1'b0;

    always begin
        @(posedge CLK);
        clean_edge = RST_N;
        #(SAMPLE_NS) sample(1'b1);
        #(HALF_NS)   sample(1'b0);
    end

    // -----------------------------------------------------------------------
    // Stimulus steps
    // -----------------------------------------------------------------------

    // RST_N and the forces change an eighth of a period after a clock edge,
    // away from both edges and from the samples.
    task automatic after_rise(input int edges);
        if (edges > 0) begin
            repeat (edges) @(posedge CLK);
            #(CONTROL_NS);
        end
    endtask

    task automatic assert_reset();
        RST_N = 1'b0;
        #(RESPONSE_NS);
        check(PH === 3'b001 && PHB === 3'b110, "reset_async",
              $sformatf("PH %b PHB %b %0d ns after RST_N fell", PH, PHB, RESPONSE_NS));
    endtask

    // A gate-level flip-flop is a UDP whose output cannot be deposited, so
    // its D pin is forced over one rising edge instead. The RTL register is
    // forced over the same edge and keeps the value when released. Both
    // follow model_value, which holds still until the release. Icarus
    // evaluates a bit-select on the right of a force only once, hence the
    // separate wires.
    wire load_bit0 = model_value[0];
    wire load_bit1 = model_value[1];
    wire load_bit2 = model_value[2];

    task automatic load_state(input logic [2:0] value);
        @(negedge CLK);
        #(CONTROL_NS);
        checking    = 1'b0;
        order_armed = 1'b0;
        model_value = value;
        model_load  = 1'b1;
`ifdef GATES
        force dut.state_flop_0.D = load_bit0;
        force dut.state_flop_1.D = load_bit1;
        force dut.state_flop_2.D = load_bit2;
`else
        force dut.state = model_value;
`endif

        after_rise(1);
`ifdef GATES
        release dut.state_flop_0.D;
        release dut.state_flop_1.D;
        release dut.state_flop_2.D;
`else
        release dut.state;
`endif
        model_load = 1'b0;
        checking   = 1'b1;
        check(dut.state === value, "load",
              $sformatf("register %b after loading %b", dut.state, value));
    endtask

    task automatic recover_from(input logic [2:0] value);
        int edges = 0;
        load_state(value);
        while (!$onehot(dut.state) && edges < RECOVERY_EDGES) begin
            after_rise(1);
            edges++;
        end
        check($onehot(dut.state) === 1'b1, "recovery",
              $sformatf("register %b, %0d edges after loading %b", dut.state, edges, value));

        // the cycle must then hold
        after_rise(RECOVERY_EDGES - edges);
        order_armed = 1'b1;
        after_rise(RESUME_EDGES);
    endtask

    task automatic resume_after_release();
        for (int k = 1; k <= RESUME_EDGES; k++) begin
            after_rise(1);
            check(PH === (3'b001 << (k % 3)), "resume",
                  $sformatf("PH %b on edge %0d after release", PH, k));
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
`ifdef GATES
        $display("sequencer testbench, view = netlist");
`else
        $display("sequencer testbench, view = rtl");
`endif

        // reset from the unknown start, clock running
        after_rise(START_EDGES);
        start_unknown_bits = unknown_count({PHB, PH});
        RST_N = 1'b0;
        #(RESPONSE_NS);
        unknown_bits += unknown_count({PHB, PH});
        checking = 1'b1;
        after_rise(RESET_EDGES);
        unknown_bits += unknown_count({PHB, PH});
        RST_N = 1'b1;
        order_armed = 1'b1;
        resume_after_release();

        // rotation
        after_rise(ROTATION_EDGES);

        // recovery from every register state
        for (int state = 0; state < 8; state++)
            recover_from(state[2:0]);

        // reset between edges, away from phase 0
        for (int k = 0; k < 3 && model_ph === 3'b001; k++)
            after_rise(1);
        check(model_ph !== 3'b001, "reset_setup", "phase 0 still held before the reset");
        assert_reset();
        after_rise(RESET_EDGES);
        RST_N = 1'b1;
        resume_after_release();

        $display("summary errors = %0d unknown_bits = %0d start_unknown_bits = %0d checks = %0d",
                 errors, unknown_bits, start_unknown_bits, checks);
        $display("end of sequencer testbench");
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("watchdog: testbench stopped at %0.3f us", $realtime / 1000.0);
        $finish;
    end

endmodule
