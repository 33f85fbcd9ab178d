// ============================================================================
// tally_clocks.sv  FSIG and FWIN stand-ins at the model's rates
// ============================================================================

`timescale 1ps / 1ps

// FWIN edges fall on multiples of 4 ps and FSIG edges 1 ps later, so the two
// clocks never share an instant whatever the jitter. Stimulus moves 2 ps off
// the grid for the same reason.
module tally_clocks (
    output logic FSIG,
    output logic FWIN
);

    localparam real    BOLTZMANN_EV   = 8.617333262e-5;
    localparam real    I_REF          = 500e-9;
    localparam real    I_WIN          = 5e-9;
    localparam longint FWIN_PERIOD_PS = 680_000_000;
    localparam longint GRID_PS        = 4;
    localparam int     JITTER_STEPS   = 1_000_000;

    real    ratio        = 20.0;    // FSIG frequency over FWIN frequency
    real    jitter       = 0.002;   // peak relative error of each half period
    bit     fsig_running = 1'b0;
    bit     fwin_running = 1'b0;
    int     fsig_seed    = 11;
    int     fwin_seed    = 23;

    initial begin
        FSIG = 1'b0;
        FWIN = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    function automatic real model_ratio(input real dea_mev, input real temp_c);
        real current;
        current = I_REF * $exp(-dea_mev / 1000.0 / (BOLTZMANN_EV * (temp_c + 273.15)));
        return current / I_WIN;
    endfunction

    task automatic set_model(input real dea_mev, input real temp_c);
        ratio = model_ratio(dea_mev, temp_c);
    endtask

    task automatic set_ratio(input real value);
        ratio = value;
    endtask

    task automatic start();
        fsig_running = 1'b1;
        fwin_running = 1'b1;
    endtask

    task automatic stop();
        fsig_running = 1'b0;
        fwin_running = 1'b0;
    endtask

    function automatic longint fwin_period_ps();
        return FWIN_PERIOD_PS;
    endfunction

    // ------------------------------------------------------------------------
    // Generators
    // ------------------------------------------------------------------------

    function automatic longint half_period(input real nominal_ps, input int draw);
        longint steps;
        steps = longint'(nominal_ps * (1.0 + jitter * draw / JITTER_STEPS) / GRID_PS);
        return (steps < 1) ? GRID_PS : steps * GRID_PS;
    endfunction

    function longint fwin_half();
        return half_period(FWIN_PERIOD_PS / 2.0,
                           $dist_uniform(fwin_seed, -JITTER_STEPS, JITTER_STEPS));
    endfunction

    function longint fsig_half();
        return half_period(FWIN_PERIOD_PS / 2.0 / ratio,
                           $dist_uniform(fsig_seed, -JITTER_STEPS, JITTER_STEPS));
    endfunction

    function automatic longint to_grid(input longint offset);
        return (GRID_PS + offset - $time % GRID_PS) % GRID_PS;
    endfunction

    // A stopped clock parks low and restarts on its own grid
    initial forever begin
        if (!fwin_running) begin
            wait (fwin_running);
            #(to_grid(0));
        end
        #(fwin_half()) FWIN = 1'b1;
        #(fwin_half()) FWIN = 1'b0;
    end

    initial forever begin
        if (!fsig_running) begin
            wait (fsig_running);
            #(to_grid(1));
        end
        #(fsig_half()) FSIG = 1'b1;
        #(fsig_half()) FSIG = 1'b0;
    end

endmodule
