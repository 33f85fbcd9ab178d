* retention: controller power-down behind the isolation cells, logic in co-simulation
* ============================================================================
* retention.sp  isolation cells through a controller power-down
* ============================================================================

.include $ROOT/ip/tally_iso.spice

* The timeline (t_release to t_iso_fall), the clock periods and the run
* (interrupted = 0 or 1) are parameters of the measurement script.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The isolation cells are the only devices on VDD, so its current is theirs.
VDD   vdd    0      {vdd}

* ----------------------------------------------------------------------------
* Controller pins
* ----------------------------------------------------------------------------
* SEL = 01, TRIM = 10101, WLEN = 00 (64 cycles), NPOW = 01 (power 2), so
* every group holds a 1 and a 0 and a lost NPOW would change ACC.
* A high pin follows the controller's supply, which ramps to 0 V after ISO
* rises and back before it falls. In between, every pin first sits at mid-rail
* through its source resistance, then the low pins are driven high while the
* high pins stay at 0 V. The uninterrupted run keeps every level and ISO
* low, so that a disturbance from ISO's own edges shows as well.
.param high_off  = {vdd * (1 - interrupted)}
.param high_mid  = {vdd * (1 - interrupted / 2)}
.param low_mid   = {vdd * interrupted / 2}
.param low_high  = {vdd * interrupted}
.param iso_level = {vdd * interrupted}

VPINH pin_h  0      PWL(0 {vdd} {t_down} {vdd} {t_down + ramp} {high_off}
+                       {t_mid} {high_off} {t_mid + edge} {high_mid}
+                       {t_high} {high_mid} {t_high + edge} {high_off}
+                       {t_up} {high_off} {t_up + ramp} {vdd})
VPINL pin_l  0      PWL(0 0 {t_mid} 0 {t_mid + edge} {low_mid}
+                       {t_high} {low_mid} {t_high + edge} {low_high}
+                       {t_low} {low_high} {t_low + edge} 0)
* Reset released off any clock edge
VRST  rst_s  0      PWL(0 0 {t_release} 0 {t_release + edge} {vdd}
+                       {t_down} {vdd} {t_down + ramp} {high_off}
+                       {t_mid} {high_off} {t_mid + edge} {high_mid}
+                       {t_high} {high_mid} {t_high + edge} {high_off}
+                       {t_up} {high_off} {t_up + ramp} {vdd})

RRST   rst_s  rst_n  1k
RSEL1  pin_l  sel1   1k
RSEL0  pin_h  sel0   1k
RTRIM4 pin_h  trim4  1k
RTRIM3 pin_l  trim3  1k
RTRIM2 pin_h  trim2  1k
RTRIM1 pin_l  trim1  1k
RTRIM0 pin_h  trim0  1k
RWLEN1 pin_l  wlen1  1k
RWLEN0 pin_l  wlen0  1k
RNPOW1 pin_l  npow1  1k
RNPOW0 pin_h  npow0  1k

* ISO comes from the always-on controller and stays valid
VISO  iso_s  0      PWL(0 0 {t_iso_rise} 0 {t_iso_rise + edge} {iso_level}
+                       {t_iso_fall} {iso_level} {t_iso_fall + edge} 0)
RISO  iso_s  iso    1k

* ----------------------------------------------------------------------------
* Isolation cells on transistors
* ----------------------------------------------------------------------------
XISO  iso rst_n sel1 sel0 trim4 trim3 trim2 trim1 trim0 wlen1 wlen0 npow1 npow0
+     rst_n_held sel_held1 sel_held0 trim_held4 trim_held3 trim_held2 trim_held1
+     trim_held0 wlen_held1 wlen_held0 npow_held1 npow_held0 vdd 0 tally_iso

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* FSIG runs at a non-integer multiple of FWIN, so successive counts differ.
* Each clock drives its pin and wire through 10 kohm.
VFSIG fsig_s 0      PULSE(0 {vdd} {fsig_delay} {clock_edge} {clock_edge}
+                         {fsig_period / 2 - clock_edge} {fsig_period})
VFWIN fwin_s 0      PULSE(0 {vdd} {fwin_delay} {clock_edge} {clock_edge}
+                         {fwin_period / 2 - clock_edge} {fwin_period})
RFSIG fsig_s fsig   10k
RFWIN fwin_s fwin   10k
CFSIG fsig   0      5f
CFWIN fwin   0      5f

* ----------------------------------------------------------------------------
* Counting logic
* ----------------------------------------------------------------------------
* Thresholds at 0.3 and 0.7 VDD give hysteresis, since d_cosim ignores the
* unknown state between them and keeps the last valid input.
.model to_logic  adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model to_volts  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model tally_logic_cosim d_cosim (simulation="$ROOT/build/tally_logic_cosim.so" delay=1n)

Ain     [fsig fwin rst_n_held npow_held1 npow_held0 wlen_held1 wlen_held0]
+       [d_fsig d_fwin d_rst_n d_npow1 d_npow0 d_wlen1 d_wlen0] to_logic
Alogic  [d_fsig d_fwin d_rst_n d_npow1 d_npow0 d_wlen1 d_wlen0]
+       [d_ovf d_valid d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+        d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ahigh d_a11 d_a10 d_a9
+        d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0] tally_logic_cosim
Aout    [d_ovf d_valid d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+        d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ahigh d_a11 d_a10 d_a9
+        d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0]
+       [ovf valid c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+        ahigh a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] to_volts

* COUNT and ACC[11:0] as numbers, and ACC[95:12] (one bit from the wrapper)
* with ACC_OVF as a count of ones
Bcount  count_value 0 V = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)
+       + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9)
+       + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13)
+       + 16384*v(c14) + 32768*v(c15) + 65536*v(c16)
Bacc    acc_low 0 V = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4)
+       + 32*v(a5) + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9)
+       + 1024*v(a10) + 2048*v(a11)
Bhigh   acc_high 0 V = v(ahigh) + v(ovf)

.end
