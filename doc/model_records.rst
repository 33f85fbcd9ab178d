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
runs on I_OUT and the window ring on I_WIN (5 nA). OpenVAF is continuous-time
only, so the model holds no event. Each phase is the voltage of a node that
integrates K(T) I on 1 F, and the deck reads a window count as the signal
phase at the time when the window phase reaches 64 (or 4096) cycles. The
logic takes the whole number of cycles, which is the floor of that phase.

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
   * - iref, iwin
     - A
     - bench references, 500 nA and 5 nA
   * - k_cold, k_hot
     - Hz/A
     - mean f/I of the ring runs at 0 C and at 70 C
   * - ileak
     - A
     - leakage floor at 70 C
   * - eleak
     - eV
     - activation energy of the leakage floor

2. Parameters from block runs
=============================

2.1 Core
--------

The model bench (``python3 -m measure.model``, one run a corner) simulates
the setting string and the translinear core, loaded by the signal ring's bias
network as in the arrhenius bench, at 0, 25, 50 and 70 C and at all four
settings. The core is its extracted layout, and the string and the ring bias
are schematics. At each setting dEa' and g come from a straight-line fit of
ln(I_OUT - I_leak(T)) against 1/kT.

2.2 Leakage floor
-----------------

The floor is read from a second core in the same deck, whose reference pin is
held 0.3 V below VSS through 1 kOhm. Every nfet gate in that core is then
off, and the current that its output draws from a ring bias network is the
junction leakage of the output node, which adds to I_OUT in operation. The
floor at 50 and 70 C sets I_leak(70 C) and E_leak. At 0 and 25 C it falls
to tens of fA, where the simulator's junction conductance (gmin, 1 fS) would
bend the law.

Two other definitions were tried and dropped. With VG2 pulled to VSS the
loop lost regulation (X at 0.33 V, below SL at 0.35 V, in a scratch run on
the schematic core at 70 C), and the floor read 18.6 pA at 70 C. Subtracted
from I_OUT it raised the largest residual of the 200 meV fit from 0.0037 to
0.0129. With the reference pin at VSS, the output devices still conducted at
a gate-source voltage near -0.04 V and the floor read 15 pA at 70 C, of
which 10.6 pA was channel current that does not exist in operation.

2.3 Rings
---------

One ring with its next stage (a flip-flop clock pin and 5 fF) runs from a
20 us supply ramp at three bias currents a temperature: 100 pA, 5 nA and
7.5 nA at 0 C, and 560 pA, 5 nA and 18 nA at 70 C. These are the signal
currents at 200 meV and 100 meV and the window current. Each run lasts 5.5
nominal periods (N C_P VDD / I with N C_P = 2.1 pF). K at each temperature
is the mean f/I of its three runs, and k_spread_pct gives the largest
deviation of a run from it.

2.4 Fitted values
-----------------

The table gives the fitted parameters at the three sign-off corners, from
the runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - dea_fit_50_mev
     - meV
     - 49.846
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
     - 198.77
     - 198.98
     - 198.55
   * - gain_100
     - 1
     - 1.0306
     - 1.0200
     - 1.0416
   * - gain_200
     - 1
     - 0.92954
     - 0.91678
     - 0.94263
   * - fit_dev_200 (largest ln residual)
     - ln
     - 0.0060
     - 0.0060
     - 0.0061
   * - model_dev_pct (model against block runs, 100 and 200 meV)
     - %
     - 0.600
     - 0.595
     - 0.604
   * - ileak_pa (70 C)
     - pA
     - 4.396
     - 4.385
     - 4.414
   * - eleak_ev
     - eV
     - 0.967
     - 0.969
     - 0.965
   * - k_cold_hz_per_na
     - Hz/nA
     - 282.04
     - 278.66
     - 290.09
   * - k_hot_hz_per_na
     - Hz/nA
     - 282.50
     - 279.12
     - 290.68
   * - k_spread_pct
     - %
     - 0.456
     - 0.500
     - 0.535

3. Model against the transistors
================================

3.1 Transistor figure
---------------------

The transistor figure is the window-count ratio of row 5 at 100 meV, taken
from a short run of the whole analog part (string, core and both rings, as
tally_analog) at 0 C and at 70 C. Each run starts from the computed operating
point with both rings held in their power-up state (N1 high, N2, N3 and the
latch output low), so I_OUT is settled from the start, and runs for 5.5
nominal window-ring periods. The periods of FSIG and FWIN are the means over
the rising edges after the first cycle. A period more than 1% from the
median of its run, or a drift of more than 0.2% between the first and last
halves of the run, fails the bench. The ratio is

   ratio = (T_win(70 C) / T_sig(70 C)) / (T_win(0 C) / T_sig(0 C))

