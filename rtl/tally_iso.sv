// ============================================================================
// tally_iso.sv  isolation of the controller's inputs
// ============================================================================

`timescale 1ns / 1ps

// The IP is the always-on domain. While ISO is high the controller's outputs
// may float or fall to 0 V, so RST_N is forced released and every setting
// is held in a latch. The cells are the kit's own, instanced here so that
// the flow places them and the transistor benches can use their netlists.
module tally_iso (
    input  logic       ISO,
    input  logic       RST_N,
    input  logic [1:0] SEL,
    input  logic [4:0] TRIM,
    input  logic [1:0] WLEN,
    input  logic [1:0] NPOW,
    output logic       RST_N_HELD,
    output logic [1:0] SEL_HELD,
    output logic [4:0] TRIM_HELD,
    output logic [1:0] WLEN_HELD,
    output logic [1:0] NPOW_HELD
);

    // The latches are transparent while SLEEP_B is high, so SLEEP_B is the
    // inverse of ISO. Wired to ISO itself they would follow the floating
    // inputs while the controller is off.
    logic sleep_b;

    sky130_fd_sc_hd__inv_1 iso_inverter (
        .A (ISO),
        .Y (sleep_b)
    );

    // X = A or SLEEP
    sky130_fd_sc_hd__lpflow_inputiso1p_1 rst_n_isolation (
        .A     (RST_N),
        .SLEEP (ISO),
        .X     (RST_N_HELD)
    );

    // Settings
    logic [10:0] settings;
    logic [10:0] settings_held;

    assign settings = {SEL, TRIM, WLEN, NPOW};
    assign {SEL_HELD, TRIM_HELD, WLEN_HELD, NPOW_HELD} = settings_held;

    for (genvar i = 0; i < 11; i++) begin : setting_latch
        sky130_fd_sc_hd__lpflow_inputisolatch_1 latch (
            .D       (settings[i]),
            .SLEEP_B (sleep_b),
            .Q       (settings_held[i])
        );
    end

endmodule
