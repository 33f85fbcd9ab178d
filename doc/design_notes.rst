====================
tally design notes
====================

Each design failure met while building the IP is kept here with its cause
and its fix. Figures name the run that showed them.

1. Translinear core
===================

1.1 Setting string fitted to the slope
--------------------------------------

With the string's first step at 0.078 VREF (70.2 mV, the plan's value for a
slope factor near 1.4), the typical arrhenius run read 189.7 meV at the
200 meV setting (scratch run of the arrhenius deck at tt with a diode load).
The pair's slope factor at a common source near 0.2 V is about 1.47, so the
step was short. The step was fitted once to 0.08223 VREF, after which the
same run read 199.7 meV at tt, 199.9 meV at ss and 199.5 meV at ff. No
per-corner value is used.

1.2 Operating point of the arrhenius bench with the ring as load
----------------------------------------------------------------

Loaded by the whole signal ring, the operating point at 200 meV and 0 C
failed to converge in some mismatch samples (11 of 30 at tt, `signoff sim
signoff/tally.toml arrhenius --corner tt`). ngspice then fell back to a
transient operating point, which left the 20 pA branch unsettled and gave a
negative I_OUT. The cause is the ring, whose odd loop has only a metastable
DC solution, and its output latch, which has three. The core alone converged
in every case.

