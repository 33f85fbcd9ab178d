======================================
tally Verilog-A model and long records
======================================

1. Model
========

The behavioural model of the analog part is model/tally.va, compiled by
OpenVAF into build/model/tally.osdi (``make model``). It states the core as

   I_OUT = g I_REF exp(-dEa'/kT) + I_leak(T)

   I_leak(T) = I_leak(70 C) exp(-E_leak (1/kT - 1/kT_70))

and each ring as a continuous phase in cycles, dphi/dt = K(T) I, where K(T)
runs linearly from its value at 0 C to its value at 70 C. The signal ring
runs on I_OUT. The window ring runs on

   I_WIN(T) = iwin + gwin V_IWIN(T)

which is the reference current plus the current that a conductance across
the reference draws at the window ring's bias pin voltage V_IWIN. V_IWIN
runs linearly from its value at 0 C to its value at 70 C. The model bench
sets gwin to the 0.1 nS (10 GOhm) of its window reference, and the storage
history sets it to zero. OpenVAF is continuous-time only, so the model holds
no event. Each phase is the voltage of a node that integrates K(T) I on 1 F,
and the deck reads a window count as the signal phase at the time when the
window phase reaches 64 (or 4096) cycles. The logic takes the whole number
of cycles, which is the floor of that phase.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Description
   * - TEMP
     - die temperature in C, as a voltage, so that a history can change it with time
   * - SIGNAL
     - phase of the signal ring, in cycles
   * - WINDOW
     - phase of the window ring, in cycles

The parameters and their sources are these.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Parameter
     - Unit
     - Source
   * - dea
     - eV
     - slope of ln(I_OUT - I_leak) against 1/kT, block runs of the selected setting
   * - gain
     - 1
     - intercept of the same fit over I_REF
   * - ileak
     - A
     - the part of the measured leakage floor at 70 C that the fit of the selected setting keeps
   * - eleak
     - eV
     - activation energy of the measured leakage floor
   * - iref, iwin
     - A
     - bench references, 500 nA and 5 nA
   * - gwin
     - S
     - conductance across the window reference, 0.1 nS in the model bench
   * - vwin_cold, vwin_hot
     - V
     - mean bias pin voltage of the window ring in its own runs at 0 C and at 70 C
   * - k_cold, k_hot
     - Hz/A
     - mean f/I of the ring runs at 0 C and at 70 C

2. Parameters from block runs
=============================

2.1 Core
--------

The model bench (``python3 -m measure.model``, one run a corner) simulates
the setting string and the translinear core, loaded by the signal ring's bias
network as in the arrhenius bench, at 0, 25, 50 and 70 C and at all four
settings. The core is its extracted layout, and the string and the ring bias
are schematics. At each setting dEa', g and the part of the leakage floor
that is kept come from one fit, described in section 2.2.

2.2 Leakage floor
-----------------

The floor is read from a second core in the same deck, whose reference pin is
held 0.3 V below VSS through 1 kOhm. Every nfet gate in that core is then
off, and the current that its output draws from a ring bias network is the
junction leakage of the output node. The floor at 50 and 70 C sets
I_leak(70 C) and E_leak. At 0 and 25 C it falls to tens of fA, where the
simulator's junction conductance (gmin, 1 fS) would bend the law.

At each setting the fit subtracts a fraction s of the measured floor from
I_OUT and fits ln(I_OUT - s I_leak(T)) against 1/kT by least squares. The
fraction is chosen from 0 to 1 in steps of 0.001 for the smallest sum of
squared residuals, so the floor is kept only as far as it lowers the
residual, and the model card of the setting carries s I_leak(70 C). The
figure leak_scale_N gives s at the N meV setting. Subtracting the whole floor
at every setting, as the model did before, raised the largest residual of
the 200 meV fit from 0.0036 to 0.0060 at ss_cold and moved dEa' from 199.79
to 198.98 meV. The fit now keeps the whole floor at 50, 100 and 150 meV,
where it lowers the residual slightly, and none of it at 200 meV.

Two other definitions of the floor were tried and dropped. With VG2 pulled
to VSS the loop lost regulation (X at 0.33 V, below SL at 0.35 V, in a
scratch run on the schematic core at 70 C), and the floor read 18.6 pA at
70 C. With the reference pin at VSS, the output devices still conducted at a
gate-source voltage near -0.04 V and the floor read 15 pA at 70 C, of which
10.6 pA was channel current that does not exist in operation.

2.3 Rings
---------

One ring with its next stage (a flip-flop clock pin and 5 fF) runs from a
20 us supply ramp at three bias currents a temperature: 100 pA, 5 nA and
7.5 nA at 0 C, and 560 pA, 5 nA and 18 nA at 70 C. These are the signal
currents at 200 meV and 100 meV and the window current. Each run lasts 5.5
nominal periods (N C_P VDD / I with N C_P = 2.1 pF) with the step held under
1/300 of a period. K at each temperature is the mean f/I of its three runs,
and k_spread_pct gives the largest deviation of a run from it.

ngspice's ``reset`` restores the temperature of the corner's header. Every
deck of the bench therefore sets its temperature after each ``reset``, and
the bench reads the analysis temperatures that each deck's log reports
("Doing analysis at TEMP = ...") and compares them, in order, with those
that the deck meant to run. A missing, extra or different temperature fails
the bench. The model's own deck has no header and runs at ngspice's 27 C,
because the model takes its temperature from the TEMP port.

2.4 Window reference
--------------------

The window ring runs alone with its next stage on the bench's window
reference (5 nA in parallel with 10 GOhm) at 0, 25, 50 and 70 C, 5.5
nominal periods each. The mean voltage of its bias pin over the whole
periods after the first gives vwin_cold and vwin_hot at 0 and 70 C, and the
periods at all four temperatures are the transistor window periods of
section 3. The resistance adds 1.3% (ss_cold, 0 C) to 2.35% (ff_hot, 70 C) to the 5 nA,
as the figures iwin_cold_na and iwin_hot_na show.

2.5 Fitted values
-----------------

The table gives the fitted parameters at the three sign-off corners, from
the runs of section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - dea_fit_50_mev
     - meV
     - 49.847
     - 50.607
     - 49.148
   * - dea_fit_100_mev
     - meV
     - 99.281
     - 99.817
     - 98.773
   * - dea_fit_150_mev
     - meV
     - 149.83
     - 150.18
     - 149.48
   * - dea_fit_200_mev
     - meV
     - 199.56
     - 199.79
     - 199.33
   * - gain_100
     - 1
     - 1.0306
     - 1.0200
     - 1.0416
   * - gain_200
     - 1
     - 0.96019
     - 0.94757
     - 0.97317
   * - leak_scale_50, _100, _150, _200 (part of the floor kept)
     - 1
     - 1, 1, 1, 0
     - 1, 1, 1, 0
     - 1, 1, 1, 0
   * - fit_residual_200 (largest ln residual of the 200 meV fit)
     - ln
     - 0.0037
     - 0.0036
     - 0.0038
   * - model_dev_200_pct (model's I_OUT against the 200 meV block runs, worst of four temperatures)
     - %
     - 0.369
     - 0.360
     - 0.378
   * - ileak_pa (measured floor at 70 C)
     - pA
     - 4.396
     - 4.384
     - 4.414
   * - eleak_ev
     - eV
     - 0.967
     - 0.969
     - 0.965
   * - iwin_cold_na, iwin_hot_na (window current with the source resistance)
     - nA
     - 5.0841, 5.0984
     - 5.0650, 5.0793
     - 5.1032, 5.1175
   * - k_cold_hz_per_na
     - Hz/nA
     - 275.72
     - 271.11
     - 285.66
   * - k_hot_hz_per_na
     - Hz/nA
     - 275.80
     - 271.22
     - 285.64
   * - k_spread_pct
     - %
     - 0.473
     - 0.454
     - 0.460

3. Model against the transistors
================================

3.1 Transistor runs
-------------------

The transistor figures come from short runs of single rings, each of 5.5
nominal periods with the step held under 1/300 of a period, because a
whole-circuit transient over many window periods takes minutes. The signal
ring runs on the string and the core in tally_analog, at 100 meV at 0 and
70 C and at 200 meV at 25 and 50 C. The window ring's bias pin in that deck
is held at VDD through 1 kOhm, so the window ring carries no current and
stays in its power-up state. The run length comes from I_OUT of the block
runs. Each run starts from the computed operating point with both rings held
in their power-up state (N1 high, N2 and N3 low), so I_OUT
is settled from the start. The window periods come from the runs of
section 2.4.

The period of each run is the mean over the rising edges after the first
cycle. A period more than 1% from the median of its run, or a drift of more
than 0.2% between the first and last halves of the run, fails the bench. A
transistor window count is

   count = L T_win(T) / T_sig(T)

for a window of L cycles, and the model's count is its continuous phase at
the close of the window.

3.2 Figures
-----------

The bench prints three comparisons. The fit uses I_OUT of the block runs at
0, 25, 50 and 70 C and the mean f/I of the ring runs, and no window count.
The first comparison follows the fitted I_OUT(70 C) / I_OUT(0 C) closely.
The next two compare absolute window counts at the temperatures of the
fit's own block runs, where both rings share K(T), so K cancels in them. The
last two judge the model where neither the fit nor the block runs were
made.

- ratio_error_pct (row model_agreement, at most 5%) compares the period
  ratio of the short runs, (T_win(70 C) / T_sig(70 C)) / (T_win(0 C) /
  T_sig(0 C)) at 100 meV, with the model's count ratio at the same
  temperatures. Both are taken at the two temperatures of the fit.
- count_error_pct (own row model_counts, at most 2%) is the worse of the
  absolute 64-cycle window counts at 0 and 70 C, 100 meV, model against
  transistors. count_cold_error_pct and count_hot_error_pct keep their signs.
- count4_error_pct (own row model_counts4, at most 2%) is the worse of the
  4096-cycle window counts at 25 and 50 C, 200 meV, model against
  transistors. The model's K and V_IWIN are interpolated there.
- count_out_error_pct (own row model_counts_out, at most 2%) is the worst
  of the 64-cycle window counts at 10, 40 and 60 C, 100 meV, model against
  short transistor runs of the same bench at those temperatures.
- ring_out_error_pct (own row model_ring_out, at most 2%) compares the
  model's ring frequency K(T) I with the transistor signal ring alone at
  40 nA and 40 C, a bias and a temperature that the fit does not use.

The figures of this section and of section 2.5 come from the model bench in
one `bash .ci/run` on a clean clone (`signoff run signoff/tally.toml`), with
the ring's hysteretic stages. That run came before the ring's current-limited
sense stage and before the two rows out of sample, whose figures with the
limited stage are in the tally datasheet, section 9. The table gives the figures and the counts
behind them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ratio_transistor
     - 2.3640
     - 2.3755
     - 2.3537
   * - ratio_model
     - 2.3581
     - 2.3691
     - 2.3478
   * - ratio_error_pct (at most 5)
     - 0.250
     - 0.271
     - 0.251
   * - count_cold_transistor, count_cold_model
     - 95.748, 95.548
     - 92.977, 92.787
     - 98.510, 98.312
   * - count_hot_transistor, count_hot_model
     - 226.35, 225.31
     - 220.87, 219.82
     - 231.86, 230.81
   * - count_cold_error_pct, count_hot_error_pct
     - -0.209, -0.459
     - -0.205, -0.475
     - -0.201, -0.452
   * - count_error_pct (at most 2)
     - 0.459
     - 0.475
     - 0.452
   * - count4_25c_transistor, count4_25c_model
     - 162.70, 163.58
     - 159.68, 160.60
     - 165.80, 166.69
   * - count4_50c_transistor, count4_50c_model
     - 297.64, 298.04
     - 292.26, 292.81
     - 303.05, 303.49
   * - count4_25c_error_pct, count4_50c_error_pct
     - +0.545, +0.137
     - +0.577, +0.185
     - +0.534, +0.144
   * - count4_error_pct (at most 2)
     - 0.545
     - 0.577
     - 0.534
   * - Wall time of the bench in the CI run
     - 160 s
     - 141 s
     - 147 s

The model's counts at 100 meV are 0.2 to 0.5% below the transistor counts,
and its 200 meV counts 0.1 to 0.6% above them. The rest of the difference
is the oscillator constant, which the model holds equal in both rings,
while f/I of a ring moves by up to 0.5% between its bias currents
(k_spread_pct). With the ring's earlier output latch, f/I of the window ring
at ss_cold fell from 279.2 to 278.5 Hz/nA between 0 and 70 C, while that of
the signal ring at 100 meV rose from 279.5 to 279.6 Hz/nA. Before the window
current was modelled, the model's count ratio agreed with
the transistors to 0.03%, because the rise of I_WIN with V_IWIN (+0.28%
from 0 to 70 C) cancelled this difference, and its absolute counts were
1.1 to 1.9% high.

The bench runs its ngspice decks one at a time, each on one thread, because
signoff passes no job count to a command bench and each bench run is one of
its jobs. The block runs take about 2 s, the six ring runs 38 to 46 s, the
four signal runs 54 to 66 s, the four window runs 23 to 30 s and the model
run under 1 s.

3.3 Power-of-4 mode
-------------------

The stretch row applies the model's whole counts at 200 meV and with
4096-cycle windows to the logic's arithmetic. The term is count^4, with no
shift at 4096 cycles, and dea4_mev is the slope of ln(term) against 1/kT.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - count4_0c
     - 80
     - 78
     - 82
   * - count4_25c
     - 163
     - 160
     - 166
   * - count4_50c
     - 298
     - 292
     - 303
   * - count4_70c
     - 452
     - 444
     - 460
   * - dea4_mev (720 to 880)
     - 799.54
     - 802.47
     - 796.15

3.4 Failures met in the short runs
----------------------------------

With the system bench's simulator options (trtol=1, abstol=1e-14,
chgtol=1e-17, xmu=0), the first ff_hot run failed its own check. At 0 C the
signal ring's output latch flipped for one step and back while both of its
inputs held it (SETN and RSTN high), which gave a 4 ns pulse on FSIG 62 us
after a regular edge. The bench reported a period spread instead of a
figure. The short runs use gear integration with abstol=1e-18 and
chgtol=1e-18, as the ring bench does.

The ring deck set the temperature once, before the first ``reset``, so every
ring run ran at the header's temperature. At ss_cold the 70 C runs read
"Doing analysis at TEMP = 0.000000", and K rose 0.17% from 0 to 70 C where
the ring falls 0.08%. The temperature check of section 2.3 now catches this.

With the window ring's bias network added to the block deck, the operating
point at 0 C failed gmin and source stepping at the first three settings,
and ngspice's fallback, a transient operating point, gave an I_OUT of
-360 nA at 100 meV. The bias pin voltage now comes from the window ring's
own runs, and a log line "source stepping failed" fails the bench.

4. Storage history
==================

4.1 Run
-------

The record is made by the target below, outside CI::

   make model-history

The record is the model alone at tt. It writes a header that loads the
kit's typical corner (``.lib`` of the combined sky130 library, gmin=1e-15,
1.8 V), runs the block runs and the ring runs of section 2 through ngspice on
the schematics of all three cells, and fits the model. No transistor run
and no RTL take part in the history itself. The window ring runs on exactly
5 nA (gwin = 0), the current of the ideal integral below.

