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

The figures of this section are those of the circuit before the changes of
section 6, whose section 6.5 gives the current ones. One `bash .ci/run` on a clean clone with CI=true and an empty HOME took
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

6. Robustness of the built circuit and its benches
==================================================

6.1 Runt on the ring output under mismatch
------------------------------------------

The model bench at tt with 30 mismatch samples stopped in 5 samples,
because OUT of its ring run at 100 pA and 0 C rose part-way, fell back and
rose fully a few nanoseconds later. At 100 pA and 0 C a node ramps through
the sense threshold at about 0.15 V/ms, so the drive output D1 took 12 to
15 us to cross from 10% to 90% of the supply and the latch's SETN about
0.7 us. The output latch then stood half set with Q near the buffer's
threshold. When Q crossed it, Q's edge raised SETN by 20 mV through the
latch gate's gate-drain capacitance, Q fell back, and OUT gave a runt to
1.6 V about 8 ns before its full edge. D1 and D2 did not glitch and the
supply moved less than 0.2 mV. The ring_edges bench on that ring failed 8 of
30 mismatch samples at tt, and the runt stayed with gear of order 1 and 2,
the trapezoidal rule, a step of 1/3000 of a period and reltol=1e-5, so it is
a fault of the circuit, not of the simulator.

Each stage now has a 20 fF MIM capacitor (3 um x 3 um) from its drive
output back to its node. Once the sense stage starts to trip, D kicks N
about 50 mV onwards and switches in about 3 ns. With this hysteresis D1
crosses once each way a cycle, so it is buffered directly and the latch is
gone. Kept beside fast inputs, the latch was flipped by the simulator after
long steps in 4 of 30 samples, and without the capacitor the plain chain
still gave a runt in 1 of 30 samples. Half the capacitor (2 um x 2 um)
already gave clean edges in every sample at tt, ss_cold and ff_hot. The kick
is a fixed charge, so f/I keeps its linearity and falls by 2.3%, which
cancels in the window count.

The ring_edges row reads 0 extra edges in all 30 samples at 0 C at tt
(`signoff sim signoff/tally.toml ring_edges --corner tt`, 30 and 100 pA),
and scratch runs of the same bench with 30 samples at ss_cold and ff_hot
read 0 as well. The chatter row reads 0 at every corner and over 30 samples
at tt. Row 4 reads 1.00% at tt, 0.93% at ss_cold and 0.98% at ff_hot,
against 1.19%, 1.02% and 1.15% before, and the sense delay at 100 nA at
ss_cold fell from 0.20% to 0.08% of a stage delay. Supply power fell from
6.62 to 5.58 uW at tt, because each sense stage crosses its conducting band
faster. The earlier notes on the latch (sections 2.3, 2.4 and 5.2) describe
the ring before this change.

6.2 Extra edges from the simulator's step control
-------------------------------------------------

The whole-ring benches relied on tight tolerances (abstol=1e-14,
chgtol=1e-17) to keep the old output latch from flipping for a step, and
nothing in the system bench would have seen a flip that still slipped
through. The system and startup benches now fail on any output pulse
shorter than a quarter of a period. With the old ring and chgtol=1e-16 that
check stopped the system bench at ss_cold and ff_hot (FSIG pulses of 0.42 us
and 2.6 ns at 0 C), although the counts looked plausible. With the new
stages chgtol=1e-16 passes at all three corners, while the default
tolerances still flip a stage edge at ff_hot (a 1.9 ns FSIG pulse). The
whole-ring benches therefore keep abstol=1e-14 and backward Euler and set
chgtol=1e-16, with the pulse check on every run.

6.3 CPU time of the whole-circuit benches
-----------------------------------------

A profile of the system deck showed about 20 Newton iterations for every
time point that a ring edge needs, whatever the maximum step (2 to 20 us),
and about 0.3 ms an iteration, most of it in the string and the core, which
are static once settled. The maximum step and the co-simulation outputs do
not bind. The system bench is now a command bench that runs its 0 C and
70 C transients as two ngspice processes side by side, with device bypass,
which skips the static blocks, and chgtol=1e-16 (section 6.2). At tt it took
4 min 45 s wall and 6.7 CPU minutes (`signoff sim signoff/tally.toml system
--corner tt`), against 13 min 37 s and 13.1 CPU minutes before, with the
same counts (96 and 227). The startup bench took 3 min 20 s at ss_cold
against 453 s in the previous whole CI run, with 0.506 window against 0.49,
and the power bench 1 min 45 s at tt against 246 s. The system bench writes its simulated time every 5 ms,
which `make demo-circuit` prints while it runs.

6.4 Model bench
---------------

Every deck of the model bench set its temperature before `reset`, which
restores the header's temperature, so at ss_cold the 70 C ring runs ran at
0 C. Every deck now sets its temperature after each reset, and the bench
compares the analysis temperatures in each log with those it meant to run.
With the window ring's bias network added to the block deck, the 0 C
operating point failed gmin and source stepping at three settings, and
ngspice fell back to a transient operating point that gave I_OUT of
-360 nA with no error. The pin voltage now comes from the window ring's own
runs, and "source stepping failed" fails the bench. The bench's 10 GOhm
across IWIN draws 65 to 117 pA from the window ring's pin, so that ring runs
1.3 to 2.35% faster than on 5 nA. The model now adds that current, and its
counts moved from 1.1 to 1.9% high to within 0.6% of the transistors. Its
count ratio moved from 0.03% to about 0.25% off the transistors, because the
earlier agreement came from the missing window current cancelling the
difference in f/I between the two rings' currents. Subtracting the whole
measured leakage floor raised the 200 meV fit residual from 0.0036 to
0.0060 at ss_cold, so the fit now keeps the share of the floor that lowers
its residual (all of it at 50 to 150 meV, none at 200 meV). The bench ran
three ngspice processes at once whatever signoff's job count. It now runs
one deck at a time, and its whole-analog runs were replaced by single-ring
runs of the same netlists (1 min 39 s at tt).

6.5 Bench times of the whole CI run
-----------------------------------

