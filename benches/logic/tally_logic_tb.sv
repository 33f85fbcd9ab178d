// ============================================================================
// tally_logic_tb.sv  self-checking testbench of tally_logic
// ============================================================================

`timescale 1ps / 1ps

module tally_logic_tb;

    localparam int     HISTORY     = 16384;
    localparam int     MESSAGE_MAX = 30;
    localparam int     ACC_BITS    = 96;
    localparam longint COUNT_MOD   = 1 << 17;

    wire         FSIG;
    wire         FWIN;
    logic        RST_N;
    logic [1:0]  WLEN = 2'd0;
    logic [1:0]  NPOW = 2'd0;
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
    // Results
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MESSAGE_MAX)
                $display("FAIL %0t ps: %s", $time, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference arithmetic
    // ------------------------------------------------------------------------

    function automatic int window_length(input logic [1:0] wlen);
        return 64 << (2 * wlen);
    endfunction

    // NPOW 3 selects power 4, as NPOW 2 does
    function automatic int power_of(input logic [1:0] npow);
        return (npow == 2'd0) ? 1 : (npow == 2'd1) ? 2 : 4;
    endfunction

    // Fixed strobe delay after the window edge, in FWIN cycles
    function automatic int strobe_delay(input int power);
        return (power == 1) ? 2 : (power == 2) ? 19 : 53;
    endfunction

    function automatic int log2_int(input int value);
        int result;
        result = 0;
        while ((1 << (result + 1)) <= value)
            result++;
        return result;
    endfunction

    function automatic logic [127:0] window_term(input longint count, input int power,
                                                 input int length);
        logic [127:0] term;
        term = count;
        for (int i = 1; i < power; i++)
            term = term * count;
        return term << ((power - 1) * log2_int(4096 / length));
    endfunction

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    longint     fsig_edges = 0;
    int         fwin_index = 0;
    longint     snapshot     [HISTORY];
    logic [1:0] wlen_history [HISTORY];

    always @(posedge FSIG)
        fsig_edges++;

    always @(posedge FWIN) begin
        fwin_index++;
        snapshot[fwin_index % HISTORY]     = fsig_edges;
        wlen_history[fwin_index % HISTORY] = WLEN;
    end

    // A window that starts at edge s takes the WLEN seen two edges earlier,
    // through the two-flop synchroniser, and samples the count seen two
    // edges earlier, through the two Gray flops.
    function automatic int length_from(input int start);
        return window_length(wlen_history[(start - 2) % HISTORY]);
    endfunction

    function automatic longint count_between(input int start, input int stop);
        return (snapshot[(stop - 2) % HISTORY] - snapshot[(start - 2) % HISTORY]) % COUNT_MOD;
    endfunction

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    bit           monitor_on    = 1'b0;
    bit           first_window  = 1'b1;
    int           ref_power     = 1;
    logic [96:0]  ref_acc       = '0;
    bit           ref_ovf       = 1'b0;
    int           release_index = 0;
    int           ready_limit   = 0;
    int           last_edge     = 0;
    int           strobes       = 0;

    int           count_changed = -1;
    int           acc_changed   = -1;
    logic [16:0]  count_prev    = '0;
    logic [95:0]  acc_prev      = '0;
    logic         ovf_prev      = 1'b0;
    logic         valid_prev    = 1'b0;
    logic [16:0]  count_strobed = '0;
    logic [95:0]  acc_strobed   = '0;

    int           reset_violations  = 0;
    int           width_violations  = 0;
    int           stable_violations = 0;
    int           ovf_drops         = 0;
    int           lengths [$];
    int           starts [$];
    int           delay_min [3] = '{1000, 1000, 1000};
    int           delay_max [3] = '{0, 0, 0};

    function automatic int power_slot(input int power);
        return (power == 1) ? 0 : (power == 2) ? 1 : 2;
    endfunction

    always @(negedge FWIN) begin
        if (monitor_on) begin
            if (!RST_N) begin
                if (COUNT !== '0 || COUNT_VALID !== 1'b0 || ACC !== '0 || ACC_OVF !== 1'b0)
                    reset_violations++;
            end else begin
                if (COUNT !== count_prev)
                    count_changed = fwin_index;
                if (ACC !== acc_prev || ACC_OVF !== ovf_prev)
                    acc_changed = fwin_index;
                if (ovf_prev === 1'b1 && ACC_OVF !== 1'b1)
                    ovf_drops++;

                if (valid_prev === 1'b1 && COUNT_VALID === 1'b1)
                    width_violations++;
                if ((valid_prev === 1'b1 || COUNT_VALID === 1'b1) &&
                    (count_changed == fwin_index || acc_changed == fwin_index))
                    stable_violations++;

                if (COUNT_VALID === 1'b1)
                    take_strobe();
            end

            count_prev = COUNT;
            acc_prev   = ACC;
            ovf_prev   = ACC_OVF;
            valid_prev = COUNT_VALID;
        end
    end

    // The window edge is placed by the reference delay, so a strobe that
    // comes early or late moves the window and misses COUNT and ACC.
    task automatic take_strobe;
        int           delay;
        int           edge_index;
        int           start;
        int           length;
        longint       count;
        logic [127:0] term;
        delay      = strobe_delay(ref_power);
        edge_index = fwin_index - delay;

        if (first_window) begin
            start = -1;
            for (int wlen = 0; wlen < 4; wlen++)
                if (start < 0 && edge_index - window_length(wlen) > release_index &&
                    length_from(edge_index - window_length(wlen)) == window_length(wlen))
                    start = edge_index - window_length(wlen);
            check(start >= 0, $sformatf("first strobe at cycle %0d after release fits no window",
                                        fwin_index - release_index));
            if (start < 0)
                start = edge_index - length_from(edge_index);
            check(start - release_index <= ready_limit,
                  $sformatf("first sample loaded %0d cycles after release, limit %0d",
                            start - release_index, ready_limit));
        end else begin
            start = last_edge;
            check(edge_index == start + length_from(start),
                  $sformatf("window of %0d cycles, expected %0d",
                            edge_index - start, length_from(start)));
        end

        length = length_from(start);
        count  = count_between(start, edge_index);
        term   = window_term(count, ref_power, length);
        lengths.push_back(edge_index - start);
        starts.push_back(start);

        ref_acc = ref_acc + term;
        if (ref_acc[96] || term[127:96] != '0) begin
            ref_acc = {1'b0, {ACC_BITS{1'b1}}};
            ref_ovf = 1'b1;
        end

        check(COUNT === count[16:0],
              $sformatf("COUNT %0d, expected %0d (L = %0d)", COUNT, count, length));
        check(ACC === ref_acc[95:0],
              $sformatf("ACC %0h, expected %0h (power %0d, L = %0d, count %0d)",
                        ACC, ref_acc[95:0], ref_power, length, count));
        check(ACC_OVF === ref_ovf, $sformatf("ACC_OVF %b, expected %b", ACC_OVF, ref_ovf));
        check(delay < length, $sformatf("strobe delay %0d not inside the %0d-cycle window",
                                        delay, length));

        // COUNT moves on the window edge and ACC on the cycle before the strobe
        if (COUNT !== count_strobed) begin
            check(count_changed == edge_index,
                  $sformatf("COUNT changed %0d cycles before the strobe, expected %0d",
                            fwin_index - count_changed, delay));
            delay_min[power_slot(ref_power)] = min(delay_min[power_slot(ref_power)],
                                                   fwin_index - count_changed);
            delay_max[power_slot(ref_power)] = max(delay_max[power_slot(ref_power)],
                                                   fwin_index - count_changed);
        end
        if (ACC !== acc_strobed)
            check(acc_changed == fwin_index - 1,
                  $sformatf("ACC changed %0d cycles before the strobe, expected 1",
                            fwin_index - acc_changed));

        first_window  = 1'b0;
        last_edge     = edge_index;
        count_strobed = COUNT;
        acc_strobed   = ACC;
        strobes++;
    endtask

    function automatic int min(input int a, input int b);
        return (a < b) ? a : b;
    endfunction

    function automatic int max(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // A new ratio takes effect from the next FSIG edge, so the half period
    // in progress at the old ratio is let run out first.
    task automatic set_ratio(input real ratio);
        clocks.set_ratio(ratio);
        @(FSIG);
    endtask

    task automatic set_model(input real dea_mev, input real temp_c);
        clocks.set_model(dea_mev, temp_c);
        @(FSIG);
    endtask

    // Every change lands 2 ps after a falling FWIN edge, off both clock grids
    task automatic after_fall();
        @(negedge FWIN);
        #2;
    endtask

    task automatic idle_fwin(input int cycles);
        repeat (cycles) @(negedge FWIN);
        #2;
    endtask

    // Three FSIG edges release the signal domain and two FWIN edges bring
    // the flag across before the first sample is loaded.
    function automatic int ready_cycles();
        real slowest_fsig;
        slowest_fsig = (1.0 + clocks.jitter) / clocks.ratio;
        return int'(3.0 * slowest_fsig / (1.0 - clocks.jitter)) + 6;
    endfunction

    task automatic begin_run(input logic [1:0] npow);
        release_index = fwin_index;
        ready_limit   = ready_cycles();
        ref_power     = power_of(npow);
        ref_acc       = '0;
        ref_ovf       = 1'b0;
        first_window  = 1'b1;
        count_strobed = '0;
        acc_strobed   = '0;
        lengths.delete();
        starts.delete();
    endtask

    task automatic assert_reset();
        RST_N = 1'b0;
        #4;
        check(COUNT === '0 && COUNT_VALID === 1'b0 && ACC === '0 && ACC_OVF === 1'b0,
              "outputs cleared at once by RST_N");
    endtask

    // Reset with the clocks running; NPOW and WLEN change while it is held
    task automatic apply_reset(input logic [1:0] npow, input logic [1:0] wlen,
                               input int hold_cycles);
        after_fall();
        assert_reset();
        NPOW = npow;
        WLEN = wlen;
        idle_fwin(hold_cycles);
        RST_N = 1'b1;
        begin_run(npow);
    endtask

    // Reset asserted and released with both clocks stopped
    task automatic apply_stopped_reset(input logic [1:0] npow, input logic [1:0] wlen);
        after_fall();
        clocks.stop();
        #(clocks.fwin_period_ps() * 3);
        assert_reset();
        NPOW = npow;
        WLEN = wlen;
        #(clocks.fwin_period_ps() * 2);
        RST_N = 1'b1;
        begin_run(npow);
        #(clocks.fwin_period_ps() * 2);
        clocks.start();
    endtask

    task automatic run_windows(input string name, input int windows);
        int start;
        int limit;
        int reset_start;
        int width_start;
        int stable_start;
        int drop_start;
        start        = strobes;
        reset_start  = reset_violations;
        width_start  = width_violations;
        stable_start = stable_violations;
        drop_start   = ovf_drops;
        limit        = fwin_index + ready_cycles() + (windows + 2) * 4096;

        while (strobes - start < windows && fwin_index < limit)
            @(negedge FWIN);
        #2;

        check(strobes - start >= windows,
              $sformatf("%s: %0d of %0d strobes", name, strobes - start, windows));
        check(reset_violations == reset_start, $sformatf("%s: outputs held clear in reset", name));
        check(width_violations == width_start, $sformatf("%s: COUNT_VALID one cycle wide", name));
        check(stable_violations == stable_start,
              $sformatf("%s: outputs stable while COUNT_VALID is high", name));
        check(ovf_drops == drop_start, $sformatf("%s: ACC_OVF stays set", name));
        $display("%-44s %3d windows  power %0d  L %4d  ratio %8.3f  COUNT %6d  OVF %b",
                 name, windows, ref_power, window_length(WLEN), clocks.ratio, COUNT, ACC_OVF);
    endtask

    task automatic wait_index(input int index);
        while (fwin_index < index)
            @(negedge FWIN);
        #2;
    endtask

    // Windows that began before the change keep the old length
    task automatic check_lengths(input string name, input int change_index,
                                 input int old_length, input int new_length);
        int spanning;
        int following;
        spanning  = 0;
        following = 0;
        foreach (lengths[i]) begin
            if (starts[i] < change_index) begin
                check(lengths[i] == old_length,
                      $sformatf("%s: window from cycle %0d has %0d cycles, expected %0d",
                                name, starts[i], lengths[i], old_length));
                if (starts[i] + lengths[i] > change_index)
                    spanning++;
            end else begin
                check(lengths[i] == new_length,
                      $sformatf("%s: window from cycle %0d has %0d cycles, expected %0d",
                                name, starts[i], lengths[i], new_length));
                following++;
            end
        end
        check(spanning == 1 && following >= 1,
              $sformatf("%s: %0d windows across the change, %0d after it", name, spanning, following));
    endtask

    logic [95:0] forced_acc;

    task automatic force_acc(input logic [95:0] value);
        int start;
        start = strobes;
        while (strobes == start)
            @(negedge FWIN);
        after_fall();
        forced_acc = value;
        force dut.ACC = forced_acc;
        #4;
        release dut.ACC;
        ref_acc     = {1'b0, value};
        acc_strobed = value;
        check(ACC === value, "ACC holds the forced value after release");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Model points: 50, 100, 150 and 200 meV, each at 0 and 70 C
    function automatic real point_dea(input int point);
        return 50.0 * (1 + point / 2);
    endfunction

    function automatic real point_temp(input int point);
        return (point % 2 == 0) ? 0.0 : 70.0;
    endfunction

    // Model point of each power and WLEN, every point used at least once,
    // 50 meV and 70 C with the largest term at power 4 and 4096 cycles
    function automatic int point_of(input int power, input int wlen);
        case (power)
            0:       return (wlen == 0) ? 6 : (wlen == 1) ? 2 : (wlen == 2) ? 4 : 1;
            1:       return (wlen == 0) ? 7 : (wlen == 1) ? 0 : (wlen == 2) ? 5 : 3;
            default: return (wlen == 0) ? 4 : (wlen == 1) ? 6 : (wlen == 2) ? 2 : 1;
        endcase
    endfunction

    longint         edges_at_release;
    int             change_index;
    int             point;
    logic [127:0]   big_term;
    logic [1:0]     power_code;

    initial begin
        // Power-on at the fast extreme, FSIG 20 times FWIN
        RST_N = 1'bx;
        #2 RST_N = 1'b0;
        clocks.set_ratio(20.0);
        clocks.start();
        monitor_on = 1'b1;
        idle_fwin(3);
        RST_N = 1'b1;
        begin_run(2'd0);
        run_windows("power-on, ratio 20", 4);

        // Every power and window length at the model's rates
        for (int power = 0; power < 3; power++)
            for (int wlen = 0; wlen < 4; wlen++) begin
                power_code = 2'(power);
                point      = point_of(power, wlen);
                set_model(point_dea(point), point_temp(point));
                apply_reset(power_code, 2'(wlen), 3);
                edges_at_release = fsig_edges;
                run_windows($sformatf("%0.0f meV, %0.0f C, NPOW %0d, WLEN %0d",
                                      point_dea(point), point_temp(point), power, wlen), 3);
            end
        check(fsig_edges - edges_at_release > COUNT_MOD, "Gray counter wrapped within a run");

        set_model(50, 0);
        apply_reset(2'd3, 2'd0, 2);
        run_windows("NPOW 3 is power 4", 3);

        // Counts near 2^17 in the shortest window fill every term bit
        set_ratio(1990.0);
        apply_reset(2'd2, 2'd0, 2);
        run_windows("power 4, count near 2^17", 2);
        apply_reset(2'd1, 2'd0, 2);
        run_windows("power 2, count near 2^17", 2);

        // Reset at the slow extreme, FSIG 50 times slower than FWIN
        set_ratio(0.02);
        apply_reset(2'd2, 2'd0, 4);
        run_windows("reset at ratio 1/50", 12);
        for (int trial = 0; trial < 4; trial++) begin
            idle_fwin(20 + 11 * trial);
            apply_reset(2'(trial), 2'd0, 1 + 3 * trial);
            run_windows($sformatf("reset %0d at ratio 1/50, NPOW %0d", trial + 2, trial), 6);
        end
        apply_stopped_reset(2'd1, 2'd0);
        run_windows("stopped-clock reset at ratio 1/50", 6);

        // Reset at the fast extreme, some of them mid-multiply
        set_ratio(20.0);
        for (int trial = 0; trial < 4; trial++) begin
            idle_fwin(17 + 13 * trial);
            apply_reset(2'(3 - trial), 2'd0, 1 + 2 * trial);
            run_windows($sformatf("reset %0d at ratio 20, NPOW %0d", trial + 1, 3 - trial), 4);
        end
        apply_stopped_reset(2'd2, 2'd0);
        run_windows("stopped-clock reset at ratio 20", 4);

        // Saturation at power 4: two windows short of the top
        set_ratio(1990.0);
        apply_reset(2'd2, 2'd0, 2);
        run_windows("power 4 before saturation", 1);
        big_term = window_term(count_between(last_edge - 64, last_edge), 4, 64);
        force_acc({ACC_BITS{1'b1}} - 96'(big_term + big_term / 2));
        run_windows("power 4 into saturation", 3);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b1, "ACC saturated with ACC_OVF set");
        apply_reset(2'd2, 2'd0, 2);
        check(ACC === '0 && ACC_OVF === 1'b0, "reset clears ACC and ACC_OVF");
        run_windows("power 4 after saturation", 1);
        check(ACC_OVF === 1'b0, "ACC_OVF stays clear after reset");

        // A full ACC that adds zero does not overflow
        set_model(50, 70);
        apply_reset(2'd0, 2'd0, 2);
        run_windows("power 1 before saturation", 2);
        clocks.fsig_running = 1'b0;
        run_windows("power 1, FSIG stopped", 2);
        force_acc({ACC_BITS{1'b1}});
        run_windows("power 1, full ACC, zero counts", 2);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b0, "full ACC plus zero stays clear");
        clocks.fsig_running = 1'b1;
        run_windows("power 1, full ACC, FSIG running", 3);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b1, "full ACC plus a count overflows");
        clocks.fsig_running = 1'b0;
        run_windows("power 1, saturated, FSIG stopped", 3);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b1, "ACC_OVF stays set over zero counts");
        clocks.fsig_running = 1'b1;

        // WLEN from 4096 to 64 at position 1000, and back at position 10
        for (int power = 1; power < 3; power++) begin
            set_model(50, 70);
            apply_reset(2'(power), 2'd3, 2);
            run_windows($sformatf("NPOW %0d, WLEN 3 before the change", power), 1);
            change_index = last_edge + 1000;
            wait_index(change_index);
            WLEN = 2'd0;
            lengths.delete();
            starts.delete();
            run_windows($sformatf("NPOW %0d, WLEN 3 to 0 at position 1000", power), 4);
            check_lengths($sformatf("NPOW %0d, WLEN 3 to 0", power), change_index, 4096, 64);

            change_index = last_edge + 64 + 10;
            wait_index(change_index);
            WLEN = 2'd3;
            lengths.delete();
            starts.delete();
            run_windows($sformatf("NPOW %0d, WLEN 0 to 3 at position 10", power), 3);
            check_lengths($sformatf("NPOW %0d, WLEN 0 to 3", power), change_index, 64, 4096);
        end

        // NPOW is taken only at the release of RST_N
        set_model(100, 70);
        apply_reset(2'd0, 2'd1, 2);
        run_windows("NPOW 0 at release", 2);
        after_fall();
        NPOW = 2'd2;
        run_windows("NPOW 2 while running, power 1 kept", 3);
        apply_reset(2'd2, 2'd1, 2);
        check(ACC === '0, "reset clears ACC before the new power");
        run_windows("NPOW 2 at release", 2);
        after_fall();
        NPOW = 2'd1;
        run_windows("NPOW 1 while running, power 4 kept", 3);

        $display("strobe delay after the window edge: power 1 %0d to %0d, power 2 %0d to %0d, power 4 %0d to %0d cycles",
                 delay_min[0], delay_max[0], delay_min[1], delay_max[1], delay_min[2], delay_max[2]);
        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(longint'(400_000) * clocks.fwin_period_ps());
        $display("tally_logic_tb: watchdog expired at cycle %0d", fwin_index);
        $finish;
    end

endmodule