and the model's ratio is the ratio of its continuous counts. The agreement
row judges ratio_error_pct = 100 abs(ratio_model / ratio_transistor - 1).

3.2 Results
-----------

The figures come from one run at each corner, one corner at a time, with the
sign-off configuration holding the model bench and the compiled model::

   signoff sim CONFIG model --corner CORNER

The table gives the figures of the agreement row and the counts behind it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ratio_transistor
     - 2.3645
     - 2.3765
     - 2.3533
   * - ratio_model
     - 2.3647
     - 2.3757
     - 2.3543
   * - ratio_error_pct (at most 5)
     - 0.0071
     - 0.032
     - 0.042
   * - count_cold_transistor
     - 95.758
     - 92.985
     - 98.515
   * - count_hot_transistor
     - 226.43
     - 220.98
     - 231.84
   * - count_cold_model (whole count)
     - 97.156 (97)
     - 93.993 (93)
     - 100.34 (100)
   * - count_hot_model (whole count)
     - 229.75 (229)
     - 223.30 (223)
     - 236.24 (236)
   * - wall time of the bench
     - 1 min 17 s
     - 1 min 16 s
     - 1 min 32 s

The model's counts are 1.5 to 1.9% above the transistor counts. The model
takes I_WIN as exactly 5 nA, while the 10 GOhm source impedance across the
bench's IWIN source draws a little more from the window ring's bias diode.
At tt and 0 C the window ring runs with a period of 695.3 us in the whole
circuit against 707.9 us on exactly 5 nA. The offset is nearly the same at
0 and 70 C, so it cancels in the ratio.

At most three ngspice runs go at once in the bench, each on one thread. The
longest is the whole-circuit run at 70 C.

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
     - 81
     - 80
     - 83
   * - count4_25c
     - 166
     - 162
     - 170
   * - count4_50c
     - 302
     - 296
     - 309
   * - count4_70c
     - 462
     - 452
     - 472
   * - dea4_mev (720 to 880)
     - 802.60
     - 799.01
     - 801.29

3.4 Failure met in the short run
--------------------------------

With the system bench's simulator options (trtol=1, abstol=1e-14,
chgtol=1e-17, xmu=0), the first ff_hot run failed its own check. At 0 C the
signal ring's output latch flipped for one step and back while both of its
inputs held it (SETN and RSTN high), which gave a 4 ns pulse on FSIG 62 us
after a regular edge. The bench reported a period spread instead of a
figure. The short runs now use gear integration with abstol=1e-18 and
chgtol=1e-18, as the ring bench does, and all three corners then pass the
checks of section 3.1.

4. Storage history
==================

4.1 Run
-------

The record is made by the target below, outside CI::

   make model-history

It writes a header that loads the kit's typical corner (``.lib`` of the
combined sky130 library, gmin=1e-15, 1.8 V) and runs the block runs of
section 2 through ngspice on the schematics of all three cells. It then runs
the model through a storage history of 2 days at 5 C, 2 days at 25 C and
2 days at 40 C in turn, joined by one-hour ramps, in real time with steps of
up to 60 s. Both the 100 meV setting with 64-cycle windows and the 200 meV
setting with 4096-cycle windows are simulated in the same run. Within a
plateau each phase grows linearly, so every window close is found afterwards
from the phases, written with 15 digits. Each window's count is the
difference of the whole signal cycles at its two closes.

Each window adds count^n shifted left by (n - 1) log2(4096/L) bits to a
96-bit accumulator that saturates. The ideal value is the Arrhenius integral
of the same history in 4096-cycle windows,

   ideal = integral of (f_25 / 4096) (4096 I_REF exp(-dEa/kT) / I_WIN)^n dt

with the setting's nominal dEa and with f_25 the model's window frequency at
25 C. The error is ACC over the ideal value, less one. The last column gives
the error after a one-temperature trim at 25 C, which scales each power so
that the 25 C plateau reads its ideal value. A window is placed in the span
where it closes, and the whole history includes the ramps.

4.2 Parameters
--------------

The block runs at tt gave the parameters below, with the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Value
   * - dEa' and g, 100 meV setting
     - 99.281 meV, 1.03059
   * - dEa' and g, 200 meV setting
     - 198.768 meV, 0.92957
   * - I_leak(70 C) and E_leak
     - 4.396 pA, 0.9674 eV
   * - K(0 C) and K(70 C)
     - 282.04 Hz/nA, 282.50 Hz/nA

4.3 Results
-----------

The table is the one that the target wrote in build/model/history/history.txt.
The target ran in 30 s. No accumulator saturated.