The figures of this section are those of the circuit before the trim of
section 7, whose section 7.8 gives the current ones. One `bash .ci/run` on
a clean clone of the sources of that time, with CI=true, an
empty HOME and nothing else running, took 15 min 19 s (919 s) for `make
test` on 8 cores, against the aim of 30 minutes. The unit tests (333) took
96 s, the spec check of `signoff run signoff/tally.toml` 763 s, its three
planted faults 39 s, and `signoff run signoff/tl_core.toml` under 15 s. The
whole of `make test` used 4530 s of user and 65 s of system CPU time (77 CPU
minutes), which .ci/run prints, with each bench run's wall time from the run
folders. The table gives those wall times. The system bench runs two
ngspice processes at once and the flow uses several cores, and the others
one each.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - flow (no corners)
     - 490 s
     -
     -
   * - system (two processes)
     - 394 s
     - 386 s
     - 398 s
   * - startup
     - 229 s
     - 245 s
     - 218 s
   * - model
     - 160 s
     - 132 s
     - 174 s
   * - power (tt only)
     - 131 s
     -
     -
   * - chatter
     - 100 s
     - 85 s
     - 136 s
   * - ring
     - 103 s
     - 87 s
     - 104 s
   * - ring_edges (30 mismatch samples at tt, all runs)
     - 412 s
     -
     -
   * - logic (no corners)
     - 39 s
     -
     -
   * - arrhenius, step, string
     - 1 to 3 s
     - 1 to 3 s
     - 1 to 3 s

The longest single ngspice run is the system bench's 70 C transient, about
6.6 minutes here beside the rest of the sign-off. On the slower machine of
the same kind, which took 2.4 times as long for the system bench's 0 C
transient before these changes (13 minutes against 5.5), it would take about
16 minutes, within signoff's 30-minute limit but above the aim of about
12 minutes, and the whole of `make test` between about 23 minutes (its CPU
time on 8 cores) and 37 minutes (its wall time here scaled). Neither figure
was measured on that machine, and the aim stands in signoff/pending.

7. Offset trim
==============

7.1 Transmission gates in the trim tree
---------------------------------------

The first trim tree used a transmission gate at every branch, as the tap
mux does (134 devices with the bit inverters). One ring run of the string,
the core and the signal ring at 200 meV and 0 C took 9.3 s against 3.7 s
with the string before the trim, and the model bench's signal runs grew from
about 22 s to 30 to 40 s each. The taps sit near 0.70 V, where an nfet with
its gate at VDD still conducts at ss, 0 C and 1.62 V, and an open nfet has
its gate 0.7 V below its source, so the pfets were dropped. The tree now has
62 nfets, and the same run takes 5.1 s. The output resistance at VG1 is
428 kohm at tt and 1.04 Mohm at ss_cold (string bench), and VG1 carries no
current.

7.2 Cost of the tree in the whole-circuit benches
-------------------------------------------------

With the nfet tree, the system bench at tt took 8 min 23 s wall for its two
processes (`signoff sim signoff/tally.toml system --corner tt`) against
4 min 45 s before the trim, with the same counts (96 and 227, ratio 2.365).
ngspice's statistics of the ring run of section 7.1 show the cause: the
device load time is unchanged (1.74 s against 1.78 s, so device bypass skips
the static tree), while the matrix factor and solve times doubled (1.08 s and
0.38 s against 0.51 s and 0.19 s). Every kit MOSFET carries a body resistor
network with three inner nodes (rbodymod = 1 in every model card), so the
tree's 72 devices grow that run's matrix from 497 to 812 equations. KLU in
place of Sparse was slower (6.9 s against 5.3 s for the same run), and giving
each bit its own net changed little (4.9 s). No smaller tree selects 32
taps, so the cost stays, and the bench times of section 7.8 include it.

7.3 Ring periods in the trim bench
----------------------------------

A transient of the string, the core and the signal ring together, with the
ring bench's tolerances, took 21 s for five periods at 200 meV and 0 C, and
the trim needs 12 to 15 such runs, about four times its budget of one CPU
minute on the slower machine. The trim bench therefore reads I_OUT at the
operating point of the string and the core, loaded by the signal ring's bias
network, and runs the signal ring alone on a bench current of that value.
On the typical corner the two ways gave 36.5496 ms and 36.551 ms (0.004%)
for the same 99.72 pA. Each ring run starts from its power-up state and lasts
1.95 periods, which holds one whole period between falling edges and one
between rising edges, so a spread between the two shows an extra edge or a
ring that has not settled. With chgtol=1e-17 the two periods differed by up
to 0.17% at 70 C, so the bench keeps chgtol=1e-18, where they agree within
0.04%. A run of the trim bench takes 25 s at tt (30 samples took 12 CPU
minutes).

7.4 Forced ring nodes in the operating point
--------------------------------------------

A deck that held the string, the core and the ring with .ic on the ring's
nodes read I_OUT = 1.28 mA at its operating point, against 99.7 pA without
the .ic, because ngspice applies .ic to a standalone operating point as well.
The trim bench's core decks carry no .ic, and only its ring decks start the
rings from their power-up state.

7.5 Noise check of the string behind the tree
---------------------------------------------

The string bench compares the noise at VG1 with the thermal noise of the
divider's Thevenin resistance. Behind the tree the ratio read 1.50, because
VG1 now also sees five closed switches in series. The expected density now
comes from the output resistance that ngspice's transfer-function analysis
gives at VG1, and the ratio reads 0.99 at tt and ff_hot and 0.94 at ss_cold,
where the switches run near threshold.

7.6 DC iterations of the block runs
-----------------------------------

With the trim tree in the string, the model bench's block run on the
schematic core (`signoff sim signoff/tally.toml model --corner tt
--schematic`, and `make model-history`) failed at 200 meV and 0 C: gmin
stepping and source stepping failed, and ngspice's transient fallback gave
I_OUT = 148 nA where 99.7 pA is right. The same run on the extracted core
passed. With the DC iteration limit raised from 100 to 1000 (itl1), the
point converges to 99.7 pA and every other block value stays within about
1e-7. The model bench's block deck and the trim bench's core deck now set
itl1=1000. A run whose operating point falls back to a transient run was
meant to fail with that reason in every command bench, because under
mismatch the fallback can land in a wrong state. The check missed ngspice
45's own wording until section 9.6.

7.7 Simulator flip in the system bench
--------------------------------------

