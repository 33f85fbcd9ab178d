// ============================================================================
// tally_logic_reset_tb.sv  unknown outputs of the isolated logic after reset
// ============================================================================

`timescale 1ps / 1ps

// One copy of the logic at one clock ratio, from power-up with every
// register and latch unknown. With ISO_POWER_UP the controller is off at
// power-up: ISO is high and every input unknown while the rings run, then
// ISO falls and RST_N is pulsed once, and outputs are watched from the
// pulse on.
module tally_logic_reset_lane #(
    parameter real RATIO        = 20.0,
    parameter int  STROBES      = 3,
    parameter bit  ISO_POWER_UP = 1'b0
) ();

    localparam int OUTPUT_BITS = 17 + 1 + 96 + 1 + 2 + 5;

    wire         FSIG;
    wire         FWIN;
    logic        ISO;
    logic        RST_N;
    logic [1:0]  SEL;
    logic [4:0]  TRIM;
    logic [1:0]  WLEN;
    logic [1:0]  NPOW;
    logic [1:0]  SEL_HELD;
    logic [4:0]  TRIM_HELD;
    logic [16:0] COUNT;
    logic        COUNT_VALID;
    logic [95:0] ACC;
    logic        ACC_OVF;

    tally_clocks clocks (
        .FSIG (FSIG),
        .FWIN (FWIN)
    );

    tally_digital dut (
        .FSIG        (FSIG),
        .FWIN        (FWIN),
        .ISO         (ISO),
        .RST_N       (RST_N),
        .SEL         (SEL),
        .TRIM        (TRIM),
        .WLEN        (WLEN),
        .NPOW        (NPOW),
        .SEL_HELD    (SEL_HELD),
        .TRIM_HELD   (TRIM_HELD),
        .COUNT       (COUNT),
        .COUNT_VALID (COUNT_VALID),
        .ACC         (ACC),
        .ACC_OVF     (ACC_OVF)
    );

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------

    bit watching      = 1'b0;
    bit done          = 1'b0;
    int samples       = 0;
    int unknown       = 0;
    int strobes       = 0;
    int missing       = 0;
    int early_unknown = 0;    // before the RST_N pulse, under ISO

    // Each bit is compared on its own, as a reduction would hide an X
    // behind a Z or report one unknown word as one bit.
    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int                     result;
        outputs = {COUNT, COUNT_VALID, ACC, ACC_OVF, SEL_HELD, TRIM_HELD};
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
        end else if (ISO_POWER_UP) begin
            early_unknown += unknown_bits();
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

    // A window at power 4 strobes 53 cycles after its edge, and the first
    // window starts six FWIN edges after the release whether FSIG runs or not.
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

    task automatic drive_settings(input logic [1:0] npow);
        SEL  = 2'd1;
        TRIM = 5'd16;
        WLEN = 2'd0;
        NPOW = npow;
    endtask

    initial begin
        clocks.set_ratio(RATIO);
        if (ISO_POWER_UP) begin
            // Power-up with the controller off and both rings running
            ISO   = 1'b1;
            RST_N = 1'bx;
            SEL   = 'x;
            TRIM  = 'x;
            WLEN  = 'x;
            NPOW  = 'x;
            clocks.start();
            idle_fwin(300);

            // The controller starts, ISO falls, RST_N is pulsed once
            RST_N = 1'b1;
            drive_settings(2'd2);
            idle_fwin(2);
            ISO = 1'b0;
            idle_fwin(3);
            RST_N    = 1'b0;
            watching = 1'b1;
            idle_fwin(2);
            RST_N = 1'b1;
            run_strobes(STROBES);

            // Off again with every input unknown, the logic counting on
            after_fall();
            ISO = 1'b1;
            #2;
            RST_N = 1'bx;
            SEL   = 'x;
            TRIM  = 'x;
            WLEN  = 'x;
            NPOW  = 'x;
            run_strobes(STROBES);
            RST_N = 1'b1;
            drive_settings(2'd1);
            idle_fwin(2);
            ISO = 1'b0;
            run_strobes(1);
        end else begin
            // Power-up with both clocks stopped
            ISO   = 1'b0;
            RST_N = 1'bx;
            drive_settings(2'd2);
            #2 RST_N = 1'b0;
            pause();
            RST_N    = 1'b1;
            watching = 1'b1;
            pause();
            clocks.start();
            run_strobes(STROBES);
        end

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

    tally_logic_reset_lane #(.RATIO(20.0), .STROBES(3), .ISO_POWER_UP(1'b0)) fast ();
    tally_logic_reset_lane #(.RATIO(0.02), .STROBES(3), .ISO_POWER_UP(1'b0)) slow ();
    tally_logic_reset_lane #(.RATIO(20.0), .STROBES(3), .ISO_POWER_UP(1'b1)) fast_iso ();
    tally_logic_reset_lane #(.RATIO(0.02), .STROBES(3), .ISO_POWER_UP(1'b1)) slow_iso ();

    initial begin
        wait (fast.done && slow.done && fast_iso.done && slow_iso.done);
        $display("fast lane: %0d samples, %0d strobes, %0d unknown output bits",
                 fast.samples, fast.strobes, fast.unknown);
        $display("slow lane: %0d samples, %0d strobes, %0d unknown output bits",
                 slow.samples, slow.strobes, slow.unknown);
        $display("fast lane under ISO: %0d samples, %0d strobes, %0d unknown output bits from the RST_N pulse on",
                 fast_iso.samples, fast_iso.strobes, fast_iso.unknown);
        $display("slow lane under ISO: %0d samples, %0d strobes, %0d unknown output bits from the RST_N pulse on",
                 slow_iso.samples, slow_iso.strobes, slow_iso.unknown);
        $display("before the RST_N pulse under ISO: %0d unknown output bits in the fast lane, %0d in the slow lane",
                 fast_iso.early_unknown, slow_iso.early_unknown);
        $display("reset test: %0d samples, %0d strobes missing, %0d unknown output bits",
                 fast.samples + slow.samples + fast_iso.samples + slow_iso.samples,
                 fast.missing + slow.missing + fast_iso.missing + slow_iso.missing,
                 fast.unknown + slow.unknown + fast_iso.unknown + slow_iso.unknown);
        $finish;
    end

    // Watchdog
    initial begin
        #(longint'(20_000) * 680_000_000);
        $display("tally_logic_reset_tb: watchdog expired");
        $finish;
    end

endmodule