The model then runs through a storage history of 2 days at 5 C, 2 days at
25 C and 2 days at 40 C in turn, joined by one-hour ramps, in real time with
steps of up to 60 s. Both the 100 meV setting with 64-cycle windows and the
200 meV setting with 4096-cycle windows are simulated in the same run.
Within a plateau each phase grows linearly, so every window close is found
afterwards from the phases, written with 15 digits. Each window's count is
the difference of the whole signal cycles at its two closes.

Each window adds count^n shifted left by (n - 1) log2(4096/L) bits to a
96-bit accumulator that saturates. The ideal value is the Arrhenius integral
of the same history in 4096-cycle windows,

   ideal = integral of (f_25 / 4096) (4096 I_REF exp(-dEa/kT) / I_WIN)^n dt

with the setting's nominal dEa and with f_25 the model's window frequency at
25 C. The error is ACC over the ideal value, less one. The last column gives
the error normalised at 25 C, which scales each power so that the 25 C
plateau reads its ideal value, as a one-point calibration of the gain would.
A window is placed in the span where it closes, and the whole history
includes the ramps. The 5 C and 40 C plateaus err in opposite directions
after the normalisation, so the whole history reads less than its worst
plateau, and the record gives both.

The target makes the block runs once and runs the history twice, once
untrimmed (string trim code 16) and once at code 18, two steps (0.8 meV)
above it. The model's parameter trim moves dEa' of every setting by
(trim - 16) x 0.4 meV and leaves g, as the string's trim does.

