// ----------------------------------------------------------------------------
// lc_clock_tb.sv    self-checking testbench of lc_clock
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lc_clock_tb;

    // ========================================================================
    // Timing and channel model
    // ========================================================================

    localparam real PERIOD      = 250.0;
    localparam int  SYNC_STAGES = 2;
    localparam int  HOLD_CYCLES = 16;
    localparam int  DIVIDE      = 8;
    localparam int  WINDOWS     = 12;

    localparam real VREF        = 0.1;
    localparam real GAIN        = 25.0;
    localparam real NOISE_GAIN  = 26.0;
    localparam real SHUNT       = 10e-3;
    localparam real OFFSET      = 2e-3;
    localparam real IDEAL       = VREF + GAIN * SHUNT;
    localparam real TOLERANCE   = 1e-9;

    logic CLK     = 1'b0;
    logic RESET_N = 1'b0;
    wire  CHOP;
    wire  RUN;

    lc_clock dut (.CLK(CLK), .RESET_N(RESET_N), .CHOP(CHOP), .RUN(RUN));

    always #(PERIOD / 2) CLK = ~CLK;

    // The chopper turns the input offset over with CHOP, the signal not
    function automatic real out_i();
        return IDEAL + NOISE_GAIN * OFFSET * (CHOP ? -1.0 : 1.0);
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real target);
        return value - target < 1e-3 && target - value < 1e-3;
    endfunction

    // CLK rising edges since RESET_N was released
    int edges = 0;

    always @(posedge CLK or negedge RESET_N)
        if (!RESET_N)
            edges = 0;
        else
            edges = edges + 1;

    // RUN delay
    int  run_rises = 0;
    real run_rise  = 0.0;

    always @(posedge RUN) begin
        run_rises++;
        run_rise = $realtime;
        check(edges == SYNC_STAGES + HOLD_CYCLES,
              $sformatf("RUN rose %0d CLK edges after release, expected %0d",
                        edges, SYNC_STAGES + HOLD_CYCLES));
    end

    always @(negedge RUN)
        check(!RESET_N, "RUN fell with RESET_N high");

    // CHOP period and duty
    real chop_rise = -1.0;
    real chop_fall = -1.0;
    int  chop_edges;

    always @(posedge CHOP) begin
        check(RUN === 1'b1, "CHOP rose with RUN low");
        if (chop_rise < 0) begin
            check(near($realtime - run_rise, PERIOD * DIVIDE / 2),
                  $sformatf("first CHOP rise %0.3f ns after RUN, expected %0.3f ns",
                            $realtime - run_rise, PERIOD * DIVIDE / 2));
        end else begin
            check(near($realtime - chop_rise, PERIOD * DIVIDE),
                  $sformatf("CHOP period %0.3f ns", $realtime - chop_rise));
            check(chop_edges == DIVIDE,
                  $sformatf("CHOP period of %0d CLK edges", chop_edges));
            check(near($realtime - chop_fall, PERIOD * DIVIDE / 2),
                  $sformatf("CHOP low for %0.3f ns", $realtime - chop_fall));
        end
        chop_rise  = $realtime;
        chop_edges = 0;
    end

    always @(negedge CHOP)
        if (RESET_N) begin
            check(near($realtime - chop_rise, PERIOD * DIVIDE / 2),
                  $sformatf("CHOP high for %0.3f ns", $realtime - chop_rise));
            chop_fall = $realtime;
        end

    always @(posedge CLK)
        chop_edges++;

    // CHOP held while RUN is low
    always @(negedge CLK)
        if (RUN !== 1'b1)
            check(CHOP === 1'b0, "CHOP not low while RUN is low");

    // Averaged output over whole CHOP periods. The model changes only at CLK
    // rising edges, so one sample at each falling edge gives the exact mean.
    real sum     = 0.0;
    int  samples = 0;
    int  windows = 0;
    bit  open    = 1'b0;

    always @(negedge CLK)
        if (open) begin
            sum += out_i();
            samples++;
        end else if (RESET_N && RUN !== 1'b1) begin
            check(out_i() == IDEAL + NOISE_GAIN * OFFSET, "output chopped before RUN");
        end

    always @(posedge CHOP) begin
        if (open) begin
            check(samples == DIVIDE, $sformatf("window of %0d samples", samples));
            check(sum / samples - IDEAL < TOLERANCE && IDEAL - sum / samples < TOLERANCE,
                  $sformatf("OUT_I mean %0.9f V, expected %0.9f V", sum / samples, IDEAL));
            windows++;
        end
        open    = 1'b1;
        sum     = 0.0;
        samples = 0;
    end

    always @(negedge RESET_N) begin
        open      = 1'b0;
        chop_rise = -1.0;
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    initial begin
        // power-up reset, released between CLK edges
        #(5 * PERIOD + 60.0);
        check(CHOP === 1'b0 && RUN === 1'b0, "outputs not low in reset");
        RESET_N = 1'b1;
        repeat (SYNC_STAGES + HOLD_CYCLES + DIVIDE * WINDOWS) @(posedge CLK);

        // reset in the middle of a high CHOP phase
        @(posedge CHOP);
        #(1.3 * PERIOD);
        RESET_N = 1'b0;
        #1;
        check(CHOP === 1'b0 && RUN === 1'b0, "outputs not low at once after reset");
        repeat (3) begin
            @(negedge CLK);
            check(CHOP === 1'b0 && RUN === 1'b0, "outputs not low in reset");
        end

        // release just after a CLK edge
        @(posedge CLK);
        #0.01;
        RESET_N = 1'b1;
        repeat (SYNC_STAGES + HOLD_CYCLES + DIVIDE * WINDOWS) @(posedge CLK);
        #(PERIOD / 2);

        check(run_rises == 2, $sformatf("RUN rose %0d times, expected 2", run_rises));
        check(windows >= 2 * WINDOWS - 2,
              $sformatf("%0d whole CHOP periods averaged", windows));
        report();
    end

    // A CHOP that never rises would leave the stimulus waiting forever
    initial begin
        #(1000 * PERIOD);
        check(1'b0, "time-out");
        report();
    end

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

endmodule
