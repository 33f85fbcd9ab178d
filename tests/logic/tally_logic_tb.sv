// ============================================================================
// tally_logic_tb.sv  self-checking testbench for tally_logic
// ============================================================================

`timescale 1ns / 10ps

module tally_logic_tb;

    localparam int HISTORY     = 8192;
    localparam int MESSAGE_MAX = 20;

    logic        FSIG  = 1'b0;
    logic        FWIN  = 1'b0;
    logic        RST_N = 1'b1;
    logic [1:0]  WLEN  = 2'd0;
    logic [16:0] COUNT;
    logic        COUNT_VALID;

    tally_logic dut (
        .FSIG        (FSIG),
        .FWIN        (FWIN),
        .RST_N       (RST_N),
        .WLEN        (WLEN),
        .COUNT       (COUNT),
        .COUNT_VALID (COUNT_VALID)
    );

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= MESSAGE_MAX)
                $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // Half periods are whole nanoseconds and FSIG starts half a nanosecond
    // late, so FSIG and FWIN edges never coincide and the reference count at
    // an FWIN edge is never a race.
    int fsig_half   = 25;
    int fsig_jitter = 0;
    int fwin_half   = 500;
    int fwin_jitter = 0;
    int fsig_seed   = 11;
    int fwin_seed   = 23;

    function int fsig_step();
        return fsig_half + ((fsig_jitter == 0) ? 0 : $random(fsig_seed) % (fsig_jitter + 1));
    endfunction

    function int fwin_step();
        return fwin_half + ((fwin_jitter == 0) ? 0 : $random(fwin_seed) % (fwin_jitter + 1));
    endfunction

    initial begin
        #0.5;
        forever #(fsig_step()) FSIG = ~FSIG;
    end

    initial
        forever #(fwin_step()) FWIN = ~FWIN;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    longint fsig_edges = 0;
    int     fwin_index = 0;
    longint snapshot [HISTORY];

    always @(posedge FSIG)
        fsig_edges++;

    always @(posedge FWIN) begin
        fwin_index++;
        snapshot[fwin_index % HISTORY] = fsig_edges;
    end

    function automatic int window_length(input logic [1:0] wlen);
        return 64 << (2 * wlen);
    endfunction

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    bit          monitor_on       = 1'b0;
    int          release_index    = 0;
    int          first_limit      = 0;
    int          strobes          = 0;
    int          last_strobe      = 0;
    int          count_change     = -1;
    logic [16:0] count_previous   = '0;
    logic        valid_previous   = 1'b0;
    int          unknown_outputs  = 0;
    int          reset_violations = 0;
    int          width_violations = 0;
    int          stray_changes    = 0;

    always @(negedge FWIN) begin
        if (monitor_on) begin
            // Icarus 13 reports $isunknown true on some fully known nets, so
            // the reduction XOR is used instead.
            if ((^{COUNT, COUNT_VALID}) === 1'bx)
                unknown_outputs++;

            if (!RST_N) begin
                if (COUNT !== '0 || COUNT_VALID !== 1'b0)
                    reset_violations++;
            end else begin
                if (COUNT !== count_previous)
                    count_change = fwin_index;

                if (count_change == fwin_index - 1 && COUNT_VALID !== 1'b1)
                    stray_changes++;

                if (valid_previous && COUNT_VALID)
                    width_violations++;

                if (COUNT_VALID === 1'b1)
                    check_strobe();
            end

            count_previous = COUNT;
            valid_previous = COUNT_VALID;
        end
    end

    // The DUT samples the Gray count at the window edge through two flops, so
    // a window spans FSIG edges counted from two FWIN edges before one window
    // edge to two before the next. The strobe follows the window edge by one.
    task automatic check_strobe;
        int     length;
        int     boundary;
        longint expected;
        length   = window_length(WLEN);
        boundary = fwin_index - 3;
        expected = snapshot[boundary % HISTORY] - snapshot[(boundary - length) % HISTORY];

        check(COUNT == expected[16:0],
              $sformatf("COUNT %0d, expected %0d (L = %0d)", COUNT, expected, length));
        check(count_change != fwin_index, "COUNT stable while COUNT_VALID is high");

        if (strobes == 0) begin
            check(fwin_index - release_index >= length + 5,
                  $sformatf("first strobe %0d cycles after release, early", fwin_index - release_index));
            check(fwin_index - release_index <= first_limit,
                  $sformatf("first strobe %0d cycles after release, limit %0d",
                            fwin_index - release_index, first_limit));
        end else begin
            check(fwin_index - last_strobe == length,
                  $sformatf("strobe spacing %0d, expected %0d", fwin_index - last_strobe, length));
        end

        strobes++;
        last_strobe = fwin_index;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic set_clocks(input int signal_half, input int signal_jitter,
                              input int window_half, input int window_jitter);
        fsig_half   = signal_half;
        fsig_jitter = signal_jitter;
        fwin_half   = window_half;
        fwin_jitter = window_jitter;
    endtask

    // RST_N moves a quarter nanosecond off the clock grid to keep the reset
    // synchronisers out of a race with their clocks.
    task automatic apply_reset(input logic [1:0] wlen, input int hold_cycles);
        int slowest;
        int ready_cycles;
        int length;
        repeat (7) @(posedge FWIN);
        #(fwin_half / 3) #0.25 RST_N = 1'b0;
        #1;
        check(COUNT === '0 && COUNT_VALID === 1'b0, "outputs cleared at once by RST_N");
        WLEN = wlen;
        repeat (hold_cycles) @(posedge FWIN);
        #(fwin_half / 2) #0.25 RST_N = 1'b1;

        slowest       = 2 * (fsig_half + fsig_jitter);
        ready_cycles  = 3 * slowest / (2 * (fwin_half - fwin_jitter)) + 6;
        length        = window_length(wlen);
        release_index = fwin_index;
        first_limit   = ready_cycles + length + 1;
        strobes       = 0;
        count_change  = -1;
    endtask

    task automatic run_windows(input string name, input int windows);
        int start;
        int limit;
        int unknown_start;
        int reset_start;
        int width_start;
        int stray_start;
        start         = strobes;
        unknown_start = unknown_outputs;
        reset_start   = reset_violations;
        width_start   = width_violations;
        stray_start   = stray_changes;
        limit         = fwin_index + first_limit + (windows + 2) * window_length(WLEN);

        while (strobes - start < windows && fwin_index < limit)
            @(negedge FWIN);

        check(strobes - start >= windows,
              $sformatf("%s: %0d of %0d strobes", name, strobes - start, windows));
        check(unknown_outputs == unknown_start, $sformatf("%s: no X or Z on outputs", name));
        check(reset_violations == reset_start, $sformatf("%s: outputs held clear in reset", name));
        check(width_violations == width_start, $sformatf("%s: COUNT_VALID one cycle wide", name));
        check(stray_changes == stray_start, $sformatf("%s: COUNT changes only before a strobe", name));
        $display("%-34s %4d windows, L = %4d, last COUNT %6d", name, windows, window_length(WLEN), COUNT);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    longint edges_at_release;

    initial begin
        $timeformat(-6, 3, " us", 12);

        // Power-on reset, FSIG 20 times faster, exact ratio
        set_clocks(25, 0, 500, 0);
        #0.25 RST_N = 1'b0;
        monitor_on = 1'b1;
        apply_reset(2'd0, 3);
        run_windows("power-on, ratio 20", 6);

        // Fast extreme with jitter, reset mid-operation
        set_clocks(25, 4, 500, 20);
        run_windows("ratio 20, jitter", 4);
        apply_reset(2'd0, 2);
        run_windows("reset at ratio 20", 6);
        for (int trial = 0; trial < 4; trial++) begin
            apply_reset(2'd0, 1 + 3 * trial);
            run_windows($sformatf("reset %0d at ratio 20", trial + 2), 3);
        end

        // Slow extreme, reset mid-operation
        set_clocks(25000, 2000, 500, 20);
        run_windows("ratio 1/50, jitter", 12);
        apply_reset(2'd0, 5);
        run_windows("reset at ratio 1/50", 30);
        apply_reset(2'd0, 1);
        run_windows("short reset at ratio 1/50", 30);
        for (int trial = 0; trial < 8; trial++) begin
            apply_reset(2'd0, 1 + 5 * trial);
            run_windows($sformatf("reset %0d at ratio 1/50", trial + 2), 6);
        end

        // Non-integer ratios
        set_clocks(151, 12, 500, 20);
        run_windows("ratio 3.31, jitter", 10);
        set_clocks(3571, 200, 500, 20);
        run_windows("ratio 0.140, jitter", 20);
        set_clocks(37, 3, 483, 20);
        run_windows("ratio 13.05, jitter", 10);

        // Longer windows
        set_clocks(151, 12, 500, 20);
        apply_reset(2'd1, 4);
        run_windows("WLEN 1", 4);
        apply_reset(2'd2, 4);
        run_windows("WLEN 2", 3);
        apply_reset(2'd3, 4);
        run_windows("WLEN 3", 2);

        // Gray wrap past 2^17
        set_clocks(25, 4, 500, 20);
        apply_reset(2'd3, 3);
        edges_at_release = fsig_edges;
        run_windows("Gray wrap, WLEN 3, ratio 20", 4);
        check(fsig_edges - edges_at_release > 2 * 131072, "Gray counter wrapped twice");

        // Back to the shortest window
        set_clocks(25, 4, 500, 20);
        apply_reset(2'd0, 3);
        run_windows("WLEN 0 after WLEN 3", 4);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tally_logic_tb: %0d checks failed", failed);
        $finish;
    end

    // Watchdog
    initial begin
        #200_000_000;
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "tally_logic_tb: watchdog expired");
    end

endmodule