4.2 Parameters
--------------

The block runs at tt gave the parameters below, with the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - dEa' and g, 100 meV setting (whole floor kept)
     - 99.290 meV, 1.03094
   * - dEa' and g, 200 meV setting (no floor kept)
     - 199.571 meV, 0.96051
   * - largest ln residual of the 200 meV fit
     - 0.0037
   * - measured floor I_leak(70 C) and E_leak
     - 4.396 pA, 0.9673 eV
   * - K(0 C) and K(70 C)
     - 275.72 Hz/nA, 275.80 Hz/nA

4.3 Results
-----------

The tables are the ones that the target wrote in
build/model/history/history_trim16.txt and history_trim18.txt. The target
took 49 s on one thread for both. No accumulator saturated. The first table gives
every span of the untrimmed part.

=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ====================
Setting  Window  Power  Span           Windows   Mean count  ACC                     Ideal         Error %  Normalised at 25 C %
=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ====================
100 meV  64      1      5 C, 2 days    3722338   104.806     390122790               3.673981e+08  +6.185   +0.191
100 meV  64      1      25 C, 2 days   3722624   138.378     515129781               4.860481e+08  +5.983   +0.000
100 meV  64      1      40 C, 2 days   3722837   166.520     619926342               5.856628e+08  +5.850   -0.125
100 meV  64      1      whole history  11322908  136.571     1546386145              1.459118e+09  +5.981   -0.002
100 meV  64      2      5 C, 2 days    3722338   104.806     2616823840128           2.320623e+12  +12.764  +0.390
100 meV  64      2      25 C, 2 days   3722624   138.378     4562148849216           4.061527e+12  +12.326  +0.000
100 meV  64      2      40 C, 2 days   3722837   166.520     6606783012608           5.896931e+12  +12.038  -0.257
100 meV  64      2      whole history  11322908  136.571     13974513978432          1.244716e+13  +12.271  -0.049
100 meV  64      4      5 C, 2 days    3722338   104.806     117744118279033061376   9.258489e+19  +27.174  +0.790
100 meV  64      4      25 C, 2 days   3722624   138.378     357841802257054826496   2.836021e+20  +26.177  +0.000
100 meV  64      4      40 C, 2 days   3722837   166.520     750415286704755703808   5.978372e+20  +25.522  -0.520
100 meV  64      4      whole history  11322908  136.571     1241668074055827456000  9.864561e+20  +25.872  -0.242
200 meV  4096    1      5 C, 2 days    58161     95.248      5539720                 5.665584e+06  -2.222   +0.111
200 meV  4096    1      25 C, 2 days   58166     166.502     9684773                 9.915836e+06  -2.330   +0.000
200 meV  4096    1      40 C, 2 days   58169     241.551     14050794                1.439680e+07  -2.403   -0.075
200 meV  4096    1      whole history  176920    167.737     29676066                3.038857e+07  -2.345   -0.015
200 meV  4096    2      5 C, 2 days    58161     95.248      527658580               5.518490e+08  -4.384   +0.233
200 meV  4096    2      25 C, 2 days   58166     166.502     1612551557              1.690400e+09  -4.605   +0.000
200 meV  4096    2      40 C, 2 days   58169     241.551     3394001084              3.563387e+09  -4.754   -0.155
200 meV  4096    2      whole history  176920    167.737     5604869042              5.879736e+09  -4.675   -0.073
200 meV  4096    4      5 C, 2 days    58161     95.248      4787525055940           5.235658e+12  -8.559   +0.479
200 meV  4096    4      25 C, 2 days   58166     166.502     44706810064721          4.912583e+13  -8.995   +0.000
200 meV  4096    4      40 C, 2 days   58169     241.551     198033980760584         2.183016e+14  -9.284   -0.317
200 meV  4096    4      whole history  176920    167.737     250080565324070         2.754723e+14  -9.218   -0.244
=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ====================

