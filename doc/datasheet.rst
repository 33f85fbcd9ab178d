================================================
tally: Arrhenius thermal-history monitor, SKY130
================================================

1. Description
==============

tally integrates exp(-dEa/kT) over the real temperature history of a stored
drug, so that the controller of a wearable insulin patch can judge how far
the drug has aged instead of trusting a fixed expiry date. It runs from 1.62
to 1.98 V over 0 to 70 C on SKY130.

A res_high_po string divides a reference voltage into a gate difference dV.
An nfet_01v8 pair in weak inversion turns dV into two currents whose ratio is
exp(-kappa dV/UT), and an op-amp-free loop of four weak-inversion nfets
multiplies that ratio by I_REF, so I_OUT = I_REF exp(-dEa/kT) with
dEa = q kappa dV. Two pins select dEa among 50, 100, 150 and 200 meV. A
current-starved ring oscillator turns I_OUT into the clock FSIG. A second ring
of the same design runs on the 5 nA reference IWIN and gives the clock FWIN,
whose 64 cycles (or 256, 1024 or 4096) make the counting window. Because both
rings share one design and one die temperature, the window count is
64 I_OUT / I_WIN and the oscillator constant cancels. The logic counts FSIG in
every window, raises the count to the power 1, 2 or 4 in a serial multiplier
and adds it to a 96-bit saturating accumulator. The power of 4 gives an
apparent activation energy near 800 meV from the 200 meV setting.

The block diagram is shown below.

.. code-block:: text

   VREF ──► dea_string ──VG1,VG2──► tl_core ──I_OUT──► ring (signal) ──FSIG───┐
            (res_high_po, 4:1 mux,  │ (pair, pfet mirrors,                    ├─► tally_logic ─► COUNT, COUNT_VALID
             32:1 trim mux)         │  translinear loop)                      │   (window, Gray count,      ACC, ACC_OVF
               ▲            IREF ───┘                                         │    power of n, accumulator)
               │            IWIN ──────────────────────► ring (window) ──FWIN─┘          ▲
               │ SEL, TRIM held                                        RST_N, WLEN, NPOW │ held
               └─────────────────── tally_iso (isolation cells) ─────────────────────────┘
                                            ▲
                      ISO, RST_N, SEL[1:0], TRIM[4:0], WLEN[1:0], NPOW[1:0]

The controller's pins reach the IP through the PDK's isolation cells, so the
IP keeps counting and accumulating while the controller's own power domain is
off (section 6.5).

The analog blocks and their ports are listed below. Each is one SPICE
subcircuit in ip/, and tally_analog connects them.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Block
     - Ports
     - Function
   * - dea_string
     - VREF, SEL0, SEL1, TRIM0 to TRIM4, VG1, VG2, VDD, VSS
     - res_high_po string with the 4:1 setting mux and the 32:1 trim mux
   * - tl_core
     - VG1, VG2, IREF, IOUT, VDD, VSS
     - input pair, pfet mirrors and translinear loop; IREF is also the
       reference line that limits the signal ring
   * - ring
     - IBIAS, LIM, OUT, VDD, VSS
     - three current-starved stages with hysteresis and an output buffer;
       LIM is the gate line of the sense stages' current limits, at the
       current density of the core's reference line
   * - ring_limit
     - IBIAS, LIM, VDD, VSS
     - the window ring's limit line, made from a copy of its own bias
       current (IWIN)

The signal ring's LIM is the core's IREF line and the window ring's comes
from ring_limit, so each ring depends only on the references that set it.

The IP is delivered as SPICE subcircuits (ip/), the drawn translinear core
(layout/tl_core.py), synthesisable SystemVerilog (rtl/: tally_digital with
the isolation cells of tally_iso and the counting logic of tally_logic) with
its OpenROAD flow (flow/), and a Verilog-A model (model/tally.va).

2. Pins
=======

The pins of the IP are listed below. FSIG and FWIN are internal nets between
the analog part and the logic.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - analog in
     - reference of the setting string, 0.9 V, at most 1 uA drawn
   * - IREF
     - analog in
     - 500 nA into the chip, translinear reference and pair tail; its line
       also limits the signal ring's sense stages (LIM)
   * - IWIN
     - analog in
     - 5 nA drawn from the window ring's bias diode; a copy sets the window
       ring's limit line (ring_limit), so FWIN does not depend on IREF
   * - ISO
     - digital in
     - high while the controller's domain is off or its outputs are not
       valid; holds RST_N released and every setting (section 6.5); from the
       chip's always-on power controller
   * - SEL[1:0]
     - digital in
     - dEa setting (section 5.1), through an isolation latch
   * - TRIM[4:0]
     - digital in
     - offset trim of dEa in 0.4 meV steps, 16 untrimmed (section 5.2),
       through an isolation latch
   * - WLEN[1:0]
     - digital in
     - window of 64, 256, 1024 or 4096 FWIN cycles, through an isolation
       latch, synchronised to FWIN and taken at a later window edge
       (section 6.2)
   * - NPOW[1:0]
     - digital in
     - power of each window count (0: 1, 1: 2, 2 and 3: 4), through an
       isolation latch, taken at the release of RST_N (section 6.1)
   * - RST_N
     - digital in
     - asserted asynchronously (low) and released synchronously in each
       clock domain, clears COUNT, ACC and ACC_OVF; held released while ISO
       is high
   * - COUNT[16:0]
     - digital out
     - FSIG cycles in the last window, saturating at 131,071
   * - COUNT_VALID
     - digital out
     - strobe one FWIN cycle long, raised one FWIN cycle after COUNT and ACC
       have both been updated for a window
   * - ACC[95:0]
     - digital out
     - sum of the window counts raised to the power NPOW, in units of
       4096-cycle windows, saturating
   * - ACC_OVF
     - digital out
     - sticky, set when ACC or a window's count has saturated, so that ACC
       understates the history

3. Operating conditions
=======================

The IP is specified and verified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Die temperature
     - 0
     - 27
     - 70
     - C
   * - VREF (behind at most 1 kohm)
     -
     - 0.9
     -
     - V
   * - IREF
     -
     - 500
     -
     - nA
   * - IWIN
     -
     - 5
     -
     - nA

4. Electrical characteristics
=============================