In the first whole CI run with the trim tree, the system bench stopped at
ff_hot: FWIN at 70 C fell from 1.98 V to 0.10 V for one time point of
1.3 ns at 13.257 ms and rose again, and the edge check of section 6.2 caught
it as an extra edge. The window ring does not touch the string, but the
larger matrix changed the step sequence of the whole run. The system bench
now sets chgtol=1e-17 in place of 1e-16. At the three corners it then gave
the same counts as before (96 and 227 at tt, 93 and 221 at ss_cold, 98 and
232 at ff_hot) with no short pulse, and took 6.6 to 11.1 minutes a process
with all six running at once (`signoff sim signoff/tally.toml system
--corner tt,ss_cold,ff_hot`). The startup and power benches passed at every
corner with chgtol=1e-16 and keep it.

7.8 Bench times of the whole CI run
-----------------------------------

One `bash .ci/run` on a clean clone of the final sources, with CI=true, an
empty HOME and nothing else running, took 17 min 34 s (1054 s) for `make
test` on 8 cores, against the aim of 30 minutes. The unit tests (385) took
97 s, the spec check of `signoff run signoff/tally.toml` 903 s, its four
planted faults 38 s, and `signoff run signoff/tl_core.toml` under 15 s.
`make test` used 7096 s of user and 86 s of system CPU time (120 CPU
minutes, against 77 before the trim). The table gives each bench run's wall
time from the run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - 715 s
     - 848 s
     - 745 s
   * - flow (no corners)
     - 487 s
     -
     -
   * - startup
     - 357 s
     - 397 s
     - 406 s
   * - power (tt only)
     - 247 s
     -
     -
   * - model
     - 221 s
     - 180 s
     - 230 s
   * - chatter
     - 99 s
     - 89 s
     - 129 s
   * - ring
     - 92 s
     - 77 s
     - 103 s
   * - trim
     - 29 s
     - 19 s
     - 26 s
   * - trim (30 mismatch samples at tt, all runs)
     - 827 s
     -
     -
   * - ring_edges (30 mismatch samples at tt, all runs)
     - 354 s
     -
     -
   * - logic (no corners)
     - 36 s
     -
     -
   * - arrhenius, step, string
     - 2 to 4 s
     - 2 to 4 s
     - 2 to 4 s

The system, startup, power and model benches took 1.4 to 1.9 times as long
as before the trim (sections 6.5, 7.2 and 7.7). The longest run, the system
bench's 0 C transient at ss_cold, took 848 s, just under half of signoff's
30-minute limit. On the slower machine, which took 2.4 times as long for the
system bench before, it would take about 34 minutes, past that limit, and
the whole of `make test` about 36 minutes (its CPU time on 8 cores) to 42
minutes (its wall time here scaled). Neither figure was measured on that
machine, and the aim stands in signoff/pending. The trim bench took 19 to
34 s a run beside the rest of the sign-off and 24 s alone at tt, about one
CPU minute on the slower machine.

8. Retention domain and logic repairs
=====================================

8.1 Isolation cells in the system bench
---------------------------------------

The isolation front end holds 13 PDK cells with 184 MOSFETs. Placed on
transistors in the system bench with ISO low, they made a 3 ms piece of the
0 C transient at tt 1.64 times slower (the 0 C deck of
`signoff sim signoff/tally.toml system --corner tt`, cut to 3 ms and run
alone in ngspice with and without the cells) (29.1 s of analysis against 17.8 s,
with the same 46,000 iterations). The device load time grew from 10.3 s to
16.6 s, because device bypass does not skip the cells' MOSFETs under the
bench's current tolerance of 1e-14 A, and the matrix factor time from 4.3 s
to 7.1 s. The eight cells on SEL and TRIM alone cost 1.43 times. The system
bench's longest run (795 s in the last CI run) would then pass half of signoff's 30-minute
limit, so the bench drives the string and the logic from its sources
directly, with the latches' function (transparent while ISO is low) left
out, and the retention bench holds the cells on transistors. The omission
stands in signoff/pending.

8.2 Device threads of the command benches
-----------------------------------------

Outside signoff, ngspice starts two device threads unless num_threads is set
before the deck loads, whatever OMP_NUM_THREADS says (a 0.8 ms piece of the
same tt system deck, run alone in ngspice outside signoff, took 9.4 s of CPU time in 5.9 s with two threads and 5.6 s in
5.8 s with one, with identical waveforms). Under signoff every run reads the
configuration's start-up file through SPICE_USERINIT_DIR, which sets one
thread, the compatibility mode and the compiled model. A start-up file
written into each run folder was tried. It replaced signoff's own, so the
trim bench at tt (`signoff sim signoff/tally.toml trim --corner tt`) ran without signoff's settings and its figures moved (count
2742 to 2741, trimmed error 0.033% to 0.030%), and the model's unit tests
lost the compiled model. It was removed. The retention bench's decks set one
thread themselves, so that they also run on one outside signoff.

8.3 Isolation cells in the stock flow
-------------------------------------

The platform lists lpflow_inputiso1p_1 and lpflow_inputisolatch_1 as cells
not to use, which keeps synthesis and the resizer from choosing them but
leaves the instanced cells in place. A clock on the ISO port, which STA
needs so that the latches are not reported unclocked, made the flow clone
the ISO inverter once per latch and build a clock tree on the reset of the
logic, and set_sense -stop_propagation did not stop the tree. The clock is
now defined on the latches' SLEEP_B pins, in its own asynchronous group, and
clock tree synthesis is limited to FSIG and FWIN, so one sky130_fd_sc_hd__inv_1
drives all eleven enables. The flow bench counts the placed isolation cells,
with the inverter counted only when it alone drives every enable.

8.4 Planted fault of the retention bench
----------------------------------------

The fault that drops the isolation of RST_N ties the reset cell's SLEEP to
VSS, so that the cell passes the pin straight through. Wiring the logic's
RST_N to the pin itself would need an element between two nets in the
subcircuit. With the fault the logic resets as the controller's supply falls and
restarts as it returns, so its first strobe after the off time comes 26, 26
and 25 FWIN cycles late at tt, ss_cold and ff_hot, with the same count but an
ACC that has lost the windows before the off time. The reset cell draws
1.19 uA at tt while its pin sits at mid-rail (whole CI run, fault stage).

8.5 The PDK's Verilog cell models
---------------------------------

