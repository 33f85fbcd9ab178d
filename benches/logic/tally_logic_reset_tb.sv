// ============================================================================
// tally_logic_reset_tb.sv  unknown outputs of tally_logic after reset
// ============================================================================

`timescale 1ps / 1ps

// One copy of the logic at one clock ratio, from power-up with every
// register unknown
module tally_logic_reset_lane #(
    parameter real RATIO   = 20.0,
    parameter int  STROBES = 3
) ();

    localparam int OUTPUT_BITS = 17 + 1 + 96 + 1;

    wire         FSIG;
    wire         FWIN;
    logic        RST_N;
    logic [1:0]  WLEN = 2'd0;
    logic [1:0]  NPOW = 2'd2;
    logic [16:0] COUNT;
    logic        COUNT_VALID;
    logic [95:0] ACC;
    logic        ACC_OVF;

    tally_clocks clocks (
        .FSIG (FSIG),
        .FWIN (FWIN)
    );

    tally_logic dut (
        .FSIG        (FSIG),
        .FWIN        (FWIN),
        .RST_N       (RST_N),
        .WLEN        (WLEN),
        .NPOW        (NPOW),
        .COUNT       (COUNT),
        .COUNT_VALID (COUNT_VALID),
        .ACC         (ACC),
        .ACC_OVF     (ACC_OVF)
    );

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------

    bit watching = 1'b0;
    bit done     = 1'b0;
    int samples  = 0;
    int unknown  = 0;
    int strobes  = 0;
    int missing  = 0;

    // Each bit is compared on its own, as a reduction would hide an X
    // behind a Z or report one unknown word as one bit.
    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int                     result;
        outputs = {COUNT, COUNT_VALID, ACC, ACC_OVF};
        result  = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                result++;
        return result;
    endfunction

    always @(FWIN)
        if (watching) begin
            samples++;
            unknown += unknown_bits();
        end

    always @(negedge FWIN)
        if (watching && COUNT_VALID === 1'b1)
            strobes++;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic after_fall();
        @(negedge FWIN);
        #2;
    endtask

    task automatic idle_fwin(input int cycles);
        repeat (cycles) @(negedge FWIN);
        #2;
    endtask

    task automatic pause();
        #(clocks.fwin_period_ps() * 2);
    endtask

    // The first sample waits for three FSIG edges, up to 150 FWIN cycles at
    // the slow extreme, and a window at power 4 strobes 53 cycles after its
    // edge.
    task automatic run_strobes(input int wanted);
        int start;
        int cycles;
        start  = strobes;
        cycles = 0;
        while (strobes - start < wanted && cycles < 400 + (wanted + 1) * 64) begin
            @(negedge FWIN);
            cycles++;
        end
        #2;
        if (strobes - start < wanted)
            missing += wanted - (strobes - start);
    endtask

    initial begin
        // Power-up with both clocks stopped
        RST_N = 1'bx;
        clocks.set_ratio(RATIO);
        #2 RST_N = 1'b0;
        pause();
        RST_N    = 1'b1;
        watching = 1'b1;
        pause();
        clocks.start();
        run_strobes(STROBES);

        // Clocks running, reset in the middle of a multiply
        run_strobes(1);
        idle_fwin(30);
        RST_N = 1'b0;
        NPOW  = 2'd1;
        idle_fwin(3);
        RST_N = 1'b1;
        run_strobes(STROBES);

        // Asserted and released with both clocks stopped
        after_fall();
        clocks.stop();
        pause();
        RST_N = 1'b0;
        NPOW  = 2'd0;
        pause();
        RST_N = 1'b1;
        pause();
        clocks.start();
        run_strobes(STROBES);

        // Asserted with the clocks stopped, released with them running
        after_fall();
        clocks.stop();
        pause();
        RST_N = 1'b0;
        NPOW  = 2'd3;
        pause();
        clocks.start();
        idle_fwin(4);
        RST_N = 1'b1;
        run_strobes(STROBES);

        // Asserted with the clocks running, released with them stopped
        idle_fwin(9);
        RST_N = 1'b0;
        NPOW  = 2'd2;
        idle_fwin(2);
        clocks.stop();
        pause();
        RST_N = 1'b1;
        pause();
        clocks.start();
        run_strobes(STROBES);

        done = 1'b1;
    end

endmodule

module tally_logic_reset_tb;

    tally_logic_reset_lane #(.RATIO(20.0), .STROBES(3)) fast ();
    tally_logic_reset_lane #(.RATIO(0.02), .STROBES(3)) slow ();

    initial begin
        wait (fast.done && slow.done);
        $display("fast lane: %0d samples, %0d strobes, %0d unknown output bits",
                 fast.samples, fast.strobes, fast.unknown);
        $display("slow lane: %0d samples, %0d strobes, %0d unknown output bits",
                 slow.samples, slow.strobes, slow.unknown);
        $display("reset test: %0d samples, %0d strobes missing, %0d unknown output bits",
                 fast.samples + slow.samples, fast.missing + slow.missing,
                 fast.unknown + slow.unknown);
        $finish;
    end

    // Watchdog
    initial begin
        #(longint'(20_000) * 680_000_000);
        $display("tally_logic_reset_tb: watchdog expired");
        $finish;
    end

endmodule