The table below gives each figure as its least (Min), typical-corner (Typ)
and greatest (Max) value over the sign-off corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives).
Benches that span temperature set it themselves (0, 25, 50 and 70 C, or 0 and
70 C), so the corner then sets process, supply and passives. Every figure comes
from one `signoff run signoff/tally.toml` (bench named in the last column),
except the first row, which comes from `signoff run signoff/tl_core.toml`.
"Extracted" means that the translinear core is simulated on its drawn layout
(capacitance only) while the string and the rings are schematics with
estimated wire loads. "Model" means the Verilog-A model with parameters from
block runs at the same corner. The limits are those of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 20 8 8 8 8 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit, bench, view
   * - ln(I_OUT) deviation from a line in 1/kT, core alone
     - 200 meV, 0 to 70 C
     - 0.0037
     - 0.0037
     - 0.0039
     - ln
     - at most 0.05, core, extracted
   * - ln(I_OUT) deviation from a line in 1/kT
     - 200 meV, 0 to 70 C
     - 0.0036
     - 0.0037
     - 0.0038
     - ln
     - at most 0.05, arrhenius, extracted
   * - Apparent dEa, before trim
     - SEL = 3 (200 meV)
     - 199.3
     - 199.6
     - 199.8
     - meV
     - 170 to 230, arrhenius, extracted
   * - Apparent dEa
     - SEL = 2 (150 meV)
     - 149.6
     - 150.0
     - 150.3
     - meV
     - arrhenius, extracted
   * - Apparent dEa
     - SEL = 1 (100 meV)
     - 98.8
     - 99.3
     - 99.9
     - meV
     - arrhenius, extracted
   * - Apparent dEa
     - SEL = 0 (50 meV)
     - 49.2
     - 49.9
     - 50.6
     - meV
     - arrhenius, extracted
   * - Mismatch of dEa, sigma/mean
     - 200 meV, 30 samples, tt
     -
     - 0.57
     -
     - %
     - at most 3, arrhenius, extracted
   * - Apparent dEa of the count after trim, error
     - 200 meV, T0 at the corner
     - 0.05
     - 0.05
     - 0.20
     - %
     - at most 0.5 (own row), trim, extracted
   * - The same, each of 30 samples
     - 200 meV, T0 = 27 C, tt
     -
     - 0.72
     -
     - %
     - at most 0.5 (own row, missed), trim, extracted
   * - Mismatch of the trimmed dEa, sigma/mean
     - 200 meV, 30 samples, tt
     -
     - 0.286 (0.774 untrimmed)
     -
     - %
     - at most 0.25 (own row, missed), trim, extracted
   * - I_OUT
     - 200 meV, 0 C
     - 97.5
     - 99.7
     - 102.1
     - pA
     - arrhenius, extracted
   * - I_OUT
     - 50 meV, 70 C
     - 91.4
     - 94.5
     - 97.5
     - nA
     - arrhenius, extracted
   * - Minimum drain-source voltage of MB
     - all settings, 0 to 70 C
     - 442
     - 480
     - 518
     - mV
     - arrhenius, extracted
   * - Ring f/I, mean
     - 30 pA to 100 nA, 0 and 70 C
     - 0.2697
     - 0.2741
     - 0.2835
     - kHz/nA
     - ring, schematic
   * - Ring f/I, deviation from its mean
     - 30 pA (200 pA at 70 C) to 100 nA
     - 0.54
     - 0.68
     - 0.75
     - %
     - at most 8, and at most 2 (own row), ring, schematic
   * - Ring f/I at 70 C over f/I at 0 C, minus 1
     - 5 nA
     - -0.07
     - +0.04
     - +0.16
     - %
     - -0.2 to 0.2 (own row), ring, schematic
   * - Extra ring output edges with 1 mV supply ripple
     - 79 pA, 100 kHz ripple
     - 0
     - 0
     - 0
     - edges
     - at most 0, chatter, schematic
   * - Extra or missing ring output edges under mismatch
     - 30 and 100 pA, 0 C, 30 samples, tt
     -
     - 0
     -
     - edges
     - at most 0 (own row), ring_edges, schematic
   * - FWIN frequency
     - IWIN = 5 nA, 200 meV
     - 1370
     - 1397
     - 1449
     - Hz
     - startup, schematic
   * - Window count, WLEN = 0
     - 100 meV, 0 C
     - 93
     - 96
     - 99
     - counts
     - at least 40, system, extracted
   * - Window count, WLEN = 0
     - 100 meV, 70 C
     - 220
     - 226
     - 231
     - counts
     - system, extracted
   * - Window count ratio, 70 C over 0 C
     - 100 meV, WLEN = 0
     - 2.33
     - 2.35
     - 2.37
     -
     - 2.0 to 2.8, system, extracted
   * - ACC against the first COUNT
     - power 1, 0 and 70 C
     - 0
     - 0
     - 0
     - counts
     - at most 0, system, extracted
   * - Model against transistors, period ratio
     - 100 meV, 0 and 70 C
     - 0.03
     - 0.04
     - 0.10
     - %
     - at most 5, model, model and extracted
   * - Model against transistor period ratio, 64-cycle counts at the fit's temperatures
     - 100 meV, 0 and 70 C
     - 0.35
     - 0.35
     - 0.38
     - %
     - at most 2 (own row), model, model and extracted
   * - Model against transistor period ratio, 4096-cycle counts at the fit's temperatures
     - 200 meV, 25 and 50 C
     - 0.25
     - 0.33
     - 0.45
     - %
     - at most 2 (own row), model, model and extracted
   * - Model against transistors, 64-cycle counts outside the fit
     - 100 meV, 10, 40 and 60 C
     - 0.25
     - 0.26
     - 0.28
     - %
     - at most 2 (own row), model, model and extracted
   * - Model against transistors, ring frequency outside the fit
     - signal ring alone, 40 nA, 40 C
     - 0.004
     - 0.06
     - 0.15
     - %
     - at most 2 (own row), model, model and schematic
   * - Apparent dEa of ACC at power 4
     - 200 meV, WLEN = 3
     - 796.2
     - 799.5
     - 802.5
     - meV
     - 720 to 880 (stretch), model, model
   * - Supply power, analog blocks and buffers
     - 50 meV, 1.8 V, 27 C, tt
     -
     - 2.85
     -
     - uW
     - at most 15, and at most 3 (own row), power, extracted
   * - The same at each corner's own supply and temperature
     - 50 meV
     - 2.30
     - 2.85
     - 4.25
     - uW
     - printed, power, extracted
   * - Logic power (estimate)
     - FWIN 1.4 kHz, FSIG 20 kHz, tt Liberty
     -
     - 0.12
     -
     - uW
     - flow, routed netlist
   * - Current drawn from VREF
     - 0.9 V behind 1 kohm, any setting
     - 0.67
     - 0.75
     - 0.86
     - uA
     - at most 1, string, schematic
   * - I_OUT overshoot after a 5% step of I_REF
     - 50 and 200 meV, 1 us edge
     - 1.6
     - 2.5
     - 3.7
     - %
     - at most 10, step, extracted
   * - Start-up, supply ramp to I_OUT within 5%
     - 200 meV, 100 us ramp
     - 0.05
     - 0.18
     - 0.49
     - windows
     - at most 1, startup, extracted

