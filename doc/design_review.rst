===========================
tally design review record
===========================

1. Scope
========

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the plan and the locked limits. They worked concrete
cases by hand from the kit's model cards and reported only faults they could
show. A second reading of the plan and the specification added cases C1 to C3.
Each finding is kept below with its fix and the run that covers it.

2. Findings
===========

The table lists every finding. Severity is the row of the specification it
blocks or degrades.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MF's gate driven straight from MB's drain leaves MB about 0.2 UT of
       drain voltage at 200 meV, ff and 70 C. I_OUT reads 1.2 to 1.7 times
       high and the fitted dEa moves by 40 meV or more.
     - blocks rows 1, 2, 3
     - MF's gate is driven from MB's drain through an nfet source follower
       biased at 100 nA from the I_REF mirror. A fixed current into SL was
       rejected because it multiplies MF's transconductance by up to 800 at
       200 meV and destroys the phase margin.
     - arrhenius bench (vds_mb_min_mv at every corner), rows 1 and 2, step row
   * - R2
     - A weak sense inverter needs an overdrive that grows with slew, which
       lowers f/I by 5% at tt and 10% at ss at 100 nA.
     - blocks row 4 at ss
     - The sense inverter is sized for drive at ss, 1.62 V, 0 C, and a minimum
       inverter drives the next stage's switches. Three inversions a stage and
       an odd number of stages.
     - ring bench (sense_delay_pct at every corner), power row
   * - R3
     - ngspice's default GMIN of 1 pS across every junction adds 1.8 pA to a
       16 pA branch at 0 C, moving dEa to about 190 meV and the ring's period
       by 3% at 30 pA.
     - degrades rows 2, 4, 5
     - gmin=1e-15 in the simulator options of every configuration. Leakage is
       budgeted at 0 C as well as at 70 C.
     - simulator options of the sign-off configuration, arrhenius and ring
       benches at ss_cold
   * - R4
     - At 200 meV and 0 C the signal ring makes about one cycle a window, so a
       start-up figure that waits for a full signal period reads over one
       window.
     - blocks the start-up row
     - Start-up is the time from the supply ramp until I_OUT stays within 5%
       of its final value, in windows. Each ring must make a full output swing
       within a 2.5-window run, else no figure.
     - startup bench at every corner
   * - R5
     - The FSIG domain leaves reset up to 1.5 windows late at 200 meV and
       0 C, so the first counts are 0 and partial but flagged valid.
     - degrades row 5, model agreement, logic bench
     - The FSIG domain's reset release is brought into the FWIN domain as a
       flag. The first window edge after it only loads the sample.
     - logic bench and reset test with resets at both clock-ratio extremes,
       system bench
   * - R6
     - A 64-bit accumulator wraps in days at 50 meV, power 4 and 70 C, so the
       drug reads younger than it is.
     - wrong result in use
     - The accumulator saturates and sets a sticky overflow bit. Its width is
       set by C2.
     - logic bench forcing ACC near full and checking saturation and the
       sticky ACC_OVF; planted fault acc_wraps
   * - R7
     - The current table took dEa at each temperature, while row 2 judges the
       slope. I_OUT at 200 meV and 0 C is near 79 pA, not 102 pA.
     - degrades count margins
     - The string steps are fitted once to the slope of a typical-corner run.
     - arrhenius bench printing dEa at all four settings, system bench
       count_cold
   * - R8
     - The logic runs in co-simulation and draws nothing from VDD, so the power
       figure leaves it out.
     - cosmetic
     - The power figure is labelled as analog blocks and buffers on
       transistors. The logic's power is estimated from the routed netlist.
     - power bench; flow bench printing logic_power_uw; tally datasheet,
       section 4
   * - C1
     - A node ramping at 120 V/s (79 pA, 0 C) crosses a sense threshold that
       supply ripple moves faster than that, so a plain inverter chain gives
       several clock edges a cycle. Transients with silent devices and a clean
       supply never show it.
     - wrong count in use, most at cold
     - FSIG and FWIN are taken from a set-reset latch set and reset by two
       different ring phases, so chatter on one phase cannot retrigger it.
     - chatter bench (ring at 79 pA, 0 C, with supply ripple)
   * - C2
     - With WLEN at 4096 cycles, 50 meV, power 4 and 70 C the count is about
       75,000 and its fourth power 3.2e19, so an 80-bit accumulator saturates
       in about 30 hours.
     - wrong result in use
     - The accumulator and its adder are to be 96 bits wide, with the fill time
       computed for every WLEN setting.
     - logic bench (96-bit saturating ACC); fill times in the tally
       datasheet, section 7
   * - C3
     - The accumulator and COUNT change on FWIN while the controller reads on
       its own clock. A read during an update can take 79 for about 262,000.
     - wrong result in use
     - COUNT_VALID is a strobe one FWIN cycle long, raised one cycle after
       the last update of a window, with COUNT, ACC and ACC_OVF
       stable while it is high. The controller synchronises it and reads
       within it.
     - logic bench (strobe timing, outputs stable while it is high)

