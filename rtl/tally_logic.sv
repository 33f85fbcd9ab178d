// ============================================================================
// tally_logic.sv  window counter and Gray signal counter
// ============================================================================

`timescale 1ns / 1ps

module tally_logic (
    input  logic        FSIG,
    input  logic        FWIN,
    input  logic        RST_N,
    input  logic [1:0]  WLEN,
    output logic [16:0] COUNT,
    output logic        COUNT_VALID
);

    localparam int COUNT_BITS  = 17;
    localparam int WINDOW_BITS = 12;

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
    logic [COUNT_BITS-1:0] signal_binary;
    logic [COUNT_BITS-1:0] signal_gray;
    logic [COUNT_BITS-1:0] signal_binary_next;
    logic                  signal_running;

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

    // Crossings into FWIN
    logic [1:0]            signal_ready_pipe;
    logic [1:0]            wlen_meta;
    logic [1:0]            wlen_sync;
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;
    logic                  signal_ready;

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            signal_ready_pipe <= 2'b00;
            wlen_meta         <= 2'b00;
            wlen_sync         <= 2'b00;
            gray_meta         <= '0;
            gray_sync         <= '0;
        end else begin
            signal_ready_pipe <= {signal_ready_pipe[0], signal_running};
            wlen_meta         <= WLEN;
            wlen_sync         <= wlen_meta;
            gray_meta         <= signal_gray;
            gray_sync         <= gray_meta;
        end

    assign signal_ready = signal_ready_pipe[1];

    // Window counter
    // The counter is held until the first sample is loaded, so the first
    // counting window starts as soon as the signal domain runs instead of a
    // whole window after reset.
    logic [WINDOW_BITS-1:0] window_position;
    logic [WINDOW_BITS-1:0] window_last;
    logic                   window_edge;
    logic                   load_edge;
    logic                   sample_loaded;

    always_comb
        case (wlen_sync)
            2'd0:    window_last = 12'd63;
            2'd1:    window_last = 12'd255;
            2'd2:    window_last = 12'd1023;
            default: window_last = 12'd4095;
        endcase

    // Compare with >= so that a shorter WLEN taking effect mid-window closes it at once.
    assign window_edge = sample_loaded && window_position >= window_last;
    assign load_edge   = signal_ready && !sample_loaded;

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n)                    window_position <= '0;
        else if (!sample_loaded || window_edge) window_position <= '0;
        else                                    window_position <= window_position + 1'b1;

    // Sample and difference
    logic [COUNT_BITS-1:0] sample_binary;
    logic [COUNT_BITS-1:0] sample_last;
    logic                  count_strobe;

    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_decode
        assign sample_binary[i] = ^gray_sync[COUNT_BITS-1:i];
    end

    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) begin
            sample_last   <= '0;
            sample_loaded <= 1'b0;
            count_strobe  <= 1'b0;
            COUNT         <= '0;
        end else begin
            count_strobe <= 1'b0;
            if (load_edge) begin
                sample_last   <= sample_binary;
                sample_loaded <= 1'b1;
            end else if (window_edge) begin
                sample_last  <= sample_binary;
                COUNT        <= sample_binary - sample_last;
                count_strobe <= 1'b1;
            end
        end

    // Window strobe
    always_ff @(posedge FWIN or negedge window_reset_n)
        if (!window_reset_n) COUNT_VALID <= 1'b0;
        else                 COUNT_VALID <= count_strobe;

endmodule