The logic rows are met as well: the self-checking logic bench reports no
failed check in 2288 checks, the reset test sees no unknown output bit after
reset in 14,657 output samples, and the routed logic has no routing or DRC
violation and a worst slack of 0.156 ns at the slow corner and 0.123 ns at
the fast corner with a 5% derate (section 8).

The supply power is dominated by the references and bias legs. Each ring
stage's sense inverter is limited to about 112 nA from the ring's LIM line,
so its crowbar current is bounded by the limit rather than by the
inverter's own strength (0.85 uA a ring before, tally design notes, section 9.1).
The table below
gives one ring's supply current by part at the window ring's bias (5 nA) and
at the signal ring's bias in row 6's conditions (72 nA), from the ring bench
of the same run at tt and 27 C. The ring bench feeds LIM from a copy of the
core's reference line. The total is the ring's own supply ammeter, so it also
holds junction leakage.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part (three stages), supply current in nA
     - 5 nA
     - 72 nA
   * - Bias legs and mirrors
     - 15.0
     - 215.2
   * - Sense inverters
     - 72.1
     - 72.4
   * - Drive inverters
     - 11.1
     - 26.9
   * - Output buffer
     - 0.06
     - 0.72
   * - Total (ring's supply ammeter)
     - 98.2
     - 313.6

The supply power at each corner's own supply and temperature, from the power
bench of the same run, is 2.30 uW at ss_cold (1.62 V, 0 C) and 4.25 uW at
ff_hot (1.98 V, 70 C). At ff_hot the drive inverters draw about as much as
the sense inverters (91 and 118 nA at 5 nA, 188 and 119 nA at 72 nA),
because their input slews slowly through their conduction window.

The curves below come from `signoff run signoff/tally.toml --release` on the
same sources, which gives the same figures. The first gives I_OUT against 1/kT
at the four settings and three corners, the second the ring's f/I against its
bias current at 0 and 70 C.

.. image:: iout_arrhenius.png
   :alt: I_OUT against 1/kT

.. image:: ring_fi.png
   :alt: ring f/I against bias current

5. Settings and trim
====================

5.1 Settings
------------

SEL[1:0] selects the gate difference of the input pair and with it dEa. The
string's taps are fractions of VREF, so dV follows the resistor ratio, and
neither the res_high_po corner nor its temperature coefficient reaches dEa.
The steps were fitted once to the slope of a typical-corner run, and no value
depends on the corner. The table below gives the apparent dEa, I_OUT and the
window count 64 I_OUT / I_WIN at the typical corner (bench arrhenius in
`signoff run signoff/tally.toml`, tt).

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - SEL
     - dEa
     - I_OUT, 0 C
     - I_OUT, 25 C
     - I_OUT, 70 C
     - Count, 64 cycles, 0 C / 70 C
     - Count, 4096 cycles, 0 C / 70 C
     - Suggested WLEN
   * - 0
     - 49.9 meV
     - 61.3 nA
     - 73.1 nA
     - 94.5 nA
     - 785 / 1210
     - 50,250 / 77,410
     - 0
   * - 1
     - 99.3 meV
     - 7.60 nA
     - 10.8 nA
     - 18.0 nA
     - 97 / 230
     - 6,225 / 14,720
     - 0
   * - 2
     - 150.0 meV
     - 882 pA
     - 1.50 nA
     - 3.24 nA
     - 11 / 41
     - 723 / 2,651
     - 2 or 3
   * - 3
     - 199.6 meV
     - 99.7 pA
     - 203 pA
     - 561 pA
     - 1.3 / 7.2
     - 82 / 460
     - 3

The curve below gives the window count against temperature. The lines are
64 I_OUT / I_WIN from the arrhenius bench at tt. The black markers are the
whole circuit's counts from the system bench at 100 meV (WLEN = 0) at each
corner.

.. image:: window_counts.png
   :alt: window count against temperature

WLEN[1:0] lengthens the window to 64 x 4^WLEN FWIN cycles (64, 256, 1024 or
4096), so that the 150 and 200 meV settings give counts large enough to
resolve. At 200 meV a 64-cycle window holds one count at 0 C, while a
4096-cycle window holds about 80. NPOW[1:0] raises every window count to the
power 1, 2 or 4 before it is added to ACC, which multiplies the apparent
activation energy of ACC by the same factor.

5.2 One-temperature trim
------------------------

Threshold mismatch of the pair, the loop, the mirrors and the rings' bias
mirrors adds the same number of meV to the apparent dEa of every setting,
because each enters the count as exp(dVT/(n UT)). TRIM[4:0] removes this
offset. It moves VG1 along a fine ladder of 31 equal res_high_po units that
lies across one span of the string, in parallel with one longer unit, so that
every instance keeps nearly the head share of the others and the trim adds
no temperature coefficient (a 20% move of the body resistance moves the
200 meV gate difference by at most 0.009%). A five-level tree of nfet
switches selects the tap. It drives only the pair's gates, so it carries no
current, and the current drawn from VREF does not depend on the code. Code 16
is the untrimmed part, at which the rows of section 4 are judged. The trim
is an offset trim, so the step and the range are the same at every setting.

The figures of the trim ladder are given below (bench string in
`signoff sim signoff/tally.toml string`, the three corners).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Step at VG1, codes 0 to 31
     - 0.5915
     - 0.5916
     - 0.5916
     - mV
   * - Step of dEa (0.5916 mV at the slope of the 200 meV setting)
     -
     - 0.40
     -
     - meV
   * - VG1 - VG2 at code 0 against code 16
     - -9.466
     - -9.465
     - -9.463
     - mV
   * - VG1 - VG2 at code 31 against code 16
     - 8.873
     - 8.873
     - 8.874
     - mV
   * - Range of dEa, codes 0 to 31
     - -6.4
     -
     - +6.0
     - meV
   * - Output resistance at VG1 (string and five closed switches)
     - 362
     - 428
     - 1036
     - kohm
   * - Thermal noise at VG1, 100 Hz
     - 86.1
     - 87.7
     -
     - nV/rtHz

A code c moves dEa by (c - 16) x 0.4 meV at every setting. The table below
gives the codes at the ends and around the middle.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - TRIM[4:0]
     - Code
     - dEa shift
     - Use
   * - 00000
     - 0
     - -6.4 meV
     - lowest dEa
   * - 01111
     - 15
     - -0.4 meV
     -
   * - 10000
     - 16
     - 0
     - untrimmed, rows of section 4
   * - 10001
     - 17
     - +0.4 meV
     -
   * - 11111
     - 31
     - +6.0 meV
     - highest dEa

The trim uses only the window count, at one die temperature T0 known to the
controller. The procedure is:

1. Set SEL = 3 (200 meV), WLEN = 3 (4096 FWIN cycles), NPOW = 0 and
   TRIM = 16, and release RST_N.
2. Discard the first strobe, then sum COUNT over the next 16 windows (65,536
   FWIN cycles, about 48 s). The sum N is about 1,280 at 0 C, 2,810 at 27 C
   and 7,520 at 70 C.
3. Compute the one-temperature dEa, E1 = kT0 ln(W g0 (I_REF / I_WIN) / N),
   with W = 65,536, g0 = 0.95550 and I_REF / I_WIN = 100 (the ratio of the
   currents that flow at the pins; an error in it enters E1 as kT0 times its
   natural log).
4. Compute the offset 1.0003 E1 - 200 meV and the code
   16 - round(offset / 0.4 meV), limited to 0 to 31, and write it to TRIM.

g0 and the ratio 1.0003 of the count's slope over 0 to 70 C to the
one-temperature estimate are design constants. They were fixed once from
the untrimmed counts of the typical, nominal part (figures g0_run and
slope_ratio_run of the trim bench at tt), and no value depends on the part
or the corner.

The trim bench runs the procedure on transistors. It reads I_OUT of the
string and the core at their operating point, with the signal ring's bias
network as load, and the periods of both rings, the signal ring on that
current and the window ring on a reference that delivers 5 nA at the pin.
That reference is an ideal sink with 10 Gohm across it, whose ideal part the
bench sets at each temperature so that 5 nA flows at the pin voltage; the
bench prints the pin current averaged over the ring's whole periods. Each
ring of a sample draws its own mismatch, as on one part. The count is the
number of signal periods in 65,536 window periods. With the code set, it
takes the apparent dEa of the count from the ring periods at 0
and 70 C. T0 is the corner's own temperature, so the trim is exercised at 0,
27 and 70 C. On the same ring run at 200 meV and 0 C, the signal ring on the
core and on the bench current gave periods within 0.004% of each other
(design notes, section 7.3). The figures are given below (`signoff sim -j 8
signoff/tally.toml trim --corner tt,ss_cold,ff_hot`, with 30 mismatch
samples at each corner; the whole CI run of design notes, section 12.2, gave
the same figures at each corner and over the 30 samples at tt). The limits
are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure, 200 meV unless stated
     - tt, T0 = 27 C
     - ss_cold, T0 = 0 C
     - ff_hot, T0 = 70 C
     - 30 samples, tt
     - Limit
   * - Trim code
     - 17
     - 16
     - 19
     - 8 to 24
     -
   * - Count in 16 windows at T0
     - 2805
     - 1275
     - 7520
     - 2421 to 3123
     -
   * - IWIN at the pin, 0 C, T0 and 70 C
     - 5.000 nA
     - 5.000 nA
     - 5.000 nA
     - 5.000 nA
     -
   * - Apparent dEa of the count, untrimmed
     - 199.51 meV
     - 199.70 meV
     - 199.24 meV
     - 197.23 to 203.33 meV
     -
   * - Its error against 200 meV
     - 0.25%
     - 0.15%
     - 0.38%
     - at most 1.67%
     -
   * - Apparent dEa of the count, trimmed
     - 199.90 meV
     - 199.70 meV
     - 200.40 meV
     - 198.56 to 201.22 meV
     -
   * - Its error against 200 meV
     - 0.05%
     - 0.15%
     - 0.20%
     - at most 0.72% (missed)
     - at most 0.5%
   * - Sigma/mean of the trimmed dEa
     -
     -
     -
     - 0.286% (missed)
     - at most 0.25%
   * - Sigma/mean before trim
     -
     -
     -
     - 0.774%
     -
   * - Error with T0 taken 0.5 C high
     - 0.25%
     - 0.33%
     - 0.01%
     - at most 0.94%
     -
   * - Error at 150 meV after trim
     - +0.40%
     - +0.36%
     - +0.70%
     - -0.64 to +1.49%
     -
   * - Error at 100 meV after trim
     - -0.22%
     - -0.02%
     - +0.02%
     - -1.85 to +1.51%
     -
   * - Error at 50 meV after trim
     - -0.62%
     - +0.25%
     - -0.38%
     - -3.59 to +2.35%
     -

At ss_cold the untrimmed part is already within half a step of the target,
so the trim keeps code 16. The rows over mismatch are judged at tt, where 3
of the 30 samples trim to over 0.5%; both rows are missed and stand in
signoff/pending. The same run also took 30 samples at ss_cold and at ff_hot:
there the worst trimmed errors were 0.92% and 0.97%, four samples over 0.5%
at each, and the sigma/mean of the trimmed dEa 0.273% and 0.332%.

A scale error of the slope factor stays after an offset trim. It shows at the
lower settings as the signed errors above, which carry no limit. The trim
leaves the gain of the subthreshold law unchanged, so the Verilog-A model
replays a trimmed part by its parameter trim (the code), which moves its
dEa by (trim - 16) x trim_step with trim_step = 0.4 meV (section 9).

6. Counting and reading
=======================

6.1 Reset and start
-------------------

RST_N must be held low until VDD, VREF, IREF and IWIN have settled. The FWIN
edges after the release of RST_N are numbered from 1 below. NPOW is taken at
edges 1 to 3 and held from then on, so it must be set before the release and
held for three FWIN cycles after it. ACC is cleared by the reset, because a
sum of counts and fourth powers has no unit, so a new power needs a new
reset. After the release each clock domain leaves reset two of its own cycles
later.

Windows start in the FWIN domain whether or not FSIG runs. The first window
starts at edge 6 and takes the WLEN sampled at edges 3 and 4 (one edge later
for each pair of samples that disagree). Until the FSIG domain has counted
its first edge and that flag has crossed into the FWIN domain, each window
closes with COUNT 0 and a normal strobe, so a signal ring that never starts
shows as strobes of zero. At the FWIN edge where the flag arrives, the window
in progress is dropped without a strobe and the first counting window starts
there, so every non-zero COUNT covers a whole window. When the third FSIG edge
after the release comes before FWIN edge 4, the window from edge 6 counts,
and the first strobe comes 72, 89 or 123 FWIN cycles after the release at
power 1, 2 or 4 (logic bench of `signoff run signoff/tally.toml`). I_OUT
settles within 0.49 of a 64-cycle window of the supply ramp at 200 meV
(startup bench, section 4). The first count after power-up includes that
settling unless RST_N is released one window after the ramp. A signal ring
that stops after it has run gives windows of COUNT 0.

6.2 Windows
-----------

The signal ring clocks a free-running 19-bit Gray counter that is never
gated. At each window edge the FWIN domain samples the Gray count through two
flip-flops and takes the difference from the previous sample, exact below
2^19. A window that holds 2^17 FSIG cycles or more reports COUNT = 131,071,
adds that value to ACC and sets ACC_OVF. This needs FSIG at 32 or more times
FWIN with 4096-cycle windows, 1.6 times the largest nominal ratio (about 20,
at 50 meV and 70 C). I_OUT cannot exceed I_REF and the two rings share one
f/I, so FSIG/FWIN stays below about 100, within the counter's exact range of
128 at 4096 cycles.

WLEN is synchronised into the FWIN domain through two flip-flops and then a
third. A window that starts at edge s takes the WLEN sampled at edges s - 3
and s - 2 when the two agree, and otherwise keeps the length of the window
before, so that two bits that change a few picoseconds apart never select a
length in between. A change of WLEN applies to the window that starts at a
window edge when it reaches the pins more than three FWIN cycles before that
edge, and to the window after it when it comes later. A window keeps the
length that it started with, so a change never shortens, lengthens or drops
a window, and each window counts the FSIG cycles in exactly L FWIN cycles.

The window's real length is L / (K I_WIN), where K is the rings' f/I, so ACC
per unit of real time is proportional to K I_WIN times the count to the
power n. Any temperature coefficient of K or of I_WIN therefore adds its own
apparent activation energy to ACC, about 1.15 meV for each percent that the
product moves from 0 to 70 C, at every power. K moves by -0.07% to +0.16% from 0 to
70 C at 5 nA (ring bench, section 4). IWIN must come from a reference whose
temperature coefficient the application can accept on that scale, because
the IP cannot tell it from the drug's own.

6.3 Strobe and reading
----------------------

COUNT changes at the window edge and ACC after the multiplier. COUNT_VALID
is raised one FWIN cycle after both have been updated and stays high for one
FWIN cycle (0.690 to 0.730 ms at IWIN = 5 nA, from FWIN in the startup bench),
while COUNT, ACC and ACC_OVF
are stable. The controller synchronises COUNT_VALID to its own clock and
reads within the strobe. The strobe delay from the window edge is given
below. The strobe ends before the next window edge even with 64-cycle
windows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - NPOW
     - Power
     - Strobe after the window edge
   * - 0
     - 1
     - 2 FWIN cycles
   * - 1
     - 2
     - 19 FWIN cycles
   * - 2, 3
     - 4
     - 53 FWIN cycles

6.4 Accumulator units
---------------------

Each term is the window count raised to the power n and shifted left by
(n-1) log2(4096/L) bits, that is 6, 4, 2 or 0 bits at power 2 and 18, 12, 6 or
0 bits at power 4 for L = 64, 256, 1024 or 4096. ACC then counts in units of
4096-cycle windows at every WLEN: each window adds (N 4096/L)^n L/4096, where
N is its count. At power 1, ACC is the total number of FSIG cycles in all
windows. ACC saturates at 2^96 - 1 and sets ACC_OVF, which stays set until
reset, because a wrap would make the drug read younger than it is. A window
whose count saturates (section 6.2) also sets ACC_OVF, so that ACC_OVF marks
an ACC that understates the history.

6.5 Retention domain
--------------------

In the patch the IP is the always-on domain. ISO comes from the chip's
always-on power controller. It is raised before the controller's domain
powers down, while the controller's outputs are still valid, and lowered after
they are valid again. While ISO is high the isolation cells hold the IP's view
of the controller's pins, so those pins may float, fall to 0 V or rise to the
controller's supply without effect. Counting, accumulation and COUNT_VALID go
on, and at its next reading the controller finds every window of the off time
in ACC. The cells are the PDK's own and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 32 22 28

   * - Pin
     - Cell
     - While ISO is high
     - After ISO falls
   * - RST_N
     - sky130_fd_sc_hd__lpflow_inputiso1p_1 (X = A or SLEEP, SLEEP = ISO)
     - held released
     - follows the pin at once
   * - SEL[1:0], TRIM[4:0]
     - sky130_fd_sc_hd__lpflow_inputisolatch_1
     - held at their values when ISO rose
     - the string follows at once
   * - WLEN[1:0]
     - sky130_fd_sc_hd__lpflow_inputisolatch_1
     - held
     - taken at a window edge, with the latency of section 6.2
   * - NPOW[1:0]
     - sky130_fd_sc_hd__lpflow_inputisolatch_1
     - held
     - taken only at the next release of RST_N

The latches are transparent while SLEEP_B is high, so SLEEP_B is driven by an
always-on inverter of ISO (sky130_fd_sc_hd__inv_1). A setting changed while
ISO is high takes effect only after ISO falls. A latch in hold draws no
crowbar current with its input at mid-rail, because its input stage is cut
off from both rails. With SLEEP_B wired to ISO instead, each latch would
follow its floating input and draw about 1.7 uA at mid-rail.

ISO must be low while VDD ramps at the first power-up of the chip. With ISO
high the isolation cell would hold RST_N released while the flip-flops power
up in random states, and NPOW could stay unloaded. If the power controller
cannot ensure this, the controller must pulse RST_N low once after the first
fall of ISO.

The retention bench holds the isolation cells on transistors and the logic in
co-simulation, with FWIN at 1 MHz, FSIG at 1.34 MHz, SEL = 1, TRIM = 21,
WLEN = 0 and NPOW = 1. ISO is high from 110 to 160 us. In that time the
controller's supply ramps to 0 V, every pin sits at mid-rail through 1 kohm,
the normally low pins are driven high while the others are at 0 V, and the
supply returns. The same bench runs once more with the pins undisturbed and
ISO low. The table gives the figures of the retention bench in
`signoff run signoff/tally.toml`.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - First strobe after ISO falls, against the undisturbed run
     - 0 cycles
     - 0 cycles
     - 0 cycles
     - at most 1 FWIN cycle
   * - COUNT, ACC[11:0] and ACC[95:12] with ACC_OVF at that strobe, readings
       that differ
     - 0
     - 0
     - 0
     - 0
   * - Held setting bits that changed
     - 0
     - 0
     - 0
     - 0
   * - Supply current of the isolation cells, ISO high, pins valid
     - 0.057 nA
     - 0.019 nA
     - 0.93 nA
     -
   * - Rise of that current with every pin at mid-rail
     - -0.006 nA
     - -0.004 nA
     - 0.24 nA
     - at most 10 nA

With the isolation of RST_N removed (the cell's SLEEP tied to VSS, the
planted fault of section 12) the logic resets during the off time, its first
strobe comes 25 to 26 FWIN cycles late at the three corners with an ACC that
has lost the windows before the off time, and the reset cell draws 1.19 uA
at mid-rail at tt. With the latches' SLEEP_B wired to ISO (a copy so
altered, `signoff sim signoff/tally.toml retention --corner tt`, outside CI)
the eleven latches draw 18.8 uA at mid-rail and every setting is
lost.