The cell models in sky130_fd_sc_hd.v describe the latch and the other
sequential cells with user-defined primitives. Icarus compiles the whole
file with -DFUNCTIONAL -DUNIT_DELAY=#1 in about 0.2 s, and in a short
directed run the three isolation cells behaved as their datasheets state
(the latch holds while SLEEP_B is low, inputiso1p gives A or SLEEP).
Verilator 5.046 also builds a model of the three cells from the same files,
which was not simulated. The co-simulation library holds the counting logic
alone, because the isolation cells sit on transistors wherever the logic
meets a transistor bench, so its bridge kept its seven inputs.

8.6 Logic repairs and the bench on the earlier logic
----------------------------------------------------

The logic bench now drives tally_digital with the PDK's cell models and
predicts every window exactly: its start, zero windows before the signal
domain is ready, saturated counts, ACC and ACC_OVF. FSIG jitter is 20% of
each half period (0.2% before), and FWIN keeps 0.2%. At a ratio of 32 both
clocks run without jitter, so that each 4096-cycle window holds exactly
2^17 edges. The bench and the reset test took 34 s in Icarus, against 27.5 s
before.

Run once outside CI on the counting logic as it stood before the repairs
(`python3 benches/logic/run.py --rtl` with that file), the bench reported
1618 checks and 375 failures, with no unknown output. Part of them came from
the old first window, which started one FWIN edge earlier, so the cases
below were read at the old logic's own window edges. At a ratio of 32 COUNT
read 0, ACC 0 and ACC_OVF stayed clear at every power; at 40 COUNT read about
32,740 to 32,810 and at 50 about 73,700 to 73,790, with ACC adding the
wrapped count and ACC_OVF clear. With FSIG held low or high from the reset
no strobe came (0 of 4), and a signal domain that became ready near a zero
window's edge gave none of the two strobes due. WLEN bits skewed around a
sampling edge two cycles before a window edge gave a 4096-cycle window for a
change from 01 to 10 and a 64-cycle window for 10 to 01, neither selected.
NPOW changed one or two edges after the release was taken by both versions,
and the datasheet now states the hold of three FWIN cycles. Seven altered
copies of the repaired logic were each caught by the cases aimed at them.

The first window now starts at the sixth FWIN edge after the release
instead of the fifth, because WLEN must read the same on two cycles first.
The system bench's first window therefore meets the FSIG edges at another
phase, and a count holds whole edges only: at ff_hot its 0 C count is 99
where it was 98, and the ratio of row 5 2.343 where it was 2.367 (whole CI
run). tt and ss_cold kept 96 and 227, and 93 and 221.

The reset test adds two lanes that power up with ISO high, every input and
flip-flop unknown and both rings running, then lower ISO and pulse RST_N.
Icarus has no random power-up state, so the unknown state stands for it:
73,891 unknown output bits a lane before the pulse and none after it.

8.7 Bench times of the whole CI run
-----------------------------------

One `bash .ci/run` on a clean clone of the sources with the retention domain
and the logic repairs, with CI=true, an empty HOME and nothing else running,
took 16 min 50 s (1010 s) for `make test` on 8 cores. The unit tests (441)
took 81 s, the spec check of `signoff run signoff/tally.toml` 833 s, its five
planted faults 79 s, and `signoff run signoff/tl_core.toml` under 5 s.
`make test` used 6779 s of user and 83 s of system CPU time (114 CPU
minutes). The table gives each bench run's wall time from the run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - 642 s
     - 795 s
     - 685 s
   * - flow (no corners)
     - 468 s
     -
     -
   * - startup
     - 303 s
     - 369 s
     - 380 s
   * - power (tt only)
     - 194 s
     -
     -
   * - model
     - 188 s
     - 160 s
     - 213 s
   * - chatter
     - 106 s
     - 77 s
     - 111 s
   * - ring
     - 77 s
     - 69 s
     - 91 s
   * - retention (two processes)
     - 34 s
     - 33 s
     - 30 s
   * - trim
     - 24 s
     - 16 s
     - 21 s
   * - trim (30 mismatch samples at tt, all runs)
     - 860 s
     -
     -
   * - ring_edges (30 mismatch samples at tt, all runs)
     - 327 s
     -
     -
   * - logic (no corners)
     - 51 s
     -
     -
   * - arrhenius, step, string
     - 2 to 5 s
     - 2 to 5 s
     - 2 to 5 s

The retention bench adds 98 s of bench time, and the fault stage of all
five faults took 79 s. The whole run took 1010 s against 1054 s in the last
whole run before these changes. The longest run, the system bench's 0 C
transient at ss_cold, took 795 s, under half of signoff's 30-minute limit. On the slower machine, which
took 2.4 times as long for the system bench before, it would take about
32 minutes, past that limit, and the whole of `make test` about 34 minutes
(its CPU time on 8 cores) to 40 minutes (its wall time here scaled). Neither
figure was measured on that machine, and the aim stands in signoff/pending.

Three more whole CI runs of the same circuit, after changes to the records
and one to how the retention bench reads its deck, took 977 s, 1075 s and
1173 s for `make test`, and the system bench at ss_cold took 744 s, 817 s
and 916 s. The last is past half of signoff's 30-minute limit, with the same
figures in every row, so the time of that bench moves by about a fifth from
run to run on this machine and its margin is gone. The aim stands in
signoff/pending.

9. Current-limited ring sense stage
===================================

9.1 Limit lines and power
-------------------------

