// ============================================================================
// tally_logic_cosim.v  d_cosim wrapper for tally_logic
// ============================================================================

`timescale 1ns / 1ps

// vlnggen orders the ports of the top module by its own rules, so the
// wrapper has exactly one input vector and one output vector. Bit order on
// the d_cosim instance is most significant first.

module tally_logic_cosim (
    input  wire [4:0]  pins_in,     // FSIG FWIN RST_N WLEN1 WLEN0
    output wire [17:0] pins_out     // COUNT_VALID COUNT16 .. COUNT0
);

    tally_logic logic_core (
        .FSIG        (pins_in[4]),
        .FWIN        (pins_in[3]),
        .RST_N       (pins_in[2]),
        .WLEN        (pins_in[1:0]),
        .COUNT       (pins_out[16:0]),
        .COUNT_VALID (pins_out[17])
    );

endmodule