The bench now loads the core with the signal ring's bias network alone
(ring_bias, the diode and mirror masters that the core's output drives). The
stages draw no DC current from it, so the load is exact in DC, and the 30
mismatch samples converge with no fallback (same command).

1.3 Edge feedthrough in the step response
-----------------------------------------

Read as the current in the wire to the ring's bias, I_OUT showed a 49%
overshoot at 200 meV in the step bench at ss_cold (`signoff sim
signoff/tally.toml step --corner ss_cold`). The spike lasts about 1 us and is
MD's gate-drain feedthrough of the 1 us edge on its gate, a charge of a few
fC. The loop itself settles without overshoot. The bench now reads MD's
channel current, which gives 0.9% at ss_cold, 3.0% at tt and 2.8% at ff_hot
(worst of the 50 and 200 meV settings, same command at each corner).

2. Ring oscillator
==================

2.1 nfet mirror drift
---------------------

Without a cascode, the nfet pull-down legs in weak inversion gained about 13%
of current per volt of drain voltage at any length (L = 8 and L = 16 alike),
which made f/I drift by 5% over the bias sweep. The nfet mirror is now a
cascode mirror (W/L = 4/2 under 4/1). The ring bench reads fi_dev_pct of
1.19% at tt, 1.02% at ss_cold and 1.15% at ff_hot (`signoff sim
signoff/tally.toml ring --corner CORNER`).

2.2 Simultaneous start of all nodes
-----------------------------------

With every C_P returned to VSS, all three nodes rose together to the sense
level at power-up and the ring idled there for about two periods before it
started. C_P of the first stage now returns to VDD, so its node powers up
high while the other two power up low.

2.3 Output chatter under supply ripple
--------------------------------------

At 79 pA a node ramps at about 120 V/s, slower than 1 mV of 100 kHz ripple
moves the sense threshold. Taken from a plain inverter chain, the output gave
one or two extra edges a cycle (2 at tt, 2 at ss_cold, 1 at ff_hot, with
the chatter deck run directly in ngspice with each corner's models at 0 C). Two raw phases of the
ring cannot set and reset a latch, because their windows always overlap. The
output latch is now set while D1 and D2 are both high and reset while both
are low, two windows one stage delay long and two stage delays apart. The
chatter row reads 0 extra edges at every corner.

2.4 Latch state lost by the simulator at slow edges
---------------------------------------------------

With the default abstol (1 pA) and chgtol (10 fC), the output latch changed
state for one time step at slow edges (30 to 300 pA), which gave extra output
edges. A lone latch with ramped inputs did the same, so the fault is the
simulator's step control, which never sees the charge of a standard-cell node
regenerate. The ring and chatter decks set method=gear, trtol=1,
abstol=1e-18 and chgtol=1e-18, with a maximum step of 1/300 of a period.

3. Whole circuit
================

3.1 Erratic clocks in the system bench
--------------------------------------

The first runs of the system bench read a count ratio of 1.97 and then 1.44
at tt (`signoff sim signoff/tally.toml system --corner tt`), against an
ideal 2.36 from the arrhenius run's 99.3 meV. FSIG's periods at 70 C spread
from 30 us to 270 us where 208 us was expected. The cause is the fault of
section 2.4: co-simulation sets trtol to 1 but leaves abstol and chgtol at
their defaults, and the output latches changed state for a step. The
latches are stiff beside their slow inputs, and the trapezoidal rule does
not damp them. A lone window ring at ss, 1.62 V, 0 C and 5 nA still gave
extra edges with trtol=1, abstol=1e-14 and chgtol=1e-17, and gave none once
backward Euler (xmu=0) was added (scratch runs of the ring with the corner's
models). The benches that run whole rings (system, power, startup) now set
trtol=1, abstol=1e-14, chgtol=1e-17 and xmu=0. The 1e-18 of the ring bench
stopped the power bench with a time step too small at a SEL source. With
these options the system bench at tt read a count of 96 at 0 C, equal to the
number of FSIG edges in its window counted from the waveform.

3.2 CPU time of the system bench
--------------------------------

With a first window that only loaded the sample, the count came two windows
after reset, and one corner of the system bench took 15.7 minutes. The
window counter is now held until the first sample is loaded, so the first
counting window starts as soon as the signal domain runs. Each transient
stops at the first COUNT_VALID strobe (`stop when`).

3.3 Temperature lost on reset
-----------------------------

With the clocks clean, the second transient still read a count ratio of
1.46 at tt, and FSIG's period in it was that of 27 C. ngspice's `reset`
restores the netlist's temperature, and the deck had set 70 C before it.
The deck now sets the temperature after `reset`, as the arrhenius deck
does. The finding about latch flips in section 3.1 stands, because the
clock periods of the earlier runs were uneven at one temperature.

4. Drawn core
=============

4.1 Ring kicks in the start-up reading of I_OUT
-----------------------------------------------

Extraction renumbers the core's devices, so the startup bench now reads
I_OUT as the channel current of the signal ring's bias diode instead of MD's.
Read raw there, the start-up figure at ss_cold was 2.56 windows against a
limit of 1, while MD's channel current settled in 0.434 window (one
`signoff sim` run at ss_cold with --schematic and a scratch copy of the deck
that saved both currents). The diode's current showed spikes of up to 6.5%
at every stage edge of the ring, each under a millisecond long, for the whole
run. They are the ring's switching coupled onto its own bias line through
the mirror legs, and carry about 0.5 fC each. The core itself had settled.

The start-up script now averages I_OUT over one period of the window ring,
the resolution of a count, before it looks for the time after which the
current stays within 5%. On the same run the diode's current then reads
0.437 window and MD's channel current 0.434 window.

4.2 Step response read at the bias diode
----------------------------------------

The step bench reads I_OUT at the same diode. It has no ring stages, so no
kicks. The overshoot at the diode is lower than MD's channel current shows,
because the diode's gate node filters the loop's small ringing. One run at
each corner with --schematic and a scratch copy of the deck that saved MD's
channel current too (`signoff sim` of the step bench) gave the figures below,
the worse of the 50 and 200 meV settings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias diode
     - MD channel
   * - tt
     - 1.61%
     - 3.16%
   * - ss_cold
     - 1.39%
     - 1.76%
   * - ff_hot
     - 1.55%
     - 2.81%

4.3 Mismatch of the extracted core
----------------------------------

A 200-sample mismatch run of the arrhenius bench at tt with the core
extracted (`signoff sim signoff/tally.toml arrhenius --corner tt --samples
200`, outside CI) gave a dEa sigma/mean of 0.635% at the 200 meV setting,
with dEa from 195.6 to 202.9 meV and a sigma of 1.27 meV. The 30-sample
sign-off run on the finger-split schematic read 0.58% at tt.

5. Model, logic and flow
========================

5.1 Co-simulation outputs above bit 31
--------------------------------------

With ACC brought out of the co-simulation wrapper, the wrapper's output
vector grew to 115 bits and vlnggen failed to build it. Cut to 64 bits, it
built, but the smoke deck (tests/cases/cosim_smoke.sp) saw no COUNT_VALID
strobe in 133 ms. ngspice's Verilator shim reads output bit i of a vector as
name & (1 << i) with a 32-bit int, so bits 32 and up alias bits 0 to 31. The
wrapper's output vector is now 32 bits wide: ACC_OVF, COUNT_VALID, COUNT,
one bit that is set when any of ACC[95:12] is set, and ACC[11:0]. The smoke
deck then read its count of 211 again, and the system bench at tt read
ACC equal to COUNT at 0 and 70 C (96 and 227, `signoff sim
signoff/tally.toml system --corner tt`).

5.2 Latch flip in the model bench's short run
---------------------------------------------

With the system bench's simulator options (trtol=1, abstol=1e-14,
chgtol=1e-17, xmu=0), the first ff_hot run of the model bench failed its own
period check. At 0 C the signal ring's output latch flipped for one step and
back while both of its inputs held it, which gave a 4 ns pulse on FSIG. The
short runs now use gear integration with abstol=1e-18 and chgtol=1e-18, as
the ring bench does, and pass at all three corners (tally Verilog-A model and
long records, section 3.4). The system bench keeps its options. Its counts
at tt (96 and 227) agree with the whole counts of the short runs' period
ratios at tt (95.8 and 226.4).