Each sense inverter's pull-down runs through an nfet of W/L = 4.5 on the
ring's limit port LIM. The signal ring's LIM is the core's reference line
(MC's 20 squares at 500 nA), so its limit is about 112 nA and it adds no
bias leg. The window ring's LIM comes from ring_limit, a copy of IWIN (5 nA)
into a master of W/L = 0.21, so that a missing I_REF leaves the window ring
alone. That master is scaled 21:1 below the limits.

With the limit alone (`signoff sim signoff/tally.toml ring --corner tt` and
`signoff sim signoff/tally.toml power --corner tt`), one ring drew 98 nA at
5 nA bias and 312 nA at 72 nA, against 0.85 and 1.06 uA before, and the IP
drew 2.85 uW in row 6's conditions, against 5.58 uW. Two drive stages were
tried in a deck of one ring at tt, 27 C, run alone in ngspice. A drive
inverter starved from LIM as well cut the drive share from 26 nA to 6.5 nA
at 72 nA, but put f/I at 72 nA 1.4% below its value at 5 nA and moved K by
-0.30% from 0 to 70 C, so it was dropped. A drive inverter of L = 0.5 lost
its edges at 72 nA and drew 4.1 uA. The drive inverter stays at minimum
size and unstarved.

9.2 Temperature drift of K
--------------------------

With the limit alone, K at 5 nA moved by -0.26% from 0 to 70 C at tt,
-0.14% at ss_cold and -0.37% at ff_hot (ring bench at each corner), past
the 0.2% goal. The earlier, unlimited stage gave -0.12% at tt in a deck of
one ring at 5 nA, 0 and 70 C, run alone in ngspice. Two terms set the drift.
The limited stage trips where the sense pfet's current passes the limit, at
1.00 V on N at 0 C and 1.16 V at 70 C (0.75 and 0.78 V for the unlimited
inverter). The falling ramp also starts with a step, 40 mV at 0 C and 30 mV
at 70 C, because the nfet leg's cascode holds channel charge while its
switch is off (its gate at NC, its source and drain at VSS) and gives it
back to N when the switch closes, and NC falls with temperature.

The following changes were tried in the same deck at tt, each alone: limits
of W = 4.5, 18 and 90 (-0.35%, -0.23% and -0.18%), a sense pfet of L = 1 or
L = 0.5 (-0.31% and -0.32%), a drive pfet of W = 1 (-0.24%), and pull-up
legs 1.5% wider (-0.29%). The cascode's channel charge was the lever that
worked: W = 1, L = 0.25 gave +0.30%, W = 2, L = 0.5 gave +0.16%, W = 3,
L = 0.75 gave -0.02% and W = 4, L = 0.5 gave +0.03%. The cascodes of the
nfet legs and of their master are now W = 4, L = 0.5. The ring bench then
gave K drifts of +0.03% (tt), +0.15% (ss_cold) and -0.07% (ff_hot), and
f/I deviations of 1.10%, 0.96% and 1.17%.

9.3 Ring edges under mismatch
-----------------------------

With the new stage every one of the 30 mismatch samples of the ring_edges
bench gave the same figures (no wrong edge in 6 cycles), and signoff would
not judge the row, because nothing it printed showed that mismatch acts.
The bench now prints each sample's f/I at 30 and 100 pA beside the counts:
0.243 to 0.295 kHz/nA at 30 pA (sigma 0.012) over the 30 samples at tt
(`signoff sim signoff/tally.toml ring_edges --corner tt`), with no wrong
edge.

9.4 I_REF missing
-----------------

The crossings case iref_missing runs the analog top with I_REF at 500 nA
and with the pin open (only the source's 10 Gohm left). At tt
(`signoff sim crossings/tally.toml iref_missing --corner tt`), FWIN was
1390.9 Hz with I_REF and 1391.6 Hz without (+0.05%), and the supply current
fell from 1.207 uA to 0.098 uA, because the core and the signal ring stop.

9.5 Trim under mismatch
-----------------------

With the limited stage and the cascodes of section 9.2, the trim bench over
30 mismatch samples at tt (`signoff sim -j 8 signoff/tally.toml trim
--corner tt`) missed two rows of the project's own: the worst trimmed error
was 0.637% (two samples over 0.5%) and its sigma/mean 0.273% (at most
0.25%), against 0.28% and 0.111% with the unlimited stage. The limited
stage's trip level moves by about 160 mV from 0 to 70 C, so any mismatch
between a stage's pull-up leg and its pull-down leg (through XMPN, XMND and
XMN) moves that ring's K over temperature, and the two rings move apart in
each sample. The trim, an offset trim at one temperature, cannot see a
slope. Three attempts were recorded, each on the same 30 samples.

- A sense pfet of L = 1 (trip moving about 120 mV): worst 0.652%,
  sigma/mean 0.241%.
- A sense pfet of L = 2: two samples lost an edge at 97 pA and 0 C.
- Every mirror device but the bias diode at four times the area: the signal
  ring's first trim run at 214 pA held only one whole period, because the
  larger gate load on the core's output slows the ring's start.
- The nfet master and legs alone at four times the area (W = 8, L = 4):
  worst 0.440%, sigma/mean 0.205%, both met. This one was kept.

With it the ring bench gives K drifts of +0.04% (tt), +0.16% (ss_cold) and
-0.07% (ff_hot), f/I deviations of 0.68%, 0.54% and 0.75%, the ring_edges
bench no wrong edge in 30 samples, and the startup bench 0.49 window at
ss_cold. The trim's design constant g0 was refitted to the typical run's
g0_run (0.92384 to 0.92652). In one sample the later ring runs of the trim
bench, 1.95 periods long with 8% to spare on the capacitance from the first
run, held only one whole period at 90 nA and 70 C, so they now run 2.2
periods.

9.6 Operating points of the block runs
--------------------------------------

The check for ngspice's transient-operating-point fallback matched only
"Transient op started" at the start of a line, while ngspice 45 prints
"Note: Transient op started", so a fallback passed unseen. The check now
takes the note's prefix, names the deck and the warning before it, and a
unit test reads a real ngspice 45 log of that case
(tests/cases/ngspice_transient_op.log). The core's DC points of the model
and trim benches now start from a .nodeset of the typical core's nodes at
25 C, with the gate of each pfet given below VDD and the tail nodes
following the setting.

Three steps were needed. With the guess and the default reltol, Newton
converged without stepping but stopped up to 0.2% from the solution, which
moved the trim at tt from 0.068% to 0.216% and put 7 of 30 trim samples over
0.5%, so the core decks set reltol=1e-6. With reltol at 1e-6, 1e-5 or 1e-4
the block deck's second core, which carries the leakage floor at
femtoamperes, failed source stepping at 0 and 25 C, so the floor moved to a
deck of its own with the default tolerances (the block runs also fell from
7 s to 3 s). The trim bench read each ring's bias from a DC point of the
free-running ring, which is metastable; in one sample every stepping failed
and the fallback gave NB = 0.315 V where 0.374 V is right. The bias is now
read at the held initial point of a short transient.

With these changes, on the ring of section 9.1, `signoff sim -j 3
signoff/tally.toml model --corner tt --samples 30` (signoff's default seeds,
sample N on seed N) completed the nominal run and all 30 samples in 40 min
with no fallback, no failed stepping and no gmin stepping in any block deck,
and `signoff sim -j 1 signoff/tally.toml trim --corner tt --samples 30` ran
every sample without a fallback, sample 25 included. The run on the final
ring is given in section 9.8. The fallback of the review (2 of 30 model
samples failing the DC point at 0 C) did not recur on the ring of section
9.1 before these changes either, so the run could not show it, only the
missed check.

9.7 The model out of sample
---------------------------

The model bench's single file was split by step (model_blocks, model_fit,
model_transistor and model_run, with model.py as the bench) with unchanged
deck text and figures. Two rows judge points that neither the fit nor the
block runs use: the 64-cycle counts at 10, 40 and 60 C at 100 meV, from
short transistor runs of the same bench, and the model's K(T) I against
the signal ring alone at 40 nA and 40 C. The check runs last 2.8 periods of
K(T) I from the ring runs. A first length of 3.2 periods from the ring
capacitance gave 2.95 real periods at ss_cold and 3.8 at ff_hot. The check
runs add about 44 s a corner to the model bench.