7. Accumulator fill time
========================

The fill time is the time for ACC to reach 2^96 - 1 with a steady signal.
The shift makes it the same at every WLEN. It is shortest at the 50 meV
setting, where the counts are largest. The table below takes I_OUT from the
arrhenius bench (`signoff run signoff/tally.toml`, tt and ff_hot, 50 meV) and
an FWIN period of 0.690 ms (the fastest window ring, 1449 Hz at ff_hot in the
startup bench of the same run). The mean term of a steady count and the fill time come from
the functions in benches/logic/fill_time.py.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition (50 meV, any WLEN)
     - Power 1
     - Power 2
     - Power 4
   * - 25 C, tt (935 counts in 64 cycles)
     - 1.2e17 years
     - 2.0e12 years
     - 554 years
   * - 70 C, tt (1209 counts in 64 cycles)
     - 9.2e16 years
     - 1.2e12 years
     - 198 years
   * - 70 C, ff_hot (1248 counts in 64 cycles)
     - 8.9e16 years
     - 1.1e12 years
     - 174 years

At the higher settings the counts are smaller and the fill times longer by
the ratio of the counts raised to the power n (at 100 meV and 70 C about
760 times longer at power 4).

8. Logic implementation
=======================

The digital top, tally_digital (rtl/tally_digital.sv), holds the isolation
front end tally_iso (rtl/tally_iso.sv, the 13 PDK cells of section 6.5) and
the counting logic tally_logic (rtl/tally_logic.sv). The counting logic has
two clock domains, FSIG and FWIN, which are asynchronous to each other. Only
the Gray count, the FSIG domain's reset release and WLEN cross into the FWIN
domain, each through two flip-flops, and WLEN through a third that qualifies
it (section 6.2). The serial multiplier is a shift-add
unit that forms count^2 in 17 FWIN cycles and count^4 from it in 34 more, and
the accumulator adds one term in one cycle with a 97-bit adder whose carry
selects saturation.

