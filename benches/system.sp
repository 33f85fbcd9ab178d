* whole circuit with the counting logic, 100 meV
* ============================================================================
* system.sp  whole circuit with the counting logic in co-simulation
* ============================================================================

.include $ROOT/ip/tally_analog.spice

* With the default tolerances the ring stages' fast edges flip for a step
* beside their slow nodes, which adds FSIG and FWIN edges, so tight current
* and charge tolerances and backward Euler (xmu = 0) are used.
* The bench fails on an output pulse far shorter than its period. A charge
* tolerance of 1e-16 changed a ring period by up to 0.33% against 1e-17,
* left every count as it was and halved the time points at ff_hot, where a
* stage edge took up to 300 steps. Device bypass skips the string and core
* while their voltages hold. KLU solves this matrix faster than Sparse.
.option trtol=1 abstol=1e-14 chgtol=1e-16 xmu=0 bypass=1 klu

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
.param t_ramp  = 100u
.param t_reset = 0.5005m

VDD   vdd    0      PWL(0 0 {t_ramp} {vdd})
VREFS vref_s 0      PWL(0 0 {t_ramp} 0.9)
RREFS vref_s vref   1k
BIREF vdd    iref   I = 500n * min(v(vdd) / {vdd}, 1)
RIREF vdd    iref   10G
BIWIN iwin   0      I = 5n * min(v(vdd) / {vdd}, 1)
RIWIN iwin   0      10G

* ISO is low, so the isolation latches are transparent and RST_N passes its
* isolation cell. Their 13 kit cells are left out of this deck: on transistors
* they make every step 1.6 times slower (signoff/pending), and the retention
* bench holds them.
* 100 meV: SEL1 = 0, SEL0 = 1
VSEL0 sel0_s 0      PWL(0 0 {t_ramp} {vdd})
RSEL0 sel0_s sel0   1k
RSEL1 0      sel1   1k

* Trim code 16, the untrimmed string
RTRIML 0      trim_lo 1k
RTRIM4 vdd    trim4   1k

* Reset released after the supply ramp, off any clock edge
VRST  rst_s  0      PWL(0 0 {t_reset} 0 {t_reset + 10n} {vdd})
RRST  rst_s  rst_n  1k
* WLEN = 0, a 64-cycle window, and NPOW = 0, power 1
RWLEN 0      wlen   1k
RNPOW 0      npow   1k

* ----------------------------------------------------------------------------
* Analog part on transistors
* ----------------------------------------------------------------------------
XANA  vref sel0 sel1 trim_lo trim_lo trim_lo trim_lo trim4 iref iwin fsig fwin vdd 0 tally_analog
* Clock pin and wire of the logic on each output (estimate)
CFS   fsig   0      5f
CFW   fwin   0      5f

* ----------------------------------------------------------------------------
* Counting logic
* ----------------------------------------------------------------------------
* Thresholds at 0.3 and 0.7 VDD give hysteresis, since d_cosim ignores the
* unknown state between them and keeps the last valid input.
.model to_logic  adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model to_volts  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model tally_logic_cosim d_cosim (simulation="$ROOT/build/tally_logic_cosim.so" delay=1n)

Ain     [fsig fwin rst_n npow npow wlen wlen]
+       [d_fsig d_fwin d_rst_n d_npow1 d_npow0 d_wlen1 d_wlen0] to_logic
Alogic  [d_fsig d_fwin d_rst_n d_npow1 d_npow0 d_wlen1 d_wlen0]
+       [d_ovf d_valid d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+        d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ahigh d_a11 d_a10 d_a9
+        d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0] tally_logic_cosim

* Only COUNT_VALID comes back as a voltage, to stop the run. COUNT and ACC
* are read from the event record at the strobe, because a bridge on every
* output and their sums took a sixth of the run's time.
Avalid  [d_valid] [valid] to_volts

.save v(valid) v(fsig) v(fwin)

.end
