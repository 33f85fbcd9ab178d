* tally logic co-simulation smoke test
* ============================================================================
* cosim_smoke.sp  tally_logic in d_cosim, one 64-cycle window
* ============================================================================

* Run from the project root after `make -f build.mk cosim`, because d_cosim
* opens its library relative to the working directory.

.param vdd     = 1.8
.param fwin    = 1k
.param fsig    = 3.3k
.param tedge   = 10n
.param rsource = 1k

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
Vdd     vdd        0     {vdd}

Vfsig   fsig_src   0     PULSE(0 {vdd} 17u {tedge} {tedge} {0.5/fsig-tedge} {1/fsig})
Rfsig   fsig_src   fsig  {rsource}
Vfwin   fwin_src   0     PULSE(0 {vdd} 0 {tedge} {tedge} {0.5/fwin-tedge} {1/fwin})
Rfwin   fwin_src   fwin  {rsource}
Vrst    rst_src    0     PWL(0 0 300.25u 0 {300.25u+tedge} {vdd})
Rrst    rst_src    rst_n {rsource}
Rwlen   0          wlen  {rsource}
Rnpow   0          npow  {rsource}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Thresholds at 0.3 and 0.7 VDD give hysteresis, since d_cosim ignores
* the unknown state between them and keeps the last valid input.
.model to_logic  adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model to_volts  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model tally_logic_cosim d_cosim (simulation="build/tally_logic_cosim.so" delay=1n)

Ain     [fsig fwin rst_n npow npow wlen wlen]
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

* Bits weighted into one measurement node
Bcount  count_value 0 V = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)
+       + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9)
+       + 1024*v(c10) + 2048*v(c11) + 4096*v(c12) + 8192*v(c13)
+       + 16384*v(c14) + 32768*v(c15) + 65536*v(c16)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.save v(count_value) v(valid)

.control
tran 2u 133m
meas tran count find v(count_value) when v(valid)=0.5 rise=1
.endc

.end