The logic goes through the PDK's stock OpenROAD flow on sky130hd by one
script, flow/run.sh, which is the flow bench of the sign-off. Both clocks are
constrained at 100 ns, far above their real rates (FWIN about 1.4 kHz, FSIG
at most about 30 kHz), and are asynchronous to each other. The latches'
SLEEP_B enables carry a third clock, ISO, asynchronous to both, so that no
latch is left unclocked. The ISO, reset, SEL, TRIM, WLEN and NPOW inputs, the
held SEL and TRIM outputs to the string and the outputs read within the
strobe are false paths. Clock tree synthesis is limited to FSIG and FWIN, so
one inverter drives every latch enable. Timing is judged on the routed database with its extracted parasitics at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, one corner at a time,
with a 5% derate. At 1.6 V the cells are slower cold than hot, so the cold
views bracket the operating range. The table gives the results of the flow
bench in `signoff run signoff/tally.toml`.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Routing and DRC violations
     - 0
     - at most 0
   * - Worst setup or hold slack, slow corner, 5% derate
     - 0.156 ns
     - at least 0
   * - Worst setup or hold slack, fast corner, 5% derate
     - 0.123 ns
     - at least 0
   * - Isolation cells placed, with one inverter on every latch enable
     - 13
     - exactly 13
   * - Standard cells
     - 3442
     -
   * - Core area (30% utilisation)
     - 83,422 um2
     -
   * - Power at FWIN 1.4 kHz and FSIG 20 kHz, tt Liberty (estimate)
     - 0.135 uW
     -

