// ============================================================================
// tally.va  behavioural model of the tally analog part
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// TEMP carries the die temperature in C as a voltage, so a history can vary it
module tally(TEMP, SIGNAL, WINDOW);
    inout      TEMP, SIGNAL, WINDOW;
    electrical TEMP, SIGNAL, WINDOW;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Slope and gain of the selected setting
    parameter real    dea       = 0.1     from (0:1);    // eV
    parameter real    gain      = 1.0     from (0:inf);

    // Offset trim of the string, its code and step
    parameter integer trim      = 16      from [0:31];
    parameter real    trim_step = 0.4e-3  from [0:inf);  // eV

    // Bench references
    parameter real    iref      = 500e-9  from (0:inf);  // A
    parameter real    iwin      = 5e-9    from (0:inf);  // A

    // Conductance across the window reference, and the window ring's bias
    // pin voltage at 0 C and 70 C, which together add to iwin
    parameter real    gwin      = 0       from [0:inf);  // S
    parameter real    vwin_cold = 0       from [0:inf);  // V
    parameter real    vwin_hot  = 0       from [0:inf);  // V

    // Oscillator constant at 0 C and 70 C
    parameter real    k_cold    = 2.8e11  from (0:inf);  // Hz/A
    parameter real    k_hot     = 2.8e11  from (0:inf);  // Hz/A

    // Leakage floor at 70 C and its activation energy
    parameter real    ileak     = 0       from [0:inf);  // A
    parameter real    eleak     = 1.0     from [0:inf);  // eV

    real celsius, kt, kt_hot, dea_trim, iout, k, vwin, iwindow;

    analog begin
        // --------------------------------------------------------------------
        // String and core
        // --------------------------------------------------------------------
        celsius  = V(TEMP);
        kt       = `P_K * (celsius + `P_CELSIUS0) / `P_Q;
        kt_hot   = `P_K * (70.0 + `P_CELSIUS0) / `P_Q;
        dea_trim = dea + (trim - 16) * trim_step;
        iout     = gain * iref * exp(-dea_trim / kt) + ileak * exp(eleak / kt_hot - eleak / kt);

        // --------------------------------------------------------------------
        // Rings
        // --------------------------------------------------------------------
        k       = k_cold + (k_hot - k_cold) * celsius / 70.0;
        vwin    = vwin_cold + (vwin_hot - vwin_cold) * celsius / 70.0;
        iwindow = iwin + gwin * vwin;

        // Phase of each ring in cycles, dphi/dt = K I on a 1 F node
        I(SIGNAL) <+ ddt(V(SIGNAL)) - k * iout;
        I(WINDOW) <+ ddt(V(WINDOW)) - k * iwindow;
    end
endmodule
