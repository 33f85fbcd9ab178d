// ============================================================================
// tally_logic_tb.sv  self-checking testbench of the isolated counting logic
// ============================================================================

`timescale 1ps / 1ps

module tally_logic_tb;

    localparam int     HISTORY     = 16384;
    localparam int     MESSAGE_MAX = 30;
    localparam int     ACC_BITS    = 96;
    localparam longint COUNT_TOP   = (1 << 17) - 1;
    localparam longint SIGNAL_MOD  = 1 << 19;

    wire         FSIG;
    wire         FWIN;
    logic        ISO   = 1'b0;
    logic        RST_N;
    logic [1:0]  SEL   = 2'd2;
    logic [4:0]  TRIM  = 5'd16;
    logic [1:0]  WLEN  = 2'd0;
    logic [1:0]  NPOW  = 2'd0;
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
    // Results
    // ------------------------------------------------------------------------

    int    checks        = 0;
    int    failures      = 0;
    int    line_failures = 0;
    int    deviations    = 0;
    string case_name     = "power-on";
    string failed_cases [$];
    int    failed_counts [$];

    task automatic check(input bit condition, input string what);
        int slot;
        checks++;
        if (!condition) begin
            failures++;
            line_failures++;
            if (failures <= MESSAGE_MAX)
                $display("FAIL %0t ps: %s: %s", $time, case_name, what);

            slot = -1;
            foreach (failed_cases[i])
                if (failed_cases[i] == case_name)
                    slot = i;
            if (slot < 0) begin
                failed_cases.push_back(case_name);
                failed_counts.push_back(1);
            end else begin
                failed_counts[slot]++;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference arithmetic
    // ------------------------------------------------------------------------

    function automatic int window_length_of(input logic [1:0] wlen);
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

    function automatic longint saturated(input longint edges);
        return (edges > COUNT_TOP) ? COUNT_TOP : edges;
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
    // Edges are numbered from the release of RST_N as the logic sees it. The
    // window domain leaves reset after edge 2 and takes NPOW at edge 3. At
    // edge n the logic acts on WLEN as sampled at edges n - 2 and n - 3, and
    // on the signal domain's start as seen at edge n - 2. The first window
    // starts at edge 6 or later, once the two WLEN samples agree, and a
    // window takes a new WLEN only when they agree. A window counts the FSIG
    // edges between the samples taken two edges before its start and two
    // before its end.

    // Settings as the logic sees them through the isolation cells
    logic [1:0] wlen_seen;
    logic [1:0] npow_seen;
    wire        reset_seen = ISO | RST_N;

    always_latch
        if (ISO === 1'b0) begin
            wlen_seen = WLEN;
            npow_seen = NPOW;
        end

    longint      fsig_edges    = 0;
    longint      release_edges = 0;
    int          fwin_index    = 0;
    longint      snapshot      [HISTORY];
    logic [1:0]  wlen_history  [HISTORY];
    bit          signal_on     [HISTORY];

    bit          in_reset      = 1'b1;
    int          release_index = 0;
    bit          windows_on    = 1'b0;
    int          window_start  = 0;
    int          window_length = 64;
    bit          window_loaded = 1'b0;
    int          ref_power     = 1;
    logic [16:0] ref_count     = '0;
    logic [96:0] ref_acc       = '0;
    bit          ref_ovf       = 1'b0;
    logic [16:0] count_prev    = '0;       // COUNT at the last falling FWIN edge
    int          count_changed = -1;       // FWIN edge of its last change
    int          last_strobe   = -1;

    // Windows closed and not yet strobed
    int          pending_edge   [$];
    int          pending_length [$];
    longint      pending_edges  [$];
    int          pending_loaded [$];
    int          pending_power  [$];

    always @(posedge FSIG)
        fsig_edges++;

    always @(reset_seen)
        if (reset_seen !== 1'b1) begin
            in_reset      = 1'b1;
            windows_on    = 1'b0;
            window_loaded = 1'b0;
            ref_count     = '0;
            ref_acc       = '0;
            ref_ovf       = 1'b0;
            pending_edge.delete();
            pending_length.delete();
            pending_edges.delete();
            pending_loaded.delete();
            pending_power.delete();
            count_prev    = '0;
            count_changed = -1;
        end else begin
            in_reset      = 1'b0;
            release_index = fwin_index;
            release_edges = fsig_edges;
        end

    function automatic logic [1:0] wlen_at(input int index);
        return wlen_history[index % HISTORY];
    endfunction

    function automatic int strobe_index(input int slot);
        return pending_edge[slot] + strobe_delay(pending_power[slot]);
    endfunction

    task automatic start_window(input bit ready, input bit steady);
        window_start  = fwin_index;
        window_loaded = ready;
        if (steady)
            window_length = window_length_of(wlen_at(fwin_index - 2));
    endtask

    task automatic close_window();
        longint edges;
        edges = window_loaded ? snapshot[(fwin_index - 2) % HISTORY]
                                - snapshot[(window_start - 2) % HISTORY] : 0;
        pending_edge.push_back(fwin_index);
        pending_length.push_back(window_length);
        pending_edges.push_back(edges);
        pending_loaded.push_back(window_loaded);
        pending_power.push_back(ref_power);
        ref_count = 17'(saturated(edges));
    endtask

    task automatic add_term(input int slot);
        logic [127:0] term;
        term    = window_term(saturated(pending_edges[slot]), pending_power[slot],
                              pending_length[slot]);
        ref_acc = ref_acc + term;
        if (ref_acc[96] || term[127:96] != '0) begin
            ref_acc = {1'b0, {ACC_BITS{1'b1}}};
            ref_ovf = 1'b1;
        end
        if (pending_edges[slot] > COUNT_TOP)
            ref_ovf = 1'b1;
    endtask

    task automatic reference_edge(input int edge_number);
        bit ready;
        bit steady;
        bit closing;
        if (edge_number == 3)
            ref_power = power_of(npow_seen);

        if (edge_number >= 6) begin
            ready  = signal_on[(fwin_index - 2) % HISTORY];
            steady = wlen_at(fwin_index - 2) == wlen_at(fwin_index - 3);
            if (!windows_on) begin
                if (steady) begin
                    windows_on = 1'b1;
                    start_window(ready, steady);
                end
            end else begin
                closing = fwin_index - window_start == window_length;
                if (closing)
                    close_window();
                if (closing || (ready && !window_loaded))
                    start_window(ready, steady);
            end
        end

        // ACC takes the term one cycle before the strobe
        foreach (pending_edge[i])
            if (strobe_index(i) - 1 == fwin_index)
                add_term(i);
    endtask

    always @(posedge FWIN) begin
        fwin_index++;
        snapshot[fwin_index % HISTORY]     = fsig_edges;
        wlen_history[fwin_index % HISTORY] = wlen_seen;
        signal_on[fwin_index % HISTORY]    = fsig_edges - release_edges >= 3;
        if (!in_reset)
            reference_edge(fwin_index - release_index);
    end

    // ------------------------------------------------------------------------
    // Output monitor
    // ------------------------------------------------------------------------

    bit           monitor_on        = 1'b0;
    int           strobes           = 0;
    logic         ovf_prev          = 1'b0;
    logic         valid_prev        = 1'b0;

    int           reset_violations  = 0;
    int           width_violations  = 0;
    int           ovf_drops         = 0;
    int           held_violations   = 0;
    logic [1:0]   sel_kept;
    logic [4:0]   trim_kept;
    int           delay_min [3]     = '{1000, 1000, 1000};
    int           delay_max [3]     = '{0, 0, 0};

    // Strobes since the last clear_log, as the logic gave them
    int           log_cycle  [$];    // FWIN edge of the strobe
    int           log_edge   [$];    // window edge, at the reference delay
    int           log_count  [$];
    int           log_loaded [$];    // the reference window counted FSIG
    int           log_delay  [$];    // after the change of COUNT, -1 if unchanged

    // A cycle whose outputs differ from the reference; each case checks the
    // number of these once.
    task automatic deviation(input string what);
        deviations++;
        if (deviations <= MESSAGE_MAX)
            $display("  cycle %0d, %s: %s", fwin_index, case_name, what);
    endtask

    function automatic int power_slot(input int power);
        return (power == 1) ? 0 : (power == 2) ? 1 : 2;
    endfunction

    always @(negedge FWIN)
        if (monitor_on) begin
            if (in_reset) begin
                if (COUNT !== '0 || COUNT_VALID !== 1'b0 || ACC !== '0 || ACC_OVF !== 1'b0)
                    reset_violations++;
            end else begin
                if (COUNT !== count_prev)
                    count_changed = fwin_index;
                if (ovf_prev === 1'b1 && ACC_OVF !== 1'b1)
                    ovf_drops++;
                if (valid_prev === 1'b1 && COUNT_VALID === 1'b1)
                    width_violations++;
                compare_outputs();
            end

            if (ISO === 1'b1) begin
                if (SEL_HELD !== sel_kept || TRIM_HELD !== trim_kept)
                    held_violations++;
            end else if (SEL_HELD !== SEL || TRIM_HELD !== TRIM) begin
                held_violations++;
            end

            count_prev = COUNT;
            ovf_prev   = ACC_OVF;
            valid_prev = COUNT_VALID;
        end

    task automatic compare_outputs();
        bit due;
        due = pending_edge.size() > 0 && strobe_index(0) == fwin_index;

        if (COUNT !== ref_count)
            deviation($sformatf("COUNT %0d, reference %0d", COUNT, ref_count));
        if (ACC !== ref_acc[95:0] || ACC_OVF !== ref_ovf)
            deviation($sformatf("ACC %0h OVF %b, reference %0h OVF %b",
                                ACC, ACC_OVF, ref_acc[95:0], ref_ovf));

        if (COUNT_VALID === 1'b1)
            take_strobe(due);
        else if (due)
            deviation($sformatf("no strobe for the window closed at edge %0d", pending_edge[0]));
        else if (COUNT_VALID !== 1'b0)
            deviation("COUNT_VALID unknown");

        if (due) begin
            void'(pending_edge.pop_front());
            void'(pending_length.pop_front());
            void'(pending_edges.pop_front());
            void'(pending_loaded.pop_front());
            void'(pending_power.pop_front());
        end
    endtask

    task automatic take_strobe(input bit due);
        longint count;
        int     delay;
        strobes++;
        log_cycle.push_back(fwin_index);
        log_edge.push_back(fwin_index - strobe_delay(ref_power));
        log_count.push_back(COUNT);
        log_loaded.push_back(due ? pending_loaded[0] : -1);
        log_delay.push_back((count_changed > last_strobe) ? fwin_index - count_changed : -1);

        check(due, $sformatf("strobe at edge %0d with no window closed %0d cycles before",
                             fwin_index, strobe_delay(ref_power)));
        if (due) begin
            count = saturated(pending_edges[0]);
            check(COUNT === count[16:0],
                  $sformatf("COUNT %0d, expected %0d (L = %0d)", COUNT, count, pending_length[0]));
            check(ACC === ref_acc[95:0],
                  $sformatf("ACC %0h, expected %0h (power %0d, L = %0d, count %0d)",
                            ACC, ref_acc[95:0], pending_power[0], pending_length[0], count));
            check(ACC_OVF === ref_ovf, $sformatf("ACC_OVF %b, expected %b", ACC_OVF, ref_ovf));
        end

        // COUNT moves on the window edge, so its last change dates the edge
        if (count_changed > last_strobe) begin
            delay = fwin_index - count_changed;
            check(delay == strobe_delay(ref_power),
                  $sformatf("COUNT changed %0d cycles before the strobe, expected %0d",
                            delay, strobe_delay(ref_power)));
            delay_min[power_slot(ref_power)] = min(delay_min[power_slot(ref_power)], delay);
            delay_max[power_slot(ref_power)] = max(delay_max[power_slot(ref_power)], delay);
        end
        last_strobe = fwin_index;
    endtask

    function automatic int min(input int a, input int b);
        return (a < b) ? a : b;
    endfunction

    function automatic int max(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    task automatic clear_log();
        log_cycle.delete();
        log_edge.delete();
        log_count.delete();
        log_loaded.delete();
        log_delay.delete();
    endtask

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

    task automatic set_jitter(input real fsig, input real fwin);
        clocks.set_jitter(fsig, fwin);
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

    // Lands in the cycle that follows rising edge index, so that edge
    // index + 1 is the first to sample it
    task automatic after_edge(input int index);
        while (fwin_index < index || FWIN !== 1'b0)
            @(negedge FWIN);
        #2;
        check(fwin_index == index && FWIN === 1'b0,
              $sformatf("stimulus for the cycle after edge %0d placed at edge %0d", index, fwin_index));
    endtask

    // Lands offset ps from rising edge index
    task automatic at_rise(input int index, input longint offset);
        after_edge(index - 1);
        #(clocks.fwin_next_rise - $time + offset);
    endtask

    function automatic int next_window_edge();
        return window_start + window_length;
    endfunction

    // Next window edge as the logic's own strobes place it, so that cases
    // aimed at an edge keep their aim on logic whose windows run early or late
    function automatic int dut_next_edge();
        return (log_edge.size() > 0) ? log_edge[log_edge.size() - 1] + window_length
                                     : next_window_edge();
    endfunction

    // Start of the window that gives the next strobe
    function automatic int next_strobed_start();
        return (pending_edge.size() > 0) ? pending_edge[0] - pending_length[0] : window_start;
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        clear_log();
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
        clear_log();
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
        clear_log();
        #(clocks.fwin_period_ps() * 2);
        clocks.start();
    endtask

    task automatic run_windows(input string name, input int windows);
        int    start;
        int    limit;
        int    reset_start;
        int    width_start;
        int    drop_start;
        int    deviation_start;
        int    held_start;
        string note;
        start           = strobes;
        reset_start     = reset_violations;
        width_start     = width_violations;
        drop_start      = ovf_drops;
        deviation_start = deviations;
        held_start      = held_violations;
        limit           = fwin_index + 300 + (windows + 1) * 4096;
        if (name != "")
            case_name = name;

        while (strobes - start < windows && fwin_index < limit)
            @(negedge FWIN);
        #2;

        check(strobes - start >= windows, $sformatf("%0d of %0d strobes", strobes - start, windows));
        check(deviations == deviation_start,
              $sformatf("outputs leave the reference in %0d cycles", deviations - deviation_start));
        check(reset_violations == reset_start, "outputs held clear in reset");
        check(width_violations == width_start, "COUNT_VALID one cycle wide");
        check(ovf_drops == drop_start, "ACC_OVF stays set");
        check(held_violations == held_start, "SEL_HELD and TRIM_HELD held under ISO, else following");
        note = "";
        if (line_failures > 0)
            note = $sformatf("  %0d failed", line_failures);
        $display("%-48s %3d windows  power %0d  L %4d  ratio %8.3f  COUNT %6d  OVF %b%s",
                 case_name, windows, ref_power, window_length, clocks.ratio, COUNT, ACC_OVF, note);
        line_failures = 0;
    endtask

    task automatic wait_index(input int index);
        while (fwin_index < index)
            @(negedge FWIN);
        #2;
    endtask

    // Window lengths between consecutive strobes. A change that the logic
    // first samples at edge seen applies to windows that start at seen + 3
    // or later.
    task automatic check_lengths(input string name, input int seen,
                                 input int old_length, input int new_length);
        int start;
        int length;
        int expected;
        int spanning;
        int following;
        spanning  = 0;
        following = 0;
        for (int i = 1; i < log_edge.size(); i++) begin
            start    = log_edge[i - 1];
            length   = log_edge[i] - start;
            expected = (start >= seen + 3) ? new_length : old_length;
            check(length == expected,
                  $sformatf("%s: window from edge %0d has %0d cycles, expected %0d",
                            name, start, length, expected));
            if (start < seen + 3 && start + length > seen)
                spanning++;
            if (start >= seen + 3)
                following++;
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
        force dut.counting.ACC = forced_acc;
        #4;
        release dut.counting.ACC;
        ref_acc = {1'b0, value};
        check(ACC === value, "ACC holds the forced value after release");
    endtask

    task automatic iso_rise();
        sel_kept  = SEL;
        trim_kept = TRIM;
        ISO       = 1'b1;
    endtask

    task automatic iso_fall();
        ISO = 1'b0;
        #1;
        check(SEL_HELD === SEL && TRIM_HELD === TRIM, "SEL_HELD and TRIM_HELD follow at once");
    endtask

    task automatic drive_inputs(input logic value);
        RST_N = value;
        SEL   = {2{value}};
        TRIM  = {5{value}};
        WLEN  = {2{value}};
        NPOW  = {2{value}};
        #1;
        check(SEL_HELD === sel_kept && TRIM_HELD === trim_kept,
              $sformatf("SEL_HELD and TRIM_HELD held with the inputs at %b", value));
    endtask

    task automatic drive_settings(input logic [1:0] sel, input logic [4:0] trim,
                                  input logic [1:0] wlen, input logic [1:0] npow);
        RST_N = 1'b1;
        SEL   = sel;
        TRIM  = trim;
        WLEN  = wlen;
        NPOW  = npow;
        #1;
        if (ISO === 1'b1)
            check(SEL_HELD === sel_kept && TRIM_HELD === trim_kept,
                  "SEL_HELD and TRIM_HELD held while new settings are driven");
    endtask

    // ------------------------------------------------------------------------
    // Cases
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

    task automatic model_cases();
        int         point;
        logic [1:0] power_code;
        for (int power = 0; power < 3; power++)
            for (int wlen = 0; wlen < 4; wlen++) begin
                power_code = 2'(power);
                point      = point_of(power, wlen);
                set_model(point_dea(point), point_temp(point));
                apply_reset(power_code, 2'(wlen), 3);
                run_windows($sformatf("%0.0f meV, %0.0f C, NPOW %0d, WLEN %0d",
                                      point_dea(point), point_temp(point), power, wlen), 3);
            end

        set_model(50, 0);
        apply_reset(2'd3, 2'd0, 2);
        run_windows("NPOW 3 is power 4", 3);

        // Counts near 2^17 in the shortest window fill every term bit
        set_ratio(1990.0);
        apply_reset(2'd2, 2'd0, 2);
        run_windows("power 4, count near 2^17", 2);
        apply_reset(2'd1, 2'd0, 2);
        run_windows("power 2, count near 2^17", 2);
    endtask

    // Resets at both extremes of the clock ratio, some of them mid-multiply
    task automatic reset_cases();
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

        set_ratio(20.0);
        for (int trial = 0; trial < 4; trial++) begin
            idle_fwin(17 + 13 * trial);
            apply_reset(2'(3 - trial), 2'd0, 1 + 2 * trial);
            run_windows($sformatf("reset %0d at ratio 20, NPOW %0d", trial + 1, 3 - trial), 4);
        end
        apply_stopped_reset(2'd2, 2'd0);
        run_windows("stopped-clock reset at ratio 20", 4);
    endtask

    task automatic saturation_cases();
        logic [127:0] big_term;

        // Power 4: two windows short of the top
        set_ratio(1990.0);
        apply_reset(2'd2, 2'd0, 2);
        run_windows("power 4 before saturation", 1);
        big_term = window_term(ref_count, 4, 64);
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
        clocks.stop_fsig(1'b0);
        run_windows("power 1, FSIG stopped", 2);
        force_acc({ACC_BITS{1'b1}});
        run_windows("power 1, full ACC, zero counts", 2);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b0, "full ACC plus zero stays clear");
        clocks.start_fsig();
        run_windows("power 1, full ACC, FSIG running", 3);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b1, "full ACC plus a count overflows");
        clocks.stop_fsig(1'b1);
        run_windows("power 1, saturated, FSIG stopped high", 3);
        check(ACC === {ACC_BITS{1'b1}} && ACC_OVF === 1'b1, "ACC_OVF stays set over zero counts");
        check(log_count.size() >= 2 && log_count[log_count.size() - 1] == 0
              && log_count[log_count.size() - 2] == 0, "FSIG stopped after running gives COUNT 0");
        clocks.start_fsig();
    endtask

    // Counts of 2^17 and more in 4096-cycle windows. At ratio 32 both
    // clocks run without jitter, so every window holds exactly 2^17 edges.
    function automatic real limit_ratio(input int slot);
        return (slot == 0) ? 31.0 : (slot == 1) ? 32.0 : (slot == 2) ? 40.0 : 50.0;
    endfunction

    task automatic count_limit_cases();
        int           windows;
        int           power;
        bit           wrapped;
        logic [127:0] expected_acc;

        wrapped = 1'b0;
        for (int power_code = 0; power_code < 3; power_code++)
            for (int r = 0; r < 4; r++) begin
                power   = power_of(2'(power_code));
                windows = (r == 2 && power_code == 2) ? 2 : (r == 3 && power_code == 0) ? 3 : 1;
                if (r == 1) set_jitter(0.0, 0.0);
                else        set_jitter(0.2, 0.002);
                set_ratio(limit_ratio(r));
                apply_reset(2'(power_code), 2'd3, 2);
                begin_case($sformatf("ratio %0.0f, WLEN 3, power %0d", limit_ratio(r), power));
                run_windows("", windows);

                if (r == 0) begin
                    check(COUNT !== 17'h1ffff && ACC_OVF === 1'b0,
                          $sformatf("COUNT %0d below 2^17 - 1 and ACC_OVF clear", COUNT));
                end else begin
                    expected_acc = window_term(COUNT_TOP, power, 4096) * log_count.size();
                    check(COUNT === 17'h1ffff, $sformatf("COUNT %0d saturated at 2^17 - 1", COUNT));
                    check(ACC_OVF === 1'b1, "ACC_OVF set by a saturated count");
                    check(ACC === expected_acc[95:0],
                          $sformatf("ACC %0h, %0d saturated terms %0h", ACC, log_count.size(),
                                    expected_acc[95:0]));
                    foreach (log_count[i])
                        check(log_count[i] == COUNT_TOP,
                              $sformatf("window %0d COUNT %0d saturated", i, log_count[i]));
                end
                if (fsig_edges - release_edges > SIGNAL_MOD)
                    wrapped = 1'b1;
            end
        check(wrapped, "signal counter wrapped within a run");
        set_jitter(0.2, 0.002);
    endtask

    // A signal ring that does not run gives strobes of zero
    task automatic dead_signal_cases();
        int    first_edge;
        int    ready_edge;
        int    zero_strobe;
        string level_name;

        // Held low, then high, from before the release
        for (int level = 0; level < 2; level++) begin
            set_model(50, 70);
            clocks.stop_fsig(level[0]);
            apply_reset(level ? 2'd2 : 2'd0, 2'(level), 3);
            first_edge = fwin_index + 6;
            if (level) level_name = "high";
            else       level_name = "low";
            begin_case($sformatf("FSIG held %s from reset", level_name));
            run_windows("", 4);
            check(log_edge.size() >= 4 && log_edge[0] == first_edge + window_length_of(2'(level)),
                  $sformatf("first window closes at edge %0d, expected %0d",
                            log_edge.size() > 0 ? log_edge[0] : -1,
                            first_edge + window_length_of(2'(level))));
            for (int i = 0; i < log_count.size(); i++) begin
                check(log_count[i] == 0, $sformatf("strobe %0d COUNT %0d, expected 0", i, log_count[i]));
                if (i > 0)
                    check(log_edge[i] - log_edge[i - 1] == window_length_of(2'(level)),
                          $sformatf("zero windows %0d cycles apart", log_edge[i] - log_edge[i - 1]));
            end
            check(ACC === '0 && ACC_OVF === 1'b0, "ACC stays 0 over zero windows");
            clocks.start_fsig();
        end

        // Slow to start at ratio 1/50: zero windows, then whole windows
        set_ratio(0.02);
        apply_reset(2'd1, 2'd0, 2);
        begin_case("FSIG slow to start at ratio 1/50");
        run_windows("", 8);
        check(log_count.size() >= 8 && log_count[0] == 0 && log_loaded[0] == 0,
              "the first windows count 0");
        for (int i = 1; i < log_count.size(); i++)
            check(!(log_loaded[i] == 0 && log_loaded[i - 1] == 1),
                  "every zero window comes before the first whole window");
        check(log_count.size() > 0 && log_count[log_count.size() - 1] > 0,
              "whole windows count FSIG");

        // Signal domain ready one edge before, on and after a zero window's edge
        for (int offset = -1; offset <= 1; offset++) begin
            set_ratio(20.0);
            clocks.stop_fsig(1'b0);
            apply_reset(2'd0, 2'd0, 2);
            begin_case($sformatf("FSIG ready at a zero window's edge %+0d", offset));
            run_windows("", 2);
            ready_edge  = next_window_edge() + offset;
            zero_strobe = next_window_edge() + strobe_delay(1);
            after_edge(ready_edge - 3);
            clocks.start_fsig();
            clear_log();
            run_windows("", 2);
            if (offset < 0)
                check(log_cycle.size() >= 1 && log_cycle[0] == ready_edge + 64 + strobe_delay(1)
                      && log_count[0] > 0,
                      "zero window dropped without a strobe, whole window from the ready edge");
            else
                check(log_cycle.size() >= 2 && log_cycle[0] == zero_strobe && log_count[0] == 0
                      && log_cycle[1] == ready_edge + 64 + strobe_delay(1) && log_count[1] > 0,
                      "zero window strobed, whole window from the ready edge");
        end
    endtask

    // NPOW changed after the release is taken up to the third FWIN edge
    task automatic power_hold_cases();
        int release_at;
        int expected;
        set_ratio(20.0);
        for (int changed = 1; changed <= 4; changed++) begin
            after_fall();
            assert_reset();
            NPOW = 2'd0;
            WLEN = 2'd0;
            idle_fwin(2);
            RST_N      = 1'b1;
            release_at = fwin_index;
            clear_log();
            begin_case($sformatf("NPOW 0 to 2, %0d FWIN edges after the release", changed));
            after_edge(release_at + changed);
            NPOW = 2'd2;
            run_windows("", 2);
            expected = (changed <= 2) ? 4 : 1;
            check(ref_power == expected, $sformatf("reference power %0d, expected %0d", ref_power, expected));
            check(delay_of_last() == strobe_delay(expected),
                  $sformatf("strobe %0d cycles after the window edge, expected %0d at power %0d",
                            delay_of_last(), strobe_delay(expected), expected));
            check(log_delay.size() >= 1 && log_delay[0] >= 0
                  && log_cycle[0] - log_delay[0] == release_at + 6 + 64,
                  $sformatf("first window closes %0d edges after the release, expected %0d",
                            (log_cycle.size() > 0 && log_delay[0] >= 0)
                                ? log_cycle[0] - log_delay[0] - release_at : -1, 6 + 64));
        end
    endtask

    // WLEN changes near a window edge
    task automatic wlen_latency_cases();
        int  edge_at;
        int  expected;
        logic [1:0] old_wlen;
        logic [1:0] new_wlen;

        // 256 to 64 cycles, changed 1 to 4 cycles before the edge
        set_model(100, 0);
        for (int lead = 1; lead <= 4; lead++) begin
            apply_reset(2'd0, 2'd1, 2);
            begin_case($sformatf("WLEN 1 to 0, %0d cycles before a window edge", lead));
            run_windows("", 1);
            edge_at = dut_next_edge();
            after_edge(edge_at - lead);
            WLEN = 2'd0;
            clear_log();
            run_windows("", 3);
            expected = (lead >= 4) ? 64 : 256;
            check(log_edge.size() >= 3 && log_edge[0] == edge_at
                  && log_edge[1] - log_edge[0] == expected && log_edge[2] - log_edge[1] == 64,
                  $sformatf("windows of %0d and %0d cycles after the edge, expected %0d and 64",
                            log_edge.size() >= 2 ? log_edge[1] - log_edge[0] : -1,
                            log_edge.size() >= 3 ? log_edge[2] - log_edge[1] : -1, expected));
        end

        // WLEN 1 to 2 and 2 to 1 with the two bits 4 ps apart across a
        // sampling edge, so that one sample reads 3 or 0
        for (int order = 0; order < 2; order++)
            for (int lead = 1; lead <= 4; lead++) begin
                old_wlen = order ? 2'd2 : 2'd1;
                new_wlen = order ? 2'd1 : 2'd2;
                apply_reset(2'd0, old_wlen, 2);
                begin_case($sformatf("WLEN %0d to %0d, bits 4 ps apart at %0d edges before a window edge",
                                     old_wlen, new_wlen, lead));
                run_windows("", 1);
                edge_at = dut_next_edge();
                at_rise(edge_at - lead, -2);
                WLEN[1] = new_wlen[1];
                #4;
                WLEN[0] = new_wlen[0];
                clear_log();
                run_windows("", 3);
                expected = window_length_of((lead >= 4) ? new_wlen : old_wlen);
                check(log_edge.size() >= 3 && log_edge[0] == edge_at
                      && log_edge[1] - log_edge[0] == expected
                      && log_edge[2] - log_edge[1] == window_length_of(new_wlen),
                      $sformatf("windows of %0d and %0d cycles after the edge, expected %0d and %0d",
                                log_edge.size() >= 2 ? log_edge[1] - log_edge[0] : -1,
                                log_edge.size() >= 3 ? log_edge[2] - log_edge[1] : -1,
                                expected, window_length_of(new_wlen)));
                for (int i = 1; i < log_edge.size(); i++)
                    check(log_edge[i] - log_edge[i - 1] == window_length_of(old_wlen)
                          || log_edge[i] - log_edge[i - 1] == window_length_of(new_wlen),
                          $sformatf("window of %0d cycles, never selected", log_edge[i] - log_edge[i - 1]));
            end

        // Far from the edges: 4096 to 64 at position 1000, back at position 10
        for (int power = 1; power < 3; power++) begin
            set_model(50, 70);
            apply_reset(2'(power), 2'd3, 2);
            run_windows($sformatf("NPOW %0d, WLEN 3 before the change", power), 1);
            edge_at = log_edge[log_edge.size() - 1] + 1000;
            wait_index(edge_at);
            WLEN = 2'd0;
            clear_log();
            log_edge.push_back(next_strobed_start());
            run_windows($sformatf("NPOW %0d, WLEN 3 to 0 at position 1000", power), 4);
            check_lengths($sformatf("NPOW %0d, WLEN 3 to 0", power), edge_at + 1, 4096, 64);

            edge_at = log_edge[log_edge.size() - 1] + 64 + 10;
            wait_index(edge_at);
            WLEN = 2'd3;
            clear_log();
            log_edge.push_back(next_strobed_start());
            run_windows($sformatf("NPOW %0d, WLEN 0 to 3 at position 10", power), 3);
            check_lengths($sformatf("NPOW %0d, WLEN 0 to 3", power), edge_at + 1, 64, 4096);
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
    endtask

    // Isolation: the logic keeps counting while the controller is off
    task automatic isolation_cases();
        int          edge_at;
        logic [95:0] acc_at;

        set_model(50, 70);
        SEL  = 2'd2;
        TRIM = 5'd7;
        apply_reset(2'd1, 2'd0, 2);
        run_windows("power 2 before isolation", 2);

        // Off with every input at 0, ISO rising 2 ps before a window edge and
        // falling 2 ps after a strobe
        edge_at = dut_next_edge();
        begin_case("ISO high, inputs at 0");
        at_rise(edge_at, -2);
        iso_rise();
        acc_at = ACC;
        #4;
        drive_inputs(1'b0);
        run_windows("", 10);
        drive_settings(2'd2, 5'd7, 2'd0, 2'd1);
        at_rise(dut_next_edge() + strobe_delay(ref_power), 2);
        iso_fall();
        check(ACC > acc_at, "ACC grows under isolation with RST_N at 0");
        run_windows("after ISO, inputs at 0", 2);
        check(log_edge.size() >= 12 && log_edge[0] == edge_at,
              "first window under isolation closes on the edge after ISO rose");
        for (int i = 1; i < log_edge.size(); i++)
            check(log_edge[i] - log_edge[i - 1] == 64,
                  $sformatf("windows %0d cycles apart across isolation", log_edge[i] - log_edge[i - 1]));
        foreach (log_loaded[i])
            check(log_loaded[i] == 1, $sformatf("strobe %0d across isolation from a whole window", i));

        // Off with every input unknown, ISO rising 2 ps after a strobe and
        // falling 2 ps before a window edge with new settings
        edge_at = dut_next_edge();
        begin_case("ISO high, inputs at X");
        at_rise(edge_at + strobe_delay(ref_power), 2);
        iso_rise();
        acc_at = ACC;
        after_fall();
        drive_inputs(1'bx);
        run_windows("", 10);
        drive_settings(2'd1, 5'd20, 2'd1, 2'd2);
        edge_at = dut_next_edge();
        at_rise(edge_at, -2);
        iso_fall();
        check(ACC > acc_at, "ACC grows under isolation with RST_N at X");
        for (int i = 1; i < log_edge.size(); i++)
            check(log_edge[i] - log_edge[i - 1] == 64,
                  $sformatf("windows %0d cycles apart under isolation", log_edge[i] - log_edge[i - 1]));
        clear_log();
        run_windows("WLEN 1 at ISO fall 2 ps before a window edge", 3);
        check(log_edge.size() >= 3 && log_edge[0] == edge_at && log_edge[1] - log_edge[0] == 64
              && log_edge[2] - log_edge[1] == 256,
              "WLEN from the isolation latches one window after the next edge");
        check(delay_of_last() == strobe_delay(2), "power 2 kept after ISO with NPOW 2");

        // A later release takes the NPOW driven under isolation
        begin_case("release after ISO");
        apply_reset(2'd2, 2'd1, 2);
        run_windows("", 2);
        check(delay_of_last() == strobe_delay(4), "NPOW 2 taken at the next release");

        // Off across a window edge, ISO falling in the middle of a window
        edge_at = dut_next_edge();
        begin_case("ISO high from 2 ps after a window edge");
        at_rise(edge_at, 2);
        iso_rise();
        acc_at = ACC;
        #4;
        drive_inputs(1'b0);
        run_windows("", 2);
        drive_settings(2'd3, 5'd31, 2'd0, 2'd0);
        edge_at = dut_next_edge();
        at_rise(edge_at - 200, 2);
        iso_fall();
        check(ACC > acc_at, "ACC grows under isolation");
        clear_log();
        run_windows("WLEN 0 at ISO fall mid-window", 3);
        check(log_edge.size() >= 3 && log_edge[0] == edge_at && log_edge[1] - log_edge[0] == 64
              && log_edge[2] - log_edge[1] == 64, "WLEN from the isolation latches at the next edge");
        check(delay_of_last() == strobe_delay(4), "power 4 kept after ISO with NPOW 0");
        apply_reset(2'd0, 2'd0, 2);
        run_windows("release after ISO, NPOW 0", 2);
        check(delay_of_last() == strobe_delay(1), "NPOW 0 taken at the next release");
    endtask

    // Strobe delay of the last logged window whose COUNT moved
    function automatic int delay_of_last();
        int delay;
        delay = -1;
        foreach (log_delay[i])
            if (log_delay[i] >= 0)
                delay = log_delay[i];
        return delay;
    endfunction

    task automatic wait_close();
        while (pending_edge.size() == 0)
            @(negedge FWIN);
        #2;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-on at the fast extreme, FSIG 20 times FWIN
        RST_N = 1'bx;
        #2 RST_N = 1'b0;
        clocks.set_ratio(20.0);
        clocks.start();
        monitor_on = 1'b1;
        idle_fwin(3);
        RST_N = 1'b1;
        run_windows("power-on, ratio 20", 4);

        model_cases();
        reset_cases();
        saturation_cases();
        count_limit_cases();
        dead_signal_cases();
        power_hold_cases();
        wlen_latency_cases();
        isolation_cases();

        $display("strobe delay after the window edge: power 1 %0d to %0d, power 2 %0d to %0d, power 4 %0d to %0d cycles",
                 delay_min[0], delay_max[0], delay_min[1], delay_max[1], delay_min[2], delay_max[2]);
        foreach (failed_cases[i])
            $display("failed checks: %4d  %s", failed_counts[i], failed_cases[i]);
        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(longint'(1_000_000) * clocks.fwin_period_ps());
        $display("tally_logic_tb: watchdog expired at cycle %0d", fwin_index);
        $finish;
    end

endmodule