Hold sets the slack: the worst paths are the removal checks from the
window domain's reset synchroniser, while setup keeps over 70 ns of
margin. The power figure uses OpenSTA's default switching activity at the
bench's clock rates and is an estimate. It adds about 2% to the analog supply power of section 4.

9. Model
========

model/tally.va is a Verilog-A model of the analog part, compiled by OpenVAF
(`make model`). It states

   I_OUT = g I_REF exp(-dEa'/kT) + I_leak(T)

with I_leak(T) = I_leak(70 C) exp(-E_leak (1/kT - 1/kT_70)), and writes each
ring as a continuous phase in cycles with dphi/dt = K(T) I, K running linearly
from its 0 C value to its 70 C value. The window ring runs on I_WIN plus the
current that the bench's 10 GOhm source resistance draws at the ring's bias
pin (65 to 117 pA). The window count is the signal phase reached while the
window phase advances by 64 x 4^WLEN cycles, and the logic takes its whole
part. The die temperature enters as the voltage of the TEMP port, so that a
history can change it with time. dEa', g, K and I_leak are fitted in the
model bench from block runs of the string, the core and one ring at the same
corner, and the bench checks that every run was simulated at the temperature
it meant (tally Verilog-A model and long records, section 2). The leakage
floor is kept at a setting only as far as it lowers the residual of the fit:
all of it at 50 to 150 meV and none at 200 meV.

The model is compared with short transistor runs of the same bench at every
corner. The signal ring runs on the string and core of tally_analog (100 meV
at 0 and 70 C, 200 meV at 25 and 50 C), and the window ring runs alone on
the bench's window reference. The locked agreement row compares the period
ratio of these runs with the model's count ratio at 0 and 70 C, the two
temperatures of the fit, so it says little on its own. Two rows of the
project's own compare the absolute counts with the transistors' period
ratio at the fit's own temperatures (the 64-cycle counts at 0 and 70 C,
100 meV, and the 4096-cycle counts at 25 and 50 C, 200 meV). Both rings share
K(T), so K cancels in these counts. Two more rows judge the model where
neither the fit nor the block runs were made: the 64-cycle counts at 10, 40
and 60 C, 100 meV, against short transistor runs of the same bench, and the
model's ring frequency K(T) I against the signal ring alone at 40 nA and
40 C. Each is at most 2%. The table gives the fitted parameters and the
results (model bench in `signoff run signoff/tally.toml`).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - dEa' at the 100 meV and 200 meV settings (meV)
     - 99.29, 199.57
     - 99.83, 199.80
     - 98.78, 199.33
   * - g at the 100 meV and 200 meV settings
     - 1.031, 0.960
     - 1.020, 0.948
     - 1.042, 0.973
   * - Largest ln residual of the 200 meV fit, model against block runs
     - 0.0037, 0.37%
     - 0.0036, 0.36%
     - 0.0038, 0.38%
   * - K at 0 C and 70 C (Hz/nA)
     - 274.4, 274.5
     - 269.8, 270.2
     - 284.0, 283.7
   * - I_WIN of the model at 0 C and 70 C (nA)
     - 5.084, 5.098
     - 5.065, 5.079
     - 5.103, 5.117
   * - I_leak at 70 C (pA), E_leak (eV)
     - 4.40, 0.967
     - 4.38, 0.969
     - 4.41, 0.965
   * - Period ratio, transistors and model
     - 2.3592, 2.3583
     - 2.3717, 2.3693
     - 2.3474, 2.3480
   * - Ratio error (at most 5%)
     - 0.04%
     - 0.10%
     - 0.03%
   * - 64-cycle counts at 0 and 70 C, transistor period ratio
     - 95.84, 226.11
     - 93.01, 220.60
     - 98.68, 231.64
   * - 64-cycle counts, model error (at most 2%)
     - -0.31%, -0.35%
     - -0.24%, -0.35%
     - -0.38%, -0.36%
   * - 4096-cycle counts at 25 and 50 C, 200 meV, transistor period ratio
     - 163.52, 299.03
     - 160.41, 293.56
     - 166.84, 304.85
   * - 4096-cycle counts, model error (at most 2%)
     - +0.04%, -0.33%
     - +0.12%, -0.25%
     - -0.09%, -0.45%
   * - 64-cycle counts at 10, 40 and 60 C, outside the fit, transistors
     - 111.02, 163.69, 204.31
     - 107.83, 159.35, 199.19
     - 114.22, 168.02, 209.43
   * - The same, model error (at most 2%)
     - -0.16%, -0.11%, -0.26%
     - -0.09%, -0.07%, -0.25%
     - -0.23%, -0.15%, -0.28%
   * - Signal ring alone at 40 nA and 40 C, transistors and model (Hz)
     - 10972, 10979
     - 10802, 10802
     - 11338, 11355
   * - The same, model error (at most 2%)
     - +0.06%
     - -0.004%
     - +0.15%
   * - Counts at 200 meV, WLEN = 3, 0, 25, 50, 70 C
     - 80, 163, 298, 452
     - 78, 160, 292, 444
     - 82, 166, 303, 460
   * - Apparent dEa of count^4 (720 to 880 meV)
     - 799.5 meV
     - 802.5 meV
     - 796.2 meV