=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ============
Setting  Window  Power  Span           Windows   Mean count  ACC                     Ideal         Error %  After trim %
=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ============
100 meV  64      1      5 C, 2 days    3807996   104.808     399108196               3.759996e+08  +6.146   +0.154
100 meV  64      1      25 C, 2 days   3809778   138.378     527187660               4.974274e+08  +5.983   +0.000
100 meV  64      1      40 C, 2 days   3811113   166.516     634612960               5.993743e+08  +5.879   -0.098
100 meV  64      1      whole history  11587623  136.578     1582612415              1.493279e+09  +5.982   -0.000
100 meV  64      2      5 C, 2 days    3807996   104.808     2677148103040           2.374954e+12  +12.724  +0.355
100 meV  64      2      25 C, 2 days   3809778   138.378     4668916494336           4.156615e+12  +12.325  +0.000
100 meV  64      2      40 C, 2 days   3811113   166.516     6763164230016           6.034990e+12  +12.066  -0.231
100 meV  64      2      whole history  11587623  136.578     14302408434112          1.273857e+13  +12.276  -0.043
100 meV  64      4      5 C, 2 days    3807996   104.808     120463130411663884288   9.475248e+19  +27.135  +0.760
100 meV  64      4      25 C, 2 days   3809778   138.378     366213098414876393472   2.902418e+20  +26.175  +0.000
100 meV  64      4      40 C, 2 days   3811113   166.516     768145794946495414272   6.118337e+20  +25.548  -0.497
100 meV  64      4      whole history  11587623  136.578     1270856210692283564032  1.009551e+21  +25.883  -0.231
200 meV  4096    1      5 C, 2 days    59499     95.321      5671525                 5.798226e+06  -2.185   +0.282
200 meV  4096    1      25 C, 2 days   59528     166.279     9898275                 1.014799e+07  -2.461   +0.000
200 meV  4096    1      40 C, 2 days   59549     240.986     14350497                1.473386e+07  -2.602   -0.145
200 meV  4096    1      whole history  181056    167.516     30329709                3.110002e+07  -2.477   -0.017
200 meV  4096    2      5 C, 2 days    59499     95.321      540630775               5.647688e+08  -4.274   +0.616
200 meV  4096    2      25 C, 2 days   59528     166.279     1645890359              1.729976e+09  -4.860   +0.000
200 meV  4096    2      40 C, 2 days   59549     240.986     3458274897              3.646813e+09  -5.170   -0.325
200 meV  4096    2      whole history  181056    167.516     5716837181              6.017392e+09  -4.995   -0.141
200 meV  4096    4      5 C, 2 days    59499     95.321      4912863517735           5.358235e+12  -8.312   +1.293
200 meV  4096    4      25 C, 2 days   59528     166.279     45508570296803          5.027596e+13  -9.482   +0.000
200 meV  4096    4      40 C, 2 days   59549     240.986     200837567345457         2.234125e+14  -10.105  -0.687
200 meV  4096    4      whole history  181056    167.516     253849336676669         2.819217e+14  -9.957   -0.525
=======  ======  =====  =============  ========  ==========  ======================  ============  =======  ============

Before trim, the error follows the gain g and the difference between dEa'
and the nominal setting, and it grows with the power (about +6% a power at
100 meV, and -2.5% a power at 200 meV). After the trim at 25 C, the whole
history reads within 0.6% of the ideal value at every power. The rest comes
from the slope (dEa' of 198.8 meV against 200 meV, four times that at power
4) and from the whole counts.

The history was run at tt only. It was not run at the other corners or with
mismatch.

5. Planted fault
================

The fault tests/faults/mux_200_on_tap3.patch wires both switches of the
200 meV mux input to TAP3, the 150 meV tap, as if copied from the pair above
them. It moves dEa' at the 200 meV setting and is aimed at the short row dea.
It was tested once outside CI, on a copy of the repository in
build/work/model/copy with the patch applied by ``patch -p1``. The arrhenius
bench ran at tt without mismatch samples (``--samples 0``), and the model
bench ran at tt.

The table gives the figures before and after the patch.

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
     - 198.77 meV
     - 149.83 meV
   * - model.gain_200
     - 0.92954
     - 1.0252
   * - model.dea4_mev (stretch, 720 to 880 meV)
     - 802.60 meV
     - 600.08 meV
   * - model.ratio_error_pct (100 meV, unaffected)
     - 0.0071
     - 0.0037

The 200 meV setting then reads what the 150 meV setting reads, so
dea_fit_200_mev equals dea_fit_150_mev. The model bench on the copy took
1 min 13 s and the arrhenius run 3 s.