9.8 Model bench under mismatch on the final ring
------------------------------------------------

`signoff sim -j 8 signoff/tally.toml model --corner tt --samples 30`, on the
final ring and with signoff's default seeds, completed the nominal run and
all 30 samples in 13 min 4 s, with no operating point falling back to a
transient run in any log and every model row met in the nominal run. Across
the samples the model's absolute counts differed from the sample's
transistors by -8.7% to +7.3% at 0 C, 100 meV, because the model gives both
rings one K(T), fitted from one ring, while in each sample the two rings'
K differ by a few percent. No row judges the model per sample, and the
model with a K of each ring stands in signoff/pending.

9.9 Bench times of the whole CI run
-----------------------------------

One `bash .ci/run` on a clean clone of the sources with the limited sense
stage, with CI=true, an empty HOME and nothing else running, took 28 min
36 s (1716 s) for `make test` on 8 cores. The unit tests (496) took 100 s,
the spec check of `signoff run signoff/tally.toml` 1396 s, its six planted
faults 204 s, and `signoff run signoff/tl_core.toml` under 10 s. `make test`
used 10,442 s of user and 112 s of system CPU time (176 CPU minutes). The
table gives each bench run's wall time from the run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - 1036 s
     - 1030 s
     - 1385 s
   * - startup
     - 601 s
     - 486 s
     - 646 s
   * - flow (no corners)
     - 548 s
     -
     -
   * - model
     - 283 s
     - 283 s
     - 314 s
   * - power
     - 284 s
     - 202 s
     - 281 s
   * - ring
     - 132 s
     - 119 s
     - 155 s
   * - chatter
     - 127 s
     - 112 s
     - 137 s
   * - retention (two processes)
     - 30 s
     - 28 s
     - 28 s
   * - trim
     - 29 s
     - 22 s
     - 25 s
   * - trim (30 mismatch samples at tt, all runs)
     - 953 s
     -
     -
   * - ring_edges (30 mismatch samples at tt, all runs)
     - 402 s
     -
     -
   * - logic (no corners)
     - 56 s
     -
     -
   * - arrhenius, step, string
     - 2 to 6 s
     - 2 to 5 s
     - 2 to 3 s

The limited sense stage made every whole-circuit bench slower. On a 6 ms
piece of the system bench's 70 C deck at ff_hot, run alone in ngspice, the
new ring took 87,057 time points and 137 s against 34,630 and 79 s for the
unlimited ring (43,336 and 88 s against 31,885 and 70 s at tt). Near its
trip the limited sense output moves slowly for microseconds before the
drive inverter switches and C_F completes the edge, and the step control
follows it. The longest run, the system bench's 70 C transient at ff_hot,
took 1385 s, past half of signoff's 30-minute limit, and the power bench
now runs at every corner for its printed row. A drive inverter whose
pull-down is limited from LIM at four times the sense limit cut the same
piece to 67,505 time points and 107 s (the drive limited at the sense limit
itself took 149 s). In the ring bench (`signoff sim signoff/tally.toml ring
--corner tt` and `--corner ff_hot` on a copy so altered) it kept f/I within
0.88% and 0.76% and K's drift at +0.02% and -0.07%, and cut the drive
inverters' share at ff_hot from 91 and 188 nA to 12 and 22 nA at 5 and
72 nA, while the buffer's rose from 0.5 and 3.8 nA to 1.6 and 21 nA. It was
not carried into this change, because its trim, edge and whole-circuit runs
were not made, and the aim stands in signoff/pending.

10. Trim bench's window reference
=================================

10.1 Window current at the pin
------------------------------

The trim bench fed the window ring from an ideal 5 nA sink with 10 Gohm
across the pin, so 5.065 to 5.117 nA flowed at the pin over the corners and
0 to 70 C (I_WIN of the model from the model bench's window runs, which use
the same source; tally datasheet, section 9), and the window ring ran about
1.3% to 2.3% fast. g0 (0.92652) was fitted on those counts and carried the
offset. The specification's rows are ratios of counts and do not see it.
The bench now sets the sink's ideal part at each temperature from the pin
voltage of the held initial point (two passes), prints the pin current
beside the count and fails if it is off 5 nA by more than 0.01%. With
g0 unchanged it then set codes 19, 17 and 21 at tt, ss_cold and ff_hot,
where the datasheet gave 18, 17 and 19, and the trimmed error at ff_hot was
0.57%, over the 0.5% row (`signoff sim -j 3 signoff/tally.toml trim
--corner tt,ss_cold,ff_hot --samples 0`). g0 was refitted to that run's
g0_run at tt, 0.95550, and the slope ratio to 1.0003. The trimmed error was
then 0.05%, 0.13% and 0.20% (codes 17, 16 and 19), and over 30 samples at tt
at most 0.42% with sigma/mean 0.195% (`signoff sim -j 8 signoff/tally.toml
trim --corner tt,ss_cold,ff_hot`), on mismatch draws that the two rings
shared (section 12.1).

10.2 Bench times of the whole CI run on a 2.0 GHz machine
---------------------------------------------------------