The power-of-4 figure applies the logic's arithmetic (count^4, no shift at
4096 cycles) to the model's whole counts at 200 meV and fits ln(count^4)
against 1/kT. A storage history of two days each at 5, 25 and 40 C, run on
the model alone at tt by `make model-history`, reads 6% (power 1) to 26%
(power 4) above the ideal Arrhenius integral at 100 meV and 2.3% to 9.2%
below it at 200 meV for the untrimmed part, because of g and of the
difference between dEa' and the setting. Normalised at 25 C (a one-point
calibration of the gain), the whole history reads within 0.25% of the ideal
value at every power, and its worst plateau within 0.79% (5 C, 100 meV,
power 4; +0.48% at 200 meV and power 4). The 5 C and 40 C plateaus err in
opposite directions, so the whole history reads less than its worst plateau.
The model's parameter trim replays a trimmed part: dEa' of every setting
moves by (trim - 16) x trim_step, with trim_step = 0.4 meV, and g is left as
it is. At code 18 (0.8 meV above the untrimmed part), the worst
plateau normalised at 25 C reads -0.42% at 200 meV and power 4 and within
0.10% at 100 meV (tally Verilog-A model and long records, section 4). The
record exercises neither the transistors nor the RTL.

10. Layout
==========

The translinear core (pair, pfet mirrors and loop) is drawn by
layout/tl_core.py from the kit's layers. The sixteen fingers of MA, MB, MC
and MD form one common-centroid row with dummies at both ends, the input pair
is interdigitated (ABBA) between dummies, and the eight pfet mirror fingers
form one common-centroid row in an n-well ring. A substrate ring surrounds
the nfets, and C_X is a 10 um by 10 um MIM capacitor. The cell is 76.2 um by
51.4 um (3913 um2 by signoff's LVS). It has zero errors in the kit's KLayout
deck and in Magic's full rules, and its extracted netlist matches the
schematic (`signoff run signoff/tl_core.toml`). The setting string and the
rings are not drawn. The plan's estimate is about 8,000 um2 for the string
and 1,300 um2 for each ring.

.. image:: tl_core_layout.png
   :alt: tl_core layout

11. Changes from the original circuit
=====================================

The architecture comes from "Watch-dog Circuit for Deterioration in Quality
with Subthreshold MOSFETs" (Ueno, Hirose, Asai and Amemiya, in Japanese with
an English title). The table lists what was changed for this IP and why. The
paper's sections are cited by number.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Original circuit
     - This IP, and why
   * - Process and range
     - a 0.35 um process at 1.5 V from a button cell, simulated from -20 to
       100 C (section 4)
     - SKY130 from 1.62 to 1.98 V, 0 to 70 C, for a patch that is stored
       refrigerated or at room temperature and worn on the body
   * - Setting of dEa
     - two gate voltages, V_GS1 of 500 mV and V_GS2 from 212 to 428 mV
       (section 4.1)
     - a res_high_po string that divides one reference, with a 4:1 mux, so
       that dV is a resistor ratio and the passives' corner and temperature
       coefficient do not reach dEa
   * - Input pair
     - apparent dEa low because the gate bias sits near threshold, outside
       weak inversion, and wider inputs proposed (section 4.1)
     - M5 and M6 share their source and are wide enough to stay below an
       inversion coefficient of 0.05 at ff and 70 C with the full 100 nA tail,
       so dEa stays within 2% of its setting at every corner (section 4)
   * - I_REF
     - 100 nA, with which the output falls to leakage levels at 200 meV, and
       a larger I_REF proposed (section 4.1)
     - 500 nA, so I_OUT at 200 meV and 0 C is near 100 pA, and the leakage
       floor (4.4 pA at 70 C) is measured and kept in the model where it
       improves the fit
   * - Translinear loop
     - four transistors M1 to M4 in a closed loop fed by mirrors (section 3.1)
     - the same shared-gate, shared-source loop, with a feedback device MF
       driven from MB's drain through a source follower, so that MB keeps its
       drain voltage at every setting, and a compensation capacitor C_X on
       X, with the loop's stability shown at every corner
   * - Ring oscillator
     - 13 stages with 500 fF loads, starved on one edge only, whose fast
       unstarved edge shortens each stage and raises f above the formula,
       and starving both edges proposed (sections 3.2 and 4.2)
     - 3 stages starved on both edges, each followed by an unstarved sense
       inverter so that every node swings rail to rail, cascoded nfet
       mirrors, and a 20 fF capacitor from each drive output back to its
       node, whose kick gives every stage hysteresis, so that a slow node
       near its threshold cannot chatter or give a runt under mismatch
       (f/I within 0.75% over 30 pA to 100 nA); each sense inverter's
       pull-down is limited to about 110 nA from a reference line, so that
       its crowbar current stays bounded at every rate
   * - Time base
     - a counter of a ring on a temperature-independent reference current
       (section 3.4)
     - a second ring of the same design on the 5 nA IWIN, so that the
       oscillator constant cancels in the count and 64 x 4^WLEN of its cycles
       make the window
   * - Counter
     - master-slave flip-flop counter (section 3.3)
     - a free-running 19-bit Gray counter on FSIG, sampled through two
       flip-flops in the FWIN domain, so that no enable crosses into a slow
       clock, and a window count that saturates at 2^17 - 1
   * - Multiplier and accumulator
     - serial multiplier and accumulator, count^n added every fixed interval
       (sections 3.4 and 4.3)
     - serial multiplier for powers 2 and 4 only, a 96-bit saturating
       accumulator with a sticky overflow bit, terms shifted to 4096-cycle
       units so that WLEN does not change the weight, NPOW taken only at
       reset, and a COUNT_VALID strobe so that the controller reads stable
       values
   * - Controller power-down
     - not covered
     - the PDK's isolation cells on every controller pin, so that the IP
       keeps counting and accumulating while the controller is off
       (section 6.5)

