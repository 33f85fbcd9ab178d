* core: tl_core alone, I_OUT at four temperatures, 200 meV gate difference
* ============================================================================
* core.sp  translinear core driven from bench gate sources
* ============================================================================

.include $ROOT/ip/tl_core.spice
.include $ROOT/ip/ring.spice

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
* VG1 = 0.78 VREF and VG2 = VG1 - 4 x 0.08223 VREF at VREF = 0.9 V, the
* string's taps at the 200 meV setting. 200 kohm is the string's own source
* resistance at VG1.
.param vg1_volts = 0.702
.param vg2_volts = 0.405972

VDD   vdd    0      {vdd}
VG1S  vg1_s  0      {vg1_volts}
RG1   vg1_s  vg1    200k
VG2S  vg2_s  0      {vg2_volts}
RG2   vg2_s  vg2    200k
IREF  vdd    iref   500n
RIREF vdd    iref   10G

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
XCORE vg1 vg2 iref iout vdd 0 tl_core
* The signal ring's bias network, as in the whole circuit
XLOAD iout nb nc vdd 0 ring_bias

* ----------------------------------------------------------------------------
* Operating points, I_OUT as the load diode's channel current
* ----------------------------------------------------------------------------
.control
set numdgt = 10
shell rm -f core.txt
foreach t 0 25 50 70
  option temp = $t
  op
  let iout_t{$t} = @m.xload.xmpd.msky130_fd_pr__pfet_01v8[id]
  print iout_t{$t} >> core.txt
  destroy all
end
.endc

.end