The second table sets the whole history beside its worst plateau, before
and after the normalisation at 25 C, for the untrimmed part. The 25 C
plateau reads zero after the normalisation by construction.

=======  ======  =====  ===============  =====================  ==================================  ==================================
Setting  Window  Power  Whole history %  Worst plateau %        Whole history normalised at 25 C %  Worst plateau normalised at 25 C %
=======  ======  =====  ===============  =====================  ==================================  ==================================
100 meV  64      1      +5.981           +6.185 (5 C, 2 days)   -0.002                              +0.191 (5 C, 2 days)
100 meV  64      2      +12.271          +12.764 (5 C, 2 days)  -0.049                              +0.390 (5 C, 2 days)
100 meV  64      4      +25.872          +27.174 (5 C, 2 days)  -0.242                              +0.790 (5 C, 2 days)
200 meV  4096    1      -2.345           -2.403 (40 C, 2 days)  -0.015                              +0.111 (5 C, 2 days)
200 meV  4096    2      -4.675           -4.754 (40 C, 2 days)  -0.073                              +0.233 (5 C, 2 days)
200 meV  4096    4      -9.218           -9.284 (40 C, 2 days)  -0.244                              +0.479 (5 C, 2 days)
=======  ======  =====  ===============  =====================  ==================================  ==================================

