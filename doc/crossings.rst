==============================
tally results at the crossings
==============================

1. Conditions
=============

The sign-off corners pair slow transistors with high passives and fast
transistors with low passives, each at its own supply extreme. The ranges of
the specification also allow the opposite pairings of transistors and
passives, and fast transistors at the low supply, so the shortest bench of
each block is run once at the two crossing corners below, outside CI. Res
and cap set the kit's resistor (res_high_po) and capacitor (MIM) corners.

The table lists the sign-off corners for reference and the two crossings.

.. list-table::
   :header-rows: 1
   :widths: 20 15 12 15 15 23

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Res and cap
     - Use
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - sign-off
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
     - sign-off
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low
     - sign-off
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - 0 C
     - low
     - crossing
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 70 C
     - high
     - crossing

The crossing configuration includes the sign-off configuration and adds
only the two corners, so the benches, simulator options and rows are those
of the sign-off. The arrhenius and ring benches set their own temperatures
(0 to 70 C), so at a crossing they see its transistors, supply and passives
only. The step, startup, chatter and string benches run at the corner's
temperature. The whole-circuit system and power benches are not run at the
crossings.

2. Runs
=======

The figures of sections 3 and 4 come from one pass of the following target::

   make crossings

For each crossing corner and each of the benches arrhenius, ring, step,
startup, chatter, string and iref_missing, the target runs the command below and keeps its
output in build/crossings. At most three ngspice runs go at once, each on
one thread::

   signoff sim -j 3 --out build/crossings/CORNER.BENCH crossings/tally.toml BENCH --corner CORNER

The pass ended with exit status 0. It was run again after the ring's sense
stages were limited (tally design notes, section 9), and the figures are
those of that pass, which took 30 minutes with the I_REF case added. The
arrhenius and string figures match the pass before, and the step figures
move by less than 0.001 percentage points, because those benches hold only
the ring's bias masters, whose cascode alone changed. The translinear core is simulated on its
extracted layout (tl_core, capacitance only), and the setting string and the
rings on their schematics with estimated wire loads.

3. Rows against the limits
==========================

The table gives every row that the crossing benches judge, with the locked
limit and the figure at each crossing. Every row is met at both crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Row
     - Figure
     - Limit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - arrhenius_linearity
     - ln(I_OUT) deviation from the line in 1/kT, 200 meV
     - at most 0.05
     - 0.0036
     - 0.0036
   * - dea
     - apparent dEa, 200 meV, before trim
     - 170 to 230 meV
     - 199.74 meV
     - 200.37 meV
   * - dea_mismatch
     - sigma/mean of dEa, 30 samples
     - at most 3%
     - 0.57%
     - 0.57%
   * - ring_linearity
     - f/I deviation from its mean
     - at most 8%
     - 1.02%
     - 0.83%
   * - ring_linearity_own
     - the same, row of the project's own
     - at most 2%
     - 1.02%
     - 0.83%
   * - ring_k_drift
     - f/I at 70 C over f/I at 0 C, 5 nA, minus 1
     - -0.2 to 0.2%
     - +0.066%
     - +0.133%
   * - stability
     - I_OUT overshoot after a 5% step of I_REF
     - at most 10%
     - 3.31%
     - 1.68%
   * - startup
     - settling of I_OUT from the supply ramp, 200 meV
     - at most 1 window
     - 0.562 window
     - 0.055 window
   * - chatter
     - extra ring output edges, 79 pA, 1 mV ripple
     - 0
     - 0
     - 0
   * - string_current
     - current drawn from VREF, worst setting
     - at most 1 uA
     - 0.901 uA
     - 0.641 uA

4. Bench figures
================

4.1 Arrhenius
-------------

The arrhenius bench prints the fitted dEa of each setting, the linearity of
the 200 meV setting and the smallest drain voltage of MB over every setting
and temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - dea_50_mev
     - meV
     - 50.606
     - 50.539
   * - dea_100_mev
     - meV
     - 99.819
     - 99.98
   * - dea_150_mev
     - meV
     - 150.28
     - 150.67
   * - dea_200_mev (dea_mev)
     - meV
     - 199.74
     - 200.37
   * - lin_dev
     - ln
     - 0.0035855
     - 0.0035768
   * - vds_mb_min_mv
     - mV
     - 518.36
     - 441.9

The dea_mismatch row runs 30 mismatch samples at each crossing. The table
gives the range of each figure over the samples and its sigma.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Figure
     - ss_cold_lowrc
     - ff_hot_lowv
   * - dea_50_mev
     - 49.475 to 53.804 (sigma 0.861)
     - 49.405 to 53.737 (sigma 0.861)
   * - dea_100_mev
     - 98.55 to 103.22 (sigma 0.93)
     - 98.71 to 103.39 (sigma 0.931)
   * - dea_150_mev
     - 148.64 to 153.83 (sigma 1.07)
     - 149.02 to 154.22 (sigma 1.08)
   * - dea_200_mev (dea_mev)
     - 197.9 to 203.24 (sigma 1.13)
     - 198.53 to 203.87 (sigma 1.14)
   * - lin_dev
     - 0.0027745 to 0.0041519 (sigma 0.000325)
     - 0.0027673 to 0.004142 (sigma 0.000325)
   * - vds_mb_min_mv
     - 508.32 to 527.06 (sigma 5.48)
     - 431.84 to 450.62 (sigma 5.48)
   * - dea_mev, sigma/mean
     - 0.005680
     - 0.005669

4.2 Ring oscillator
-------------------

