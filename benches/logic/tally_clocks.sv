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
    localparam real    DRAW_MAX       = 2.0e9;    // largest bound of one integer draw

    real    ratio          = 20.0;     // FSIG frequency over FWIN frequency
    real    fsig_jitter    = 0.2;      // peak relative error of each FSIG half period
    real    fwin_jitter    = 0.002;    // the same for FWIN
    bit     fsig_running   = 1'b0;
    bit     fwin_running   = 1'b0;
    bit     fsig_park_high = 1'b0;     // a stopped FSIG rests high
    int     fsig_seed      = 11;
    int     fwin_seed      = 23;
    longint fwin_next_rise = 0;        // time of the next rising FWIN edge

    // Half periods are drawn as whole units of one or more grid steps
    int     fsig_low;
    int     fsig_high;
    longint fsig_unit;
    int     fwin_low;
    int     fwin_high;
    longint fwin_unit;

    initial begin
        FSIG = 1'b0;
        FWIN = 1'b0;
        set_bounds();
    end

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    function automatic real model_ratio(input real dea_mev, input real temp_c);
        real current;
        current = I_REF * $exp(-dea_mev / 1000.0 / (BOLTZMANN_EV * (temp_c + 273.15)));
        return current / I_WIN;
    endfunction

    // A uniform draw of integers is several times faster in Icarus than a
    // real-valued jitter, and FSIG sets the run time of the bench.
    task automatic bounds(input real nominal_ps, input real jitter,
                          output int low, output int high, output longint unit);
        real steps;
        unit  = GRID_PS;
        steps = nominal_ps / GRID_PS;
        while (steps * (1.0 + jitter) > DRAW_MAX) begin
            unit  = unit * 2;
            steps = steps / 2.0;
        end
        low  = int'(steps * (1.0 - jitter));
        high = int'(steps * (1.0 + jitter));
        if (low < 1)
            low = 1;
        if (high < low)
            high = low;
    endtask

    task automatic set_bounds();
        bounds(FWIN_PERIOD_PS / 2.0 / ratio, fsig_jitter, fsig_low, fsig_high, fsig_unit);
        bounds(FWIN_PERIOD_PS / 2.0, fwin_jitter, fwin_low, fwin_high, fwin_unit);
    endtask

    task automatic set_model(input real dea_mev, input real temp_c);
        ratio = model_ratio(dea_mev, temp_c);
        set_bounds();
    endtask

    task automatic set_ratio(input real value);
        ratio = value;
        set_bounds();
    endtask

    task automatic set_jitter(input real fsig, input real fwin);
        fsig_jitter = fsig;
        fwin_jitter = fwin;
        set_bounds();
    endtask

    task automatic start();
        fsig_running = 1'b1;
        fwin_running = 1'b1;
    endtask

    task automatic stop();
        fsig_running = 1'b0;
        fwin_running = 1'b0;
    endtask

    // Returns once FSIG rests at the given level
    task automatic stop_fsig(input bit level);
        fsig_park_high = level;
        fsig_running   = 1'b0;
        if (level) @(posedge FSIG);
        else       @(negedge FSIG);
    endtask

    task automatic start_fsig();
        fsig_running = 1'b1;
    endtask

    function automatic longint fwin_period_ps();
        return FWIN_PERIOD_PS;
    endfunction

    // ------------------------------------------------------------------------
    // Generators
    // ------------------------------------------------------------------------

    function automatic longint to_grid(input longint offset);
        return (GRID_PS + offset - $time % GRID_PS) % GRID_PS;
    endfunction

    longint fwin_half;
    longint fsig_half;

    // A stopped clock restarts on its own grid
    initial forever begin
        if (!fwin_running) begin
            wait (fwin_running);
            #(to_grid(0));
        end
        fwin_half      = $dist_uniform(fwin_seed, fwin_low, fwin_high) * fwin_unit;
        fwin_next_rise = $time + fwin_half;
        #(fwin_half) FWIN = 1'b1;
        fwin_half = $dist_uniform(fwin_seed, fwin_low, fwin_high) * fwin_unit;
        #(fwin_half) FWIN = 1'b0;
    end

    initial forever begin
        if (!fsig_running && !fsig_park_high) begin
            wait (fsig_running);
            #(to_grid(1));
        end
        fsig_half = $dist_uniform(fsig_seed, fsig_low, fsig_high) * fsig_unit;
        #(fsig_half) FSIG = 1'b1;
        if (!fsig_running && fsig_park_high) begin
            wait (fsig_running);
            #(to_grid(1));
        end
        fsig_half = $dist_uniform(fsig_seed, fsig_low, fsig_high) * fsig_unit;
        #(fsig_half) FSIG = 1'b0;
    end

endmodule
