// ============================================================================
// tally_digital.sv  isolated inputs and counting logic of tally
// ============================================================================

`timescale 1ns / 1ps

module tally_digital (
    input  logic        FSIG,
    input  logic        FWIN,
    input  logic        ISO,
    input  logic        RST_N,
    input  logic [1:0]  SEL,
    input  logic [4:0]  TRIM,
    input  logic [1:0]  WLEN,
    input  logic [1:0]  NPOW,
    output logic [1:0]  SEL_HELD,
    output logic [4:0]  TRIM_HELD,
    output logic [16:0] COUNT,
    output logic        COUNT_VALID,
    output logic [95:0] ACC,
    output logic        ACC_OVF
);

    logic       rst_n_held;
    logic [1:0] wlen_held;
    logic [1:0] npow_held;

    tally_iso isolation (
        .ISO        (ISO),
        .RST_N      (RST_N),
        .SEL        (SEL),
        .TRIM       (TRIM),
        .WLEN       (WLEN),
        .NPOW       (NPOW),
        .RST_N_HELD (rst_n_held),
        .SEL_HELD   (SEL_HELD),
        .TRIM_HELD  (TRIM_HELD),
        .WLEN_HELD  (wlen_held),
        .NPOW_HELD  (npow_held)
    );

    tally_logic counting (
        .FSIG        (FSIG),
        .FWIN        (FWIN),
        .RST_N       (rst_n_held),
        .WLEN        (wlen_held),
        .NPOW        (npow_held),
        .COUNT       (COUNT),
        .COUNT_VALID (COUNT_VALID),
        .ACC         (ACC),
        .ACC_OVF     (ACC_OVF)
    );

endmodule