12. Verification
================

`bash .ci/run` builds everything from source and runs `make test`: the unit
tests of the measurement scripts, then `signoff run` on each configuration in
signoff/. On a clean clone of the final circuits, benches and configurations,
on a machine whose 8 cores run at 2.0 GHz, `make test` took 44 min 55 s and
280 CPU minutes (the time of each bench is in tally design notes, section
12.2). signoff/tl_core.toml ended in SIGNOFF PASS. signoff/tally.toml ended
in SIGNOFF OPEN: every row of the specification was met, and two rows of the
project's own, the trimmed error in each of 30 mismatch samples (0.72%) and
the trimmed dEa's sigma/mean (0.286%), were missed and stand in
signoff/pending (section 5.2). Its longest run, the system bench at ff_hot,
took 1388 s, past half of signoff's 30-minute limit (signoff/pending,
ci_slow_machine); in one of two later runs on the same sources, with the
machine about a third slower, it passed the limit and the run failed
(design notes, section 12.2). In the clone of the whole CI run of design notes, section
9.9, on an earlier, faster machine, `signoff run signoff/tl_core.toml
--release` and `signoff run signoff/tally.toml --release` (the release
bars, with no sign-off item open) both ended in SIGNOFF PASS. They were not
run since, and signoff/tally.toml cannot pass its release bars while its two
trim rows stand open.
signoff/tally.toml holds
every row of the specification at the three corners with the translinear
core on its drawn layout, the project's own rows (ring chatter, ring edges
over 30 mismatch samples, f/I within 2%, K's drift from 0 to 70 C, supply
power at most 3 uW, string current, ACC against the first COUNT, the
model's counts at 0, 25, 50 and 70 C and out of sample at 10, 40 and 60 C,
the model's ring frequency out of sample, the trim at every corner and over
30 mismatch samples, the retention rows at every corner and the isolation
cells placed by the flow) and six planted faults: MF's gate tied to X
(caught by the dEa row), the 200 meV mux input wired to the 150 meV tap
(caught by the dEa row, and moving the model's dEa' from 199.6 to
149.8 meV), the string's trim pins listed in reverse order (caught by the
trim row, 2.7% at tt), an accumulator that wraps instead of saturating
(caught by the logic bench), the isolation of RST_N removed (caught by the
retention bench's strobe row), and the sense stages' limit device drawn ten
times wide (caught by the power row, 4.00 uW at tt).
signoff/tl_core.toml holds the drawn core alone, with DRC, LVS, its
linearity row and a layout fault (MB's source on VSS, caught by LVS). The
benches of the blocks were also run once at the crossings of the ranges (ss
at 0 C and 1.62 V with low passives, ff at 70 C and 1.62 V with high
passives) and met every row there (tally results at the crossings). The whole-circuit benches fail on any ring output pulse far
shorter than a period, so that an edge that the simulator flips cannot pass
as a count, and every command bench fails a run whose operating point falls
back to a transient run.

The model bench was run once over 30 mismatch samples at tt outside CI,
with no operating point falling back (tally design notes, section 9.8).
The following were not run: mismatch on the system bench, the
storage history at corners other than tt, a transistor-level run of the
power-of-2 and power-of-4 modes, whose arithmetic is checked by the logic
bench and whose apparent dEa is taken on the model. The system bench drives the string and the logic without
the isolation cells on transistors, which stands in signoff/pending; the
retention bench holds them.