Two `bash .ci/run` on clean clones of the sources of section 10.1, with
CI=true, an empty HOME and nothing else running, were made on a machine of
the same kind whose cores run at 2.0 GHz. In both the system bench did not
finish within signoff's 30-minute limit at one or two corners, so the five
rows that it feeds (count_ratio, count_cold, their typical rows and
acc_first_window) gave no value there, signoff/tally.toml ended in SIGNOFF
FAIL and make stopped before `signoff run signoff/tl_core.toml`. Every other
row, the three trim rows among them with the figures of section 10.1, was
met, and the six planted faults were caught (the reversed trim bits at
2.67% at tt). No file that the system bench reads was changed since
section 9.9.

- The first run: `make test` took 3248 s and 16,520 s of CPU time (275
  minutes, against 176 in section 9.9); the system bench stopped at tt and
  took 1631 s at ss_cold and 1707 s at ff_hot.
- The last run, with ../shared beside the clone so that the lock was also
  compared (met): `make test` took 2449 s and 13,911 s of CPU time (232
  minutes). The unit tests (513) took 160 s, the spec check 1973 s and the
  faults 299 s. The system bench stopped at tt and ff_hot and took 1793 s at
  ss_cold.

The table gives each bench run's wall time in the last run, from the run
folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - stopped at 30 minutes
     - 1793 s
     - stopped at 30 minutes
   * - startup
     - 1164 s
     - 955 s
     - 1146 s
   * - flow (no corners)
     - 793 s
     -
     -
   * - power
     - 658 s
     - 308 s
     - 448 s
   * - model
     - 477 s
     - 475 s
     - 526 s
   * - ring
     - 224 s
     - 192 s
     - 258 s
   * - chatter
     - 162 s
     - 127 s
     - 184 s
   * - retention (two processes)
     - 51 s
     - 48 s
     - 47 s
   * - trim
     - 31 s
     - 27 s
     - 32 s
   * - trim, all runs (three corners and 30 samples at tt)
     - 1189 s
     -
     -
   * - ring_edges, all runs (30 samples at tt, 0 C)
     - 508 s
     -
     -
   * - logic (no corners)
     - 101 s
     -
     -
   * - arrhenius, step, string
     - 4 to 5 s
     - 3 to 8 s
     - 3 to 7 s

11. Time of the system bench
============================

11.1 Time steps of the system deck
----------------------------------

