// ============================================================================
// tally_logic.sv  window counter, power-of-n multiplier and accumulator
// ============================================================================

`timescale 1ns / 1ps

module tally_logic (
    input  logic        FSIG,
    input  logic        FWIN,
    input  logic        RST_N,
    input  logic [1:0]  WLEN,
    input  logic [1:0]  NPOW,
    output logic [16:0] COUNT,
    output logic        COUNT_VALID,
    output logic [95:0] ACC,
    output logic        ACC_OVF
);

    localparam int COUNT_BITS   = 17;
    localparam int SIGNAL_BITS  = 19;    // 4096 cycles at FSIG/FWIN below 128
    localparam int WINDOW_BITS  = 12;
    localparam int SQUARE_BITS  = 2 * COUNT_BITS;
    localparam int PRODUCT_BITS = 2 * SQUARE_BITS;
    localparam int TERM_BITS    = PRODUCT_BITS + 18;    // power 4 at 64 cycles
    localparam int ACC_BITS     = 96;
    localparam int STEP_BITS    = 6;

    // ------------------------------------------------------------------------
    // Signal domain (FSIG)
    // ------------------------------------------------------------------------

    // Reset synchroniser
    logic [1:0] signal_reset_pipe;
    logic       signal_reset_n;

    always_ff @(posedge FSIG or negedge RST_N)
        if (!RST_N) signal_reset_pipe <= 2'b00;
        else        signal_reset_pipe <= {signal_reset_pipe[0], 1'b1};

    assign signal_reset_n = signal_reset_pipe[1];

    // Free-running Gray counter
    logic [SIGNAL_BITS-1:0] signal_binary;
    logic [SIGNAL_BITS-1:0] signal_gray;
    logic [SIGNAL_BITS-1:0] signal_binary_next;
    logic                   signal_running;

    assign signal_binary_next = signal_binary + 1'b1;

    always_ff @(posedge FSIG or negedge signal_reset_n)
        if (!signal_reset_n) begin
            signal_binary  <= '0;
            signal_gray    <= '0;
            signal_running <= 1'b0;
        end else begin
            signal_binary  <= signal_binary_next;
            signal_gray    <= signal_binary_next ^ (signal_binary_next >> 1);
            signal_running <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Window domain (FWIN)
    // ------------------------------------------------------------------------

    // Reset synchroniser
    logic [1:0] window_reset_pipe;
    logic       window_reset_n;

    always_ff @(posedge FWIN or negedge RST_N)
        if (!RST_N) window_reset_pipe <= 2'b00;
        else        window_reset_pipe <= {window_reset_pipe[0], 1'b1};

    assign window_reset_n = window_reset_pipe[1];

    // Power select
    // NPOW is a static setting, so it is loaded without a synchroniser on
    // every FWIN edge up to the third edge after the release of RST_N, and
    // held from then on. It must not change around the release.
    logic power_held;
    logic power_square;
    logic power_fourth;

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) power_held <= 1'b0;
        else                 power_held <= 1'b1;

    always_ff @(posedge FWIN)
        if (!power_held) begin
            power_square <= NPOW != 2'd0;   // NPOW 0, 1, 2, 3: power 1, 2, 4, 4
            power_fourth <= NPOW[1];
        end

    // Crossings into FWIN
    logic [1:0]             signal_ready_pipe;
    logic [1:0]             wlen_meta;
    logic [1:0]             wlen_sync;
    logic [1:0]             wlen_previous;
    logic [2:0]             wlen_fill;
    logic [SIGNAL_BITS-1:0] gray_meta;
    logic [SIGNAL_BITS-1:0] gray_sync;
    logic                   signal_ready;
    logic                   wlen_steady;

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            signal_ready_pipe <= 2'b00;
            wlen_meta         <= 2'b00;
            wlen_sync         <= 2'b00;
            wlen_previous     <= 2'b00;
            wlen_fill         <= 3'b000;
            gray_meta         <= '0;
            gray_sync         <= '0;
        end else begin
            signal_ready_pipe <= {signal_ready_pipe[0], signal_running};
            wlen_meta         <= WLEN;
            wlen_sync         <= wlen_meta;
            wlen_previous     <= wlen_sync;
            wlen_fill         <= {wlen_fill[1:0], 1'b1};
            gray_meta         <= signal_gray;
            gray_sync         <= gray_meta;
        end

    // The two WLEN bits are synchronised separately, so a change of both
    // can show a value between the old and the new one for a cycle. WLEN
    // therefore counts only once it has read the same on two cycles, and
    // not before the synchroniser has filled after reset.
    assign signal_ready = signal_ready_pipe[1];
    assign wlen_steady  = wlen_fill[2] && wlen_sync == wlen_previous;

    // Window counter
    // Windows run from the first steady WLEN after reset whether or not FSIG
    // runs, and count 0 until the signal domain is ready. The window in
    // progress when it becomes ready is dropped without a strobe and a new
    // one starts there, so that every count covers a whole window. A window
    // that starts on an unsteady WLEN keeps the length of the window before.
    logic [WINDOW_BITS-1:0] window_position;
    logic [WINDOW_BITS-1:0] window_last;
    logic [1:0]             window_wlen;
    logic                   windows_on;
    logic                   first_start;
    logic                   window_edge;
    logic                   load_edge;
    logic                   window_start;
    logic                   sample_loaded;

    always_comb
        case (window_wlen)
            2'd0:    window_last = 12'd63;
            2'd1:    window_last = 12'd255;
            2'd2:    window_last = 12'd1023;
            default: window_last = 12'd4095;
        endcase

    assign first_start  = !windows_on && wlen_steady;
    assign window_edge  = windows_on && window_position == window_last;
    assign load_edge    = windows_on && signal_ready && !sample_loaded;
    assign window_start = first_start || window_edge || load_edge;

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            window_position <= '0;
            window_wlen     <= 2'd0;
            windows_on      <= 1'b0;
        end else begin
            if (window_start)    window_position <= '0;
            else if (windows_on) window_position <= window_position + 1'b1;

            if (window_start && wlen_steady) window_wlen <= wlen_sync;
            if (first_start)                 windows_on  <= 1'b1;
        end

    // Sample and difference
    // The difference is exact below 2^19 and a window of 2^17 counts or more
    // reads 2^17 - 1, so that a long window never adds a wrapped count.
    logic [SIGNAL_BITS-1:0] sample_binary;
    logic [SIGNAL_BITS-1:0] sample_last;
    logic [SIGNAL_BITS-1:0] window_difference;
    logic                   window_full;
    logic [COUNT_BITS-1:0]  window_count;
    logic                   count_saturated;
    logic [1:0]             term_scale;    // log4(4096 / L) of the window just closed

    for (genvar i = 0; i < SIGNAL_BITS; i++) begin : gray_decode
        assign sample_binary[i] = ^gray_sync[SIGNAL_BITS-1:i];
    end

    assign window_difference = sample_binary - sample_last;
    assign window_full       = sample_loaded && window_difference[SIGNAL_BITS-1:COUNT_BITS] != '0;
    assign window_count      = !sample_loaded ? '0
                             : window_full    ? '1
                             : window_difference[COUNT_BITS-1:0];

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            sample_last     <= '0;
            sample_loaded   <= 1'b0;
            term_scale      <= 2'd0;
            count_saturated <= 1'b0;
            COUNT           <= '0;
        end else begin
            if (window_start) begin
                sample_last   <= sample_binary;
                sample_loaded <= signal_ready;
            end
            if (window_edge) begin
                term_scale      <= ~window_wlen;
                count_saturated <= window_full;
                COUNT           <= window_count;
            end
        end

    // ------------------------------------------------------------------------
    // Power-of-n serial multiplier
    // ------------------------------------------------------------------------
    // Shift-add, one multiplier bit a cycle from the bottom of the product
    // register. The square takes 17 steps and is moved down to product[33:0];
    // the fourth power squares it in 34 more steps. At power 1 the product
    // register holds the count itself.
    typedef enum logic [2:0] {
        IDLE,
        SQUARE,
        FOURTH,
        ADD,
        STROBE
    } phase_t;

    phase_t                  phase;
    logic [STEP_BITS-1:0]    step;
    logic [SQUARE_BITS-1:0]  multiplicand;
    logic [PRODUCT_BITS-1:0] product;
    logic [SQUARE_BITS:0]    partial_sum;
    logic [PRODUCT_BITS-1:0] product_next;
    logic [SQUARE_BITS-1:0]  square_next;

    assign partial_sum  = {1'b0, product[PRODUCT_BITS-1:SQUARE_BITS]}
                        + (product[0] ? {1'b0, multiplicand} : '0);
    assign product_next = {partial_sum, product[SQUARE_BITS-1:1]};
    assign square_next  = product_next[COUNT_BITS +: SQUARE_BITS];

    // ------------------------------------------------------------------------
    // Accumulator
    // ------------------------------------------------------------------------
    // Each term is shifted left by (n - 1) log2(4096 / L), so that ACC counts
    // in units of 4096-cycle windows whatever the window length.
    logic [TERM_BITS-1:0] term;
    logic [ACC_BITS:0]    acc_sum;
    logic [4:0]           term_shift;

    always_comb
        if (power_fourth)      term_shift = 5'd6 * term_scale;
        else if (power_square) term_shift = 5'd2 * term_scale;
        else                   term_shift = 5'd0;

    assign term    = TERM_BITS'(product) << term_shift;
    assign acc_sum = {1'b0, ACC} + (ACC_BITS+1)'(term);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Strobe delay after the window edge: 2 cycles at power 1, 19 at power 2
    // and 53 at power 4, always inside the shortest window.
    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            phase        <= IDLE;
            step         <= '0;
            multiplicand <= '0;
            product      <= '0;
            ACC          <= '0;
            ACC_OVF      <= 1'b0;
            COUNT_VALID  <= 1'b0;
        end else begin
            COUNT_VALID <= 1'b0;

            case (phase)
                IDLE:
                    if (window_edge) begin
                        multiplicand <= SQUARE_BITS'(window_count);
                        product      <= PRODUCT_BITS'(window_count);
                        step         <= '0;
                        if (power_square) phase <= SQUARE;
                        else              phase <= ADD;
                    end

                SQUARE: begin
                    step <= step + 1'b1;
                    if (step != STEP_BITS'(COUNT_BITS - 1)) begin
                        product <= product_next;
                    end else begin
                        multiplicand <= square_next;
                        product      <= PRODUCT_BITS'(square_next);
                        step         <= '0;
                        if (power_fourth) phase <= FOURTH;
                        else              phase <= ADD;
                    end
                end

                FOURTH: begin
                    step    <= step + 1'b1;
                    product <= product_next;
                    if (step == STEP_BITS'(SQUARE_BITS - 1))
                        phase <= ADD;
                end

                ADD: begin
                    // Saturate rather than wrap, because a wrap would make
                    // the drug read younger than it is. ACC_OVF marks an ACC
                    // that understates the history, after a saturated sum
                    // or a saturated count.
                    if (acc_sum[ACC_BITS]) ACC <= '1;
                    else                   ACC <= acc_sum[ACC_BITS-1:0];

                    if (acc_sum[ACC_BITS] || count_saturated)
                        ACC_OVF <= 1'b1;
                    phase <= STROBE;
                end

                STROBE: begin
                    COUNT_VALID <= 1'b1;
                    phase       <= IDLE;
                end

                default:
                    phase <= IDLE;
            endcase
        end

endmodule