5.3 Leakage floor of the model
------------------------------

The first two definitions of the model's leakage floor overstated it (18.6
and 15 pA at 70 C against 4.4 pA), because the core lost regulation or its
output devices still conducted. The floor is now read from a second core
whose reference pin is held below VSS (tally Verilog-A model and long
records, section 2.2).

5.4 Stock flow traps
--------------------

ORFS read the SDC's bare period of 100 (ns) as 100 ps for ABC, so synthesis
mapped for a 10 GHz clock. The design configuration gives
ABC_CLOCK_PERIOD_IN_PS = 100000. OpenSTA stopped with an error on a bus
pattern that matched no port while the ports of the logic were changing.
The SDC now names each bus of the final logic. The slow corner is
ss_n40C_1v60, because at 1.6 V the cells are slower cold than hot (1.02 ns
against 0.94 ns on a small flip-flop and gate path).

5.5 Bench times of the whole CI run
-----------------------------------

One `bash .ci/run` on a clean clone with CI=true and an empty HOME took
18 min 43 s (1123 s) on 8 cores, against the aim of 30 minutes. It ran the
unit tests (252, 63 s), `signoff run signoff/tally.toml` (spec check
1010 s, the three planted faults 31 s) and `signoff run signoff/tl_core.toml`
(DRC, LVS, extraction, core bench and layout fault, under 15 s). The wall
time of each bench run, from the run folders of that CI run, is given below.
The corners and benches run side by side, so the system bench sets the
length of the run. It took about a fifth longer than in the previous whole
CI run (748 to 798 s), with more benches beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system
     - 951 s
     - 1002 s
     - 939 s
   * - startup
     - 394 s
     - 453 s
     - 429 s
   * - power (tt only)
     - 246 s
     -
     -
   * - flow (no corners)
     - 449 s
     -
     -
   * - model
     - 90 s
     - 87 s
     - 101 s
   * - ring
     - 104 s
     - 94 s
     - 117 s
   * - chatter
     - 102 s
     - 96 s
     - 146 s
   * - logic (no corners)
     - 33 s
     -
     -
   * - arrhenius (each of 30 mismatch samples at tt, 1 to 2 s)
     - 2 s
     - 2 s
     - 2 s
   * - step
     - 1 s
     - 2 s
     - 2 s
   * - string
     - 1 s
     - 1 s
     - 1 s