The ring bench prints the f/I deviation over both bias sweeps, the sense
inverter's delay at 100 nA and 0 C as a share of the stage delay, the mean
f/I, the drift of f/I at 5 nA from 0 to 70 C, and one ring's supply current
by part at 5 and 72 nA and the corner's temperature. The mean f/I follows
the MIM corner, which sets C_P. It does not reach the window count, because
both rings share it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - fi_dev_pct
     - %
     - 1.0191
     - 0.82661
   * - sense_delay_pct
     - %
     - 0.9211
     - 0.41757
   * - fi_khz_per_na
     - kHz/nA
     - 0.34441
     - 0.26922
   * - k_drift_pct
     - %
     - 0.065959
     - 0.1327
   * - supply_5n_legs_na, _sense_na, _drive_na, _buffer_na
     - nA
     - 14.94, 29.54, 0.98, 0.04
     - 14.95, 88.93, 27.38, 0.13
   * - supply_5n_total_na
     - nA
     - 45.376
     - 131.34
   * - supply_72n_legs_na, _sense_na, _drive_na, _buffer_na
     - nA
     - 214.66, 29.99, 6.02, 0.54
     - 214.56, 88.95, 52.61, 1.11
   * - supply_72n_total_na
     - nA
     - 249.16
     - 355.73

4.3 Step response
-----------------

The step bench prints the overshoot of I_OUT after a 5% step of I_REF at the
50 and 200 meV settings, as a share of the step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - overshoot_50_pct
     - %
     - 3.3065
     - 1.6832
   * - overshoot_200_pct
     - %
     - 0.0017605
     - 0.0066905
   * - overshoot_pct
     - %
     - 3.3065
     - 1.6832

4.4 Start-up
------------

The startup bench prints the settling time of I_OUT in counting windows at
200 meV and the window ring's frequency on 5 nA. I_OUT is read at the signal
ring's bias diode and averaged over one window-ring period, because the
diode takes a short kick from every stage edge of the ring (tally design
notes, section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - settle_windows
     - windows
     - 0.56216
     - 0.055205
   * - fwin_hz
     - Hz
     - 1753
     - 1370.7

4.5 Chatter
-----------

The chatter bench counts wrong rising edges per ring cycle at 79 pA under
1 mV of 100 kHz supply ripple, on the output and on the first stage's drive
output D1, which the output buffers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - extra_edges
     - edges
     - 0
     - 0
   * - plain_extra_edges
     - edges
     - 0
     - 0

4.6 Setting string
------------------

The string bench holds one string at each setting at trim code 16, and two
more at 200 meV at codes 0 and 31, each fed from 0.9 V behind 1 kohm. It
prints the current drawn from VREF, the gate difference, the trim range and
step, VG1 and the step as fractions of VREF, a bound on the tap shift from
the leakage of the open mux switches, the output resistance at VG1 (string
and closed trim switches) and the noise density of VG1, also as a ratio to
the thermal noise of that resistance (4kTR). At ss_cold_lowrc the trim
switches run near threshold, so the ratio reads 0.93.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - iref_50_ua, iref_100_ua, iref_150_ua, iref_200_ua
     - uA
     - 0.90061
     - 0.64054
   * - iref_max_ua
     - uA
     - 0.90061
     - 0.64054
   * - dv_50_mv
     - mV
     - 73.934
     - 73.951
   * - dv_100_mv
     - mV
     - 147.86
     - 147.91
   * - dv_150_mv
     - mV
     - 221.79
     - 221.86
   * - dv_200_mv
     - mV
     - 295.73
     - 295.82
   * - vg1_fraction
     -
     - 0.78
     - 0.78
   * - step_fraction_1 to step_fraction_4
     -
     - 0.082228 to 0.082231
     - 0.082227 to 0.08223
   * - leak_shift_50_uv
     - uV
     - 0.0017779
     - 0.01344
   * - leak_shift_200_uv
     - uV
     - 0.0032826
     - 0.011968
   * - noise_ratio
     -
     - 0.93029
     - 0.99172
   * - iref_code0_ua, iref_code31_ua
     - uA
     - 0.90061
     - 0.64054
   * - trim_low_mv (code 0 against 16)
     - mV
     - -9.463
     - -9.4654
   * - trim_high_mv (code 31 against 16)
     - mV
     - 8.8716
     - 8.8757

4.7 I_REF missing
-----------------

The iref_missing case runs the analog top twice, with I_REF at 500 nA and
with the IREF pin open (only the source's 10 Gohm left), and prints FWIN
and the supply current over three window-ring periods after start-up. The
window ring's limit comes from IWIN, so FWIN stays within 0.13% while the
core and the signal ring stop. At tt (`signoff sim crossings/tally.toml
iref_missing --corner tt`) FWIN was 1390.9 and 1391.6 Hz and the supply
current 1.207 and 0.098 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Unit
     - ss_cold_lowrc
     - ff_hot_lowv
   * - fwin_hz_iref
     - Hz
     - 1749.0
     - 1369.1
   * - fwin_hz_open
     - Hz
     - 1749.1
     - 1370.9
   * - fwin_shift_pct
     - %
     - 0.0042
     - 0.130
   * - supply_ua_iref
     - uA
     - 1.0457
     - 1.3989
   * - supply_ua_open
     - uA
     - 0.0517
     - 0.1827
   * - trim_step_mv
     - mV
     - 0.59144
     - 0.59165
   * - r_vg1_kohm
     - kohm
     - 925.2
     - 518.35
   * - noise_vg1_nv
     - nV/rtHz
     - 109.9
     - 98.291

The string current at ss_cold_lowrc is the largest of any corner, because
res_high_po is at its low corner and cold. The same bench reads 0.752 uA at
tt, 0.675 uA at ss_cold and 0.855 uA at ff_hot (`signoff sim
signoff/tally.toml string --corner CORNER`), so the crossing leaves 10% of
margin to the 1 uA limit.