On the 2.0 GHz machine of section 10.2 the system bench passed signoff's
30-minute limit. The first 4 ms of its 70 C deck, cut from the run folder of
`signoff sim signoff/tally.toml system --corner tt` and run alone in
ngspice, took 110 s for 30,050 time points, a third of them rejected by the
truncation error. Device load took 62% of the time and the matrix factor
21%. At ff_hot the same piece with KLU took 55,955 time points, because each edge of
D that follows a falling sense output (which falls at the limited current)
took 180 to 300 steps of under 1 ns, against about 30 at tt. Co-simulation
sets trtol to 1 whatever the deck gives (ngspice prints "Reducing trtol to 1
for xspice 'A' devices"), so trtol=2 changed nothing, and itl4=30 changed
nothing either, so no time point was cut for want of convergence.

Three changes, each measured on the same pieces, were carried into the bench:

- KLU in place of Sparse: 82 s at tt with the ring edges within 1.1 us.
  Section 7.2 found KLU slower on a short ring run.
- COUNT, ACC, ACC_HIGH and ACC_OVF are read from ngspice's event record (`eprvcd`)
  at the first COUNT_VALID strobe, in place of 32 output bridges and three
  sums that were evaluated at every iteration: 68.6 s, with the same time
  points and edges.
- chgtol=1e-16 in place of 1e-17 (section 7.7): 55 s at tt, with 19,972
  time points, and at ff_hot 25,788 time points against 55,955. It moved
  the edges by up to 6.3 us in 4 ms at tt (0.33% on the last signal-ring
  period) and 1.4 us at ff_hot, while chgtol=1e-18 moved them by 2.1 us
  against 1e-17.

Backward Euler stays: Gear's second order took 135,376 time points at
ff_hot. A drive inverter limited from LIM (W = 9, L = 0.5, about four times
the sense limit) took more time points at tt and ff_hot (32,147 and 63,506
against 29,625 and 55,955) and was left out.

The whole bench at three corners with the first two changes
(`signoff sim -j 8 signoff/tally.toml system --corner tt,ss_cold,ff_hot`,
six processes side by side) took 1117, 1112 and 1637 s at tt, ss_cold and
ff_hot, and with all three 985, 1018 and 1119 s. Both gave 96 and 226
counts at tt, 93 and 220 at ss_cold and 99 and 231 at ff_hot, as before,
with ACC equal to COUNT and no short pulse. Before the changes the bench at
tt alone took 1417 s with the same counts.

KLU on the startup bench cut the first 8 ms of its deck at tt from 40.7 s
to 33.6 s, and the whole bench at three corners
(`signoff sim -j 8 signoff/tally.toml startup --corner tt,ss_cold,ff_hot`)
took 624, 487 and 636 s. It moved the FWIN frequency at tt from 1397.3 to
1401.2 Hz against the last whole CI run, a change from the solver alone.
It was not carried in, because it would change the
datasheet's FWIN figures to save a fifth of a bench that finishes inside
signoff's limit.

11.2 Bench times of the whole CI run on a 2.0 GHz machine
---------------------------------------------------------

One `bash .ci/run` on a clean clone of the sources of section 11.1, with
CI=true, an empty HOME, ../shared beside the clone and nothing else running,
on the 2.0 GHz machine of section 10.2, exited 0. Both configurations ended
in SIGNOFF PASS, with every row of signoff/tally.toml met (36 of 36), the
six planted faults caught and the lock met. `make test` took 2516 s and
15,119 s of CPU time (252 minutes). The unit tests (547) took 156 s, the
spec check 1882 s and the faults 449 s. The longest run, the system bench
at ff_hot, took 1300 s, past half of signoff's 30-minute limit, and the
startup bench took up to 1053 s, so the aim stands in signoff/pending. The
table gives each bench run's wall time from the run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - 1108 s
     - 1196 s
     - 1300 s
   * - startup
     - 1053 s
     - 804 s
     - 1040 s
   * - flow (no corners)
     - 886 s
     -
     -
   * - power
     - 638 s
     - 339 s
     - 529 s
   * - model
     - 511 s
     - 345 s
     - 396 s
   * - ring
     - 182 s
     - 146 s
     - 189 s
   * - chatter
     - 178 s
     - 157 s
     - 214 s
   * - retention (two processes)
     - 66 s
     - 72 s
     - 62 s
   * - trim
     - 34 s
     - 29 s
     - 33 s
   * - trim, all runs (three corners and 30 samples at tt)
     - 1332 s
     -
     -
   * - ring_edges, all runs (30 samples at tt, 0 C)
     - 592 s
     -
     -
   * - logic (no corners)
     - 85 s
     -
     -
   * - arrhenius, step, string
     - 3 to 6 s
     - 3 to 6 s
     - 3 to 6 s

12. Mismatch draws of the trim bench
====================================

12.1 Each ring draws its own mismatch
-------------------------------------

The trim bench runs the string and core, the signal ring and the window ring
in three decks, and each deck of a sample includes the same header with the
same seed. The kit's MOSFETs draw their threshold mismatch as the deck
places them, so the window ring (after ring_limit's two devices) took much
the same stretch of draws as the signal ring (after the reference line's
four): in ngspice listings of both decks of sample 1 at tt, six of the
window ring's devices carried exactly the threshold draw of the signal
deck's device of the same type at the same place. The trim cannot remove
the part of the two rings' K ratio that does not follow 1/kT, and the
shared draws made that part smaller.

The signal ring's deck now draws first. The window ring's deck first places
the signal deck's reference line and ring, and the core's deck both rings'
blocks, all with every pin on ground, so that the three take disjoint
stretches of the sequence, as three blocks of one part do. In the listings
of sample 1 the copies carry exactly the earlier decks' draws, in order, and
no device of one deck carries a draw of another's; tests/test_trim.py holds
the order of the decks' blocks. In the nominal run at ss_cold, against the
bench before the change, the copies moved I_OUT by at most 10 ppm and the
ring periods by at most 10 ppm, but the first signal run at T0, 2.5 periods
from power-up, moved by 0.034%, which moved that corner's error from 0.13%
to 0.15%. A nominal run at tt took 56.6 s against 47.9 s
(`signoff sim signoff/tally.toml trim --corner tt --samples 0`, nothing
else running).

`signoff sim -j 8 signoff/tally.toml trim --corner tt,ss_cold,ff_hot` (30
samples at each corner, signoff's seeds) gives codes 17, 16 and 19 and
trimmed errors of 0.05%, 0.15% and 0.20% on the nominal parts. Over the 30
samples at tt the worst trimmed error is 0.72% (sample 20), 3 samples are
over 0.5%, and the sigma/mean of the trimmed dEa is 0.286% (0.774%
untrimmed), so the project's rows trim_error_samples and trim_mismatch are
missed and stand in signoff/pending. At ss_cold and ff_hot, which no row
judges, the worst errors are 0.92% and 0.97% and the sigma/mean 0.273% and
0.332%. The attempts of section 9.5 were judged on shared draws; no circuit
change was tried on disjoint draws.

12.2 Bench times of the whole CI run on a 2.0 GHz machine
---------------------------------------------------------

One `bash .ci/run` on a clean clone of the sources of section 12.1, with
CI=true, an empty HOME, ../shared beside the clone and nothing else running,
on the 2.0 GHz machine of section 10.2, exited 0. signoff/tally.toml ended
in SIGNOFF OPEN: 34 of its 36 rows were met, and trim_error_samples (0.72%)
and trim_mismatch (0.286%) were missed and listed in signoff/pending, with
the six planted faults caught and the lock met. signoff/tl_core.toml ended
in SIGNOFF PASS. Every figure of the trim bench equals that of the run of
section 12.1, and every other row's worst figure and range equal, to the
README's digits, those that the README gives from the run of section 11.2.
`make test` took 2695 s and 16,814 s of CPU time (280 minutes). The unit
tests (551) took 168 s, the spec check 2080 s and the faults 420 s. The
longest run, the system bench at ff_hot, took 1388 s, and the startup
bench and the flow took up to 1054 s and 983 s, past half of signoff's
30-minute limit, so that aim stands in signoff/pending. The trim bench's
runs took 2314 s in all (1332 s in section 11.2's table, 55 s against 34 s
for the nominal run at tt), while the whole run's CPU time grew by 1.5%
against the last run of section 11.2 (276 minutes). The table gives each
bench run's wall time from the run folders.

Two more runs were made on the commit that records this section, in which
no file that a bench reads changed. The first exited 2: the system bench at
ff_hot did not finish within signoff's 30-minute limit, so count_ratio,
count_cold and acc_first_window had no value there and signoff/tally.toml
ended in SIGNOFF FAIL. The machine ran about a third slower throughout: the
system bench took 1672 s at tt and 1743 s at ss_cold, the startup bench up
to 1558 s, the unit tests 209 s, and `make test` 3031 s and 306 CPU minutes.
The second, started at once after it, exited 0 with the verdicts above and
every trim figure of section 12.1: `make test` took 2474 s and 259 CPU
minutes, the system bench 1174, 1200 and 1296 s, the startup bench up to
1026 s and the flow 848 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system (two processes)
     - 1170 s
     - 1181 s
     - 1388 s
   * - startup
     - 1054 s
     - 908 s
     - 1024 s
   * - flow (no corners)
     - 983 s
     -
     -
   * - power
     - 671 s
     - 385 s
     - 605 s
   * - model
     - 488 s
     - 337 s
     - 386 s
   * - ring
     - 219 s
     - 181 s
     - 238 s
   * - chatter
     - 172 s
     - 135 s
     - 239 s
   * - retention (two processes)
     - 103 s
     - 97 s
     - 86 s
   * - trim
     - 55 s
     - 39 s
     - 55 s
   * - trim, all runs (three corners and 30 samples at tt)
     - 2314 s
     -
     -
   * - ring_edges, all runs (30 samples at tt, 0 C)
     - 719 s
     -
     -
   * - logic (no corners)
     - 74 s
     -
     -
   * - arrhenius, step, string
     - 3 to 7 s
     - 4 to 6 s
     - 3 to 9 s