3. Review of the drawn core, the model and the remaining logic
==============================================================

After the whole circuit worked on the schematic, the plan for the drawn core,
the Verilog-A model and the remaining logic was reviewed once more against
the built netlists and RTL. The table lists its findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Extraction renumbers MD, so the step and startup benches can no longer
       read its channel current, and the wire current at the core's pin
       carries MD's gate-drain feedthrough of the reference edge (49%
       apparent overshoot at ss_cold).
     - blocks the stability row on the extracted core
     - I_OUT is read as the channel current of the signal ring's bias diode,
       which stays on the schematic. The start-up figure averages it over
       one window-ring period, because the diode also carries a kick from
       every ring stage edge (tally design notes, section 4.1).
     - step and startup rows on the extracted core at every corner, and the
       comparison with MD's channel current in tally design notes, section 4.2
   * - R10
     - A strobe raised only after the multiplier at every power would land
       past the system bench's 80 ms transient, so row 5 would be void.
     - blocks row 5
     - At power 1 the count is added in the cycle after the window edge and
       the strobe follows at once. The multiplier runs at powers 2 and 4 only.
     - system bench at every corner (first strobe at power 1, with ACC
       equal to COUNT, row acc_first_window); logic bench checking the
       strobe 2, 19 and 53 FWIN cycles after the window edge at powers 1, 2
       and 4
   * - R11
     - The model bench, its fault and the drawn core's configuration add about
       15 minutes to CI, past its 30-minute aim.
     - CI time
     - The model's transistor figure may come from a shorter run of both
       rings. The fault that moves a model figure is aimed at a short row.
     - model bench (periods of both rings in the whole analog part over 5.5
       window-ring periods at 0 and 70 C, 1 to 1.5 minutes a corner); the
       string fault mux_200_on_tap3 aimed at row dea; bench times of the last
       whole CI run in tally design notes, section 5.5
   * - R12
     - A WLEN change mid-window closes the window at once with a count of the
       wrong length, and at power 4 terms of different window lengths and
       powers are summed in one accumulator.
     - wrong thermal history in use
     - WLEN and NPOW are latched at each window edge and the window closes on
       equality. Each term is shifted to 4096-cycle-window units. NPOW is
       taken only at the release of RST_N.
     - logic bench (WLEN 4096 to 64 at position 1000 and 64 to 4096 at
       position 10, every WLEN and power against a reference sum, NPOW
       changes while running); planted fault acc_wraps
   * - R13
     - At 200 meV a 64-cycle window holds about 1 to 6 counts, so the
       power-of-4 fit is met only by chance and a zero count voids it.
     - blocks the stretch row
     - The power-of-4 row is taken with 4096-cycle windows.
     - model bench printing the four counts (80 to 472) and dea4_mev at
       every corner

4. Review of the built logic and model
======================================

