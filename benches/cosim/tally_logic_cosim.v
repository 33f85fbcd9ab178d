// ============================================================================
// tally_logic_cosim.v  d_cosim wrapper for tally_logic
// ============================================================================

`timescale 1ns / 1ps

// vlnggen orders the ports of the top module by its own rules, so the
// wrapper has exactly one input vector and one output vector. Bit order on
// the d_cosim instance is most significant first.
//
// vlnggen's shim reads an output bit as name & (1 << i) with a 32-bit int,
// so bits 32 and up of a wider vector alias bits 0 to 31. The output vector
// is therefore 32 bits wide, and ACC[95:12] reaches the bench as one bit,
// set when any of those bits is set.

module tally_logic_cosim (
    input  wire [6:0]  pins_in,     // FSIG FWIN RST_N NPOW1 NPOW0 WLEN1 WLEN0
    output wire [31:0] pins_out     // ACC_OVF COUNT_VALID COUNT16..0 ACC_HIGH ACC11..0
);

    wire [95:0] acc;

    tally_logic logic_core (
        .FSIG        (pins_in[6]),
        .FWIN        (pins_in[5]),
        .RST_N       (pins_in[4]),
        .WLEN        (pins_in[1:0]),
        .NPOW        (pins_in[3:2]),
        .COUNT       (pins_out[29:13]),
        .COUNT_VALID (pins_out[30]),
        .ACC         (acc),
        .ACC_OVF     (pins_out[31])
    );

    assign pins_out[12]   = |acc[95:12];
    assign pins_out[11:0] = acc[11:0];

endmodule
