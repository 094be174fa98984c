// ----------------------------------------------------------------------------
// lc_clock_reset_tb.sv    unknown outputs of lc_clock around reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lc_clock_reset_tb;

    localparam real PERIOD = 250.0;
    localparam real STEP   = 5.0;
    localparam int  SETTLE = 2 + 16 + 12;

    // RESET_N starts unknown, so that every flop begins as X
    logic CLK     = 1'b0;
    logic RESET_N = 1'bx;
    wire  CHOP;
    wire  RUN;

    lc_clock dut (.CLK(CLK), .RESET_N(RESET_N), .CHOP(CHOP), .RUN(RUN));

    always #(PERIOD / 2) CLK = ~CLK;

    // ========================================================================
    // Sampling
    // ========================================================================

    int unknowns = 0;
    int samples  = 0;
    bit armed    = 1'b0;

    always @(posedge CLK)
        if (RESET_N === 1'b0)
            armed <= 1'b1;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic sample(input string when);
        if (armed) begin
            samples++;
            if (!known(CHOP) || !known(RUN)) begin
                unknowns++;
                $display("unknown at %0.3f ns (%s): CHOP=%b RUN=%b RESET_N=%b",
                         $realtime, when, CHOP, RUN, RESET_N);
            end
        end
    endtask

    always #(STEP) sample("step");

    always @(CHOP or RUN) sample("output change");

    always @(CLK) #0.001 sample("after CLK");

    always @(RESET_N) #0.001 sample("after RESET_N");

    // ========================================================================
    // Stimulus
    // ========================================================================

    // Phases of RESET_N edges against the CLK rising edge, in ns
    real phases [5] = '{0.0, 0.001, 60.0, PERIOD / 2, PERIOD - 0.001};

    task automatic at_phase(input real phase);
        @(posedge CLK);
        if (phase > 0)
            #(phase);
    endtask

    initial begin
        // unknown, then low
        repeat (3) @(posedge CLK);
        #40.0;
        RESET_N = 1'b0;
        repeat (3) @(posedge CLK);

        foreach (phases[release_index]) begin
            foreach (phases[assert_index]) begin
                // release and run into chopping
                at_phase(phases[release_index]);
                RESET_N = 1'b1;
                repeat (SETTLE + assert_index) @(posedge CLK);

                // assert asynchronously and hold
                at_phase(phases[assert_index]);
                RESET_N = 1'b0;
                repeat (2) @(posedge CLK);
            end
        end

        // pulses shorter than a CLK period, in the hold and while chopping
        foreach (phases[index]) begin
            at_phase(phases[index]);
            RESET_N = 1'b1;
            repeat (5) @(posedge CLK);
            #(PERIOD / 3);
            RESET_N = 1'b0;
            #(PERIOD / 5);
            RESET_N = 1'b1;
            repeat (SETTLE) @(posedge CLK);
            #(PERIOD / 7);
            RESET_N = 1'b0;
            #(PERIOD / 5);
            RESET_N = 1'b1;
            repeat (10) @(posedge CLK);
            RESET_N = 1'b0;
            repeat (2) @(posedge CLK);
        end

        // RESET_N released together with the CLK rising edge
        @(negedge CLK);
        #(PERIOD / 2);
        RESET_N = 1'b1;
        repeat (SETTLE) @(posedge CLK);

        if (samples == 0)
            unknowns++;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish(0);
    end

endmodule