Before the normalisation, the error follows the gain g and the difference
between dEa' and the nominal setting, and it grows with the power (about +6%
a power at 100 meV, and -2.3% a power at 200 meV). After the normalisation
at 25 C, the whole history reads within 0.25% of the ideal value at every
power, and the worst plateau within 0.79% (5 C, 100 meV, power 4). At
200 meV and power 4 the 5 C plateau reads +0.48%. The rest comes from the
slope (dEa' of 199.57 meV against 200 meV, four times that at power 4) and
from the whole counts. K is within 0.03% from 0 to 70 C.

The third table gives the same summary for the part replayed at trim code 18.

=======  ======  =====  ===============  ======================  ==================================  ==================================
Setting  Window  Power  Whole history %  Worst plateau %         Whole history normalised at 25 C %  Worst plateau normalised at 25 C %
=======  ======  =====  ===============  ======================  ==================================  ==================================
100 meV  64      1      +2.735           +2.758 (40 C, 2 days)   +0.001                              -0.033 (5 C, 2 days)
100 meV  64      2      +5.553           +5.588 (40 C, 2 days)   +0.009                              -0.057 (5 C, 2 days)
100 meV  64      4      +11.441          +11.485 (40 C, 2 days)  +0.039                              -0.100 (5 C, 2 days)
200 meV  4096    1      -5.311           -5.431 (5 C, 2 days)    +0.014                              -0.113 (5 C, 2 days)
200 meV  4096    2      -10.305          -10.558 (5 C, 2 days)   +0.067                              -0.216 (5 C, 2 days)
200 meV  4096    4      -19.480          -19.991 (5 C, 2 days)   +0.214                              -0.421 (5 C, 2 days)
=======  ======  =====  ===============  ======================  ==================================  ==================================

Code 18 raises dEa' to 100.09 and 200.37 meV, so every count at 25 C falls by
exp(-0.8 meV/kT) = 0.969. The trim sets the slope of the window count
between 0 and 70 C as both rings give it on the bench's window reference
(199.23 meV untrimmed at tt), and that slope lies 0.34 meV below the slope
of I_OUT that the model takes from the block runs (199.57 meV). The history
runs the model's window ring on exactly 5 nA, so the trimmed part reads
dEa' 0.37 meV above 200 meV there, about as far above as the untrimmed part
reads below it. After the
normalisation the worst plateau at 200 meV moves from +0.48% to -0.42%
(power 4), and the 100 meV plateaus come within 0.10%. The trim leaves g,
so the error before the normalisation grows at 200 meV (-5.3% a power) and
shrinks at 100 meV (+2.7% a power). The typical part needs little trim, and
the trim's main use is the part's mismatch offset, which the history at tt
does not hold.

The history was run at tt only. It was not run at the other corners or with
mismatch.

5. Planted fault
================

The fault tests/faults/mux_200_on_tap3.patch wires both switches of the
200 meV mux input to TAP3, the 150 meV tap, as if copied from the pair above
them. It moves dEa' at the 200 meV setting and is aimed at the short row dea.
It was tested outside CI, on a copy of the repository in
build/work/model/copy with the patch applied by ``patch -p1``. The arrhenius
bench ran at tt without mismatch samples (``--samples 0``), and the model
bench ran at tt.

The table gives the figures before and after the patch. The model figures
before the patch are those of section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Before
     - With the fault
   * - arrhenius.dea_mev (row dea, 170 to 230 meV)
     - 199.56 meV, met
     - 149.96 meV, missed
   * - model.dea_fit_200_mev
     - 199.56 meV
     - 149.83 meV
   * - model.gain_200
     - 0.96019
     - 1.0252
   * - model.leak_scale_200
     - 0
     - 1
   * - model.dea4_mev (stretch, 720 to 880 meV)
     - 799.54 meV
     - 598.78 meV
   * - model.count4_error_pct (own row, at most 2%)
     - 0.521
     - 0.406
   * - model.ratio_error_pct (100 meV, unaffected)
     - 0.272
     - 0.272

The 200 meV setting then reads what the 150 meV setting reads, so
dea_fit_200_mev equals dea_fit_150_mev and the fit keeps the whole floor, as
it does at 150 meV. The model still follows the transistors at that setting,
so the count rows pass. The fault is caught by the row dea, and the stretch
row power4_dea misses its range as well. The model bench on the copy took 2 min 13 s and the arrhenius run 3 s.