After the whole specification was signed off, the logic and the model were
checked once more from outside the project: the logic by an independent
self-checking testbench in Icarus and Verilator, and the model bench deck by
deck with a rerun at ss_cold. The table lists its findings. The logic bench
with the cases of V1 to V4 was run once outside CI on the logic as it stood
before the repairs, and 375 of its 1618 checks failed (tally design notes,
section 8.6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With WLEN 4096 and FSIG 32 or more times FWIN, COUNT wraps past 2^17
       and ACC adds the wrapped value with ACC_OVF low.
     - wrong history without a flag outside the nominal range
     - A 19-bit signal counter; COUNT saturates at 2^17 - 1, ACC adds the
       saturated count and ACC_OVF is set.
     - logic bench, ratios 31, 32, 40 and 50 at WLEN 4096 and every power
   * - V2
     - A signal ring that never starts gives no COUNT_VALID at all.
     - a failed ring is silent
     - Windows start from the release of RST_N in the FWIN domain, and a
       window in which the signal domain has not started counts 0.
     - logic bench, FSIG dead from reset, dead after running, and starting
       late at a ratio of 1/50
   * - V3
     - NPOW changed one or two FWIN edges after the release is still taken,
       and a WLEN change within two FWIN cycles of a window edge applies one
       window later.
     - documentation
     - The datasheet states the NPOW hold (three FWIN cycles) and the WLEN
       latency (more than three FWIN cycles before a window edge).
     - logic bench, NPOW changed 1 to 4 edges after the release, WLEN changed
       1 to 4 cycles before a window edge; tally datasheet, sections 6.1 and
       6.2
   * - V4
     - WLEN's two bits are synchronised separately, so a skewed change can
       give one window of a length never selected.
     - one wrong window
     - A new WLEN is taken only after two equal synchronised samples.
     - logic bench, WLEN bits 4 ps apart around a sampling edge
   * - V5
     - The model bench's ring deck set the temperature before each reset,
       which drops it, so at ss_cold the 70 C ring runs ran at 0 C.
     - a parameter's stated origin is false
     - Every deck sets its temperature after each reset, and the bench
       compares the analysis temperatures in each log with those it meant.
     - tests/test_model_transistor.py (deck text), tests/test_spice.py (log
       check, and a real ngspice run at the wrong temperature); model bench
       at every corner
   * - V6
     - The model omitted the current of the bench's 10 GOhm across IWIN, and
       its agreement was judged on the two temperatures of its own fit.
     - the documents overstated the agreement
     - The model takes the window ring's real bias current. Two rows of the
       project's own judge absolute counts at the fit's temperatures, and
       two more judge points outside the fit (V12).
     - rows model_counts (0 and 70 C, 100 meV) and model_counts4 (25 and
       50 C, 200 meV, 4096 cycles), at most 2% at every corner; rows
       model_counts_out and model_ring_out
   * - V7
     - Subtracting the measured leakage floor made the 200 meV fit worse.
     - the model is less accurate than the circuit
     - The fit keeps the share of the floor that lowers its residual.
     - model bench figures leak_scale_N, fit_residual_200 and
       model_dev_200_pct
   * - V8
     - The storage record's whole-history figure hid plateaus that erred in
       opposite directions.
     - documentation
     - The record gives its worst plateau beside the whole history and says
       that it is the model alone at tt.
     - tally Verilog-A model and long records, section 5
   * - V9
     - On a slower machine of the same kind the system bench's 70 C transient
       did not finish within signoff's 30-minute limit.
     - blocks every landing on a slower machine
     - The system bench runs its two temperatures as two ngspice processes,
       with device bypass and a charge tolerance of 1e-16 that the ring's new
       stages allow. The model bench runs one deck at a time.
     - bench times and CPU time of the last whole CI run (tally design notes,
       section 6)
   * - V10
     - Under mismatch the ring's output gave a runt before each rising edge
       at 100 pA and 0 C in 5 of 30 samples.
     - wrong counts at 200 meV when cold
     - Each ring stage has capacitive hysteresis from its drive output back
       to its timing node, and the output is buffered from the first stage.
     - row ring_edges (30 and 100 pA at 0 C, 30 mismatch samples); the system
       and startup benches fail on any output pulse far shorter than a period

5. Review of the plan for trim, retention and the low-power sense stage
=======================================================================

The plan for the later modes was reviewed once against the circuits as
built. Each finding stands with the run that covers it, or with the run that
will cover it where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Mismatch adds the same meV to every setting, so a scale trim never
       sees it.
     - the trim row could never be met
     - An offset trim of VG1, set from the absolute 200 meV count at one
       temperature.
     - closed: trim bench at tt, ss_cold and ff_hot (error 0.03 to 0.12%)
       and over 30 samples (at most 0.28%, sigma/mean 0.111% against 0.571%
       untrimmed), rows trim_error, trim_error_samples and trim_mismatch
   * - R15
     - The isolation latch is transparent while SLEEP_B is high, so wired to
       ISO it follows the controller's falling pins.
     - settings lost and crowbar current
     - SLEEP_B is driven by an always-on inverter of ISO.
     - closed: retention bench at tt, ss_cold and ff_hot (settings held, the
       cells' current rises at most 0.24 nA with every pin at mid-rail; with
       SLEEP_B on ISO, the retention bench at tt on a copy so altered, outside CI, 18.8 uA and every setting lost),
       row retention_settings and retention_iso_current; tests/
       test_iso_views.py checks the RTL and transistor views against each
       other
   * - R16
     - Retention rows with pins parked at 0 V catch neither a missing
       isolation nor crowbar.
     - the planted fault and a polarity error pass
     - The first strobe is compared with an uninterrupted run, and the pins
       sit at mid-rail and high for parts of the off time.
     - closed: rows retention_strobe and retention_reading at every corner;
       the planted fault rst_n_not_isolated moves the first strobe by 25 to
       26 FWIN cycles at the three corners
   * - R17
     - Retention and trim benches as long as the system bench push CI past
       30 minutes.
     - CI time
     - The retention bench holds only the isolation cells and the logic; the
       trim bench costs at most about 1 CPU minute a run.
     - closed: the trim bench takes 24 s a run alone at tt, and the
       retention bench, with the isolation cells and the logic alone, about
       25 s a corner (design notes, sections 7.8 and 8.7)
   * - R18
     - The power floor is about 2.5 uW, and a limited sense stage's threshold
       moves with slew.
     - the 2% f/I goal holds only by cancellation
     - The plan budgets both.
     - closed: the limited stage's IP draws 2.85 uW at tt in row 6's
       conditions (row power_own), and f/I deviates at most 0.75% from its
       mean at every corner (row ring_linearity_own)
   * - R19
     - With ISO high at the first power-up, the flops come up in random states
       and NPOW may never load.
     - wrong values until a reset
     - ISO must be low at the first power-up, or RST_N is pulsed once after
       the first fall of ISO.
     - closed: tally datasheet, section 6.5; reset test, two lanes that
       power up with ISO high and every flip-flop unknown, then pulse RST_N
       after ISO falls (no unknown output after the pulse)

6. Review of the model bench and the plan for the low-power sense stage
======================================================================

The model bench was run over 30 mismatch samples at tt, the datasheet and
the README were read against the CI log and signoff/pending, and the plan for
the current-limited sense stage was reviewed against hand calculation and
two runs of a ring with limited stages. The table lists the findings and the
run that closes each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V11
     - In 2 of 30 samples the DC operating point of the core's block run at
       0 C failed, and ngspice's transient fallback landed on a wrong state
       (I_OUT 455 nA where 0.87 nA is right).
     - one sample in 15 fails, or carries a wrong current into the fit
     - The core's DC points start from a .nodeset of the typical core with
       reltol=1e-6, the leakage floor has its own deck, the trim reads each
       ring's bias at a held initial point, and the fallback check reads
       ngspice 45's own wording.
     - closed: model bench over 30 samples at tt, every run without a
       fallback (tally design notes, sections 9.6 and 9.8); trim rows over
       30 samples in CI; tests/test_spice.py on a real ngspice 45 log with
       the fallback
   * - V12
     - Both rings share K(T), so K cancels in every count that the model
       rows compare, at the temperatures of the fit's own block runs.
     - a wrong ring constant passes every model row
     - Rows on counts at 10, 40 and 60 C (100 meV) from transistor runs of the
       same bench, and on the model's K(T) I against the signal ring at
       40 nA and 40 C; the present rows are described as period ratios at
       the fit's temperatures.
     - closed: rows model_counts_out and model_ring_out at every corner
   * - V13
     - The datasheet's start-up, strobe and fill-time figures did not come
       from the runs that they named.
     - low
     - Each figure is taken from the run that it names.
     - closed: the datasheet's start-up figure, strobe length and the fill
       time's FWIN period are taken from the startup bench of the run that
       the datasheet names
   * - V14
     - The README said that signoff/pending lists only parts not built yet.
     - low
     - The README says what each row of signoff/pending is.
     - closed: README, Results
   * - R20
     - A limit near 50 nA lowers f/I at the top of row 4's range by 4.3% at
       ff_hot and misses the 2% goal.
     - the f/I goal fails over half the range
     - The limit is at least 100 nA (about 112 nA from the reference line,
       about 107 nA from IWIN).
     - closed: f/I deviation 0.68%, 0.54% and 0.75% at tt, ss_cold and
       ff_hot (row ring_linearity_own); K drift from 0 to 70 C +0.04%,
       +0.16% and -0.07% (row ring_k_drift)
   * - R21
     - The drive inverters conduct through much of each slow sense edge and
       were left out of the power share.
     - 3 uW holds only without a master leg
     - No limit adds a master leg of its own, and the ring bench prints the
       drive inverters' share.
     - closed: the ring bench's supply current by part at 5 and 72 nA
       (drive 11 and 27 nA at tt); row power_own, 2.85 uW at tt
   * - R22
     - With both limits taken from I_REF, an open IREF pin would slow the
       window ring and make it draw microamperes.
     - a fault mode loads the always-on supply
     - The window ring's limit comes from IWIN through ring_limit.
     - closed: crossings case iref_missing at tt, FWIN 1391.6 Hz open
       against 1390.9 Hz with I_REF, supply current 0.098 uA open
   * - V15
     - The trim bench's window reference delivered 5.07 to 5.12 nA at the
       pin, so g0 carried that offset.
     - wrong codes from the datasheet
     - 5 nA set at the pin and printed; g0 refitted.
     - closed: trim bench at every corner
   * - V16
     - The trim bench's two rings took nearly the same mismatch draws.
     - trimmed spread understated by about a third
     - Each ring and the core draw disjoint stretches.
     - open: trim_error_samples 0.72%, trim_mismatch 0.286% (signoff/pending)
