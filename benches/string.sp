* string: setting string current, taps, leakage and noise at the four settings
* ============================================================================
* string.sp  dea_string ratios, VREF current and resistor noise
* ============================================================================

.include $ROOT/ip/dea_string.spice

* ----------------------------------------------------------------------------
* Supply and select levels
* ----------------------------------------------------------------------------
VDD      supply    0         {vdd}
RDD      supply    vdd       10
VHIGH    high      0         {vdd}
VLOW     low       0         0

* ----------------------------------------------------------------------------
* One string per setting
* ----------------------------------------------------------------------------
* Each VREF is 0.9 V behind 1 kohm. The ratios below are taken at the pin.
VREF0    source0   0         0.9  ac 1
RREF0    source0   ref0      1k
RS00     low       sel00     1k
RS10     low       sel10     1k
XS0      ref0 sel00 sel10 g1_0 g2_0 vdd 0 dea_string

VREF1    source1   0         0.9
RREF1    source1   ref1      1k
RS01     high      sel01     1k
RS11     low       sel11     1k
XS1      ref1 sel01 sel11 g1_1 g2_1 vdd 0 dea_string

VREF2    source2   0         0.9
RREF2    source2   ref2      1k
RS02     low       sel02     1k
RS12     high      sel12     1k
XS2      ref2 sel02 sel12 g1_2 g2_2 vdd 0 dea_string

VREF3    source3   0         0.9
RREF3    source3   ref3      1k
RS03     high      sel03     1k
RS13     high      sel13     1k
XS3      ref3 sel03 sel13 g1_3 g2_3 vdd 0 dea_string

* Die temperature in kelvin, for the expected noise
BKELVIN  kelvin    0         v = temper + 273.15
RKELVIN  kelvin    0         1meg

.control
set numdgt = 10
op

* ----------------------------------------------------------------------------
* Current drawn from VREF
* ----------------------------------------------------------------------------
let iref_50_ua  = -1e6 * i(vref0)
let iref_100_ua = -1e6 * i(vref1)
let iref_150_ua = -1e6 * i(vref2)
let iref_200_ua = -1e6 * i(vref3)
let iref_max_ua = iref_50_ua
if iref_100_ua > iref_max_ua
  let iref_max_ua = iref_100_ua
end
if iref_150_ua > iref_max_ua
  let iref_max_ua = iref_150_ua
end
if iref_200_ua > iref_max_ua
  let iref_max_ua = iref_200_ua
end
print iref_50_ua iref_100_ua iref_150_ua iref_200_ua iref_max_ua

* ----------------------------------------------------------------------------
* Gate difference per setting
* ----------------------------------------------------------------------------
let dv_50_mv  = 1000 * (v(g1_0) - v(g2_0))
let dv_100_mv = 1000 * (v(g1_1) - v(g2_1))
let dv_150_mv = 1000 * (v(g1_2) - v(g2_2))
let dv_200_mv = 1000 * (v(g1_3) - v(g2_3))
print dv_50_mv dv_100_mv dv_150_mv dv_200_mv

* ----------------------------------------------------------------------------
* Fractions of VREF
* ----------------------------------------------------------------------------
let vg1_fraction    = v(g1_0) / v(ref0)
let step_fraction_1 = (v(g1_0) - v(g2_0)) / v(ref0)
let step_fraction_2 = (v(g1_1) - v(g2_1)) / (2 * v(ref1))
let step_fraction_3 = (v(g1_2) - v(g2_2)) / (3 * v(ref2))
let step_fraction_4 = (v(g1_3) - v(g2_3)) / (4 * v(ref3))
print vg1_fraction step_fraction_1 step_fraction_2 step_fraction_3 step_fraction_4

* ----------------------------------------------------------------------------
* Tap shift from switch leakage
* ----------------------------------------------------------------------------
* The current that leaves each tap is the difference of the segment currents
* above and below it. Every tap sees at most RT/4 of it, so the sum of these
* currents times RT/4 bounds the shift of any tap.
let rt     = v(ref0) / (-i(vref0))
let leak_1 = @r.xs0.xrstep1d.rbody[i] - @r.xs0.xrstep2a.rbody[i]
let leak_2 = @r.xs0.xrstep2d.rbody[i] - @r.xs0.xrstep3a.rbody[i]
let leak_3 = @r.xs0.xrstep3d.rbody[i] - @r.xs0.xrstep4a.rbody[i]
let leak_4 = @r.xs0.xrstep4d.rbody[i] - @r.xs0.xrbot1.rbody[i]
let leak_shift_50_uv = 1e6 * rt / 4 * (abs(leak_1) + abs(leak_2) + abs(leak_3) + abs(leak_4))

let leak_1 = @r.xs3.xrstep1d.rbody[i] - @r.xs3.xrstep2a.rbody[i]
let leak_2 = @r.xs3.xrstep2d.rbody[i] - @r.xs3.xrstep3a.rbody[i]
let leak_3 = @r.xs3.xrstep3d.rbody[i] - @r.xs3.xrstep4a.rbody[i]
let leak_4 = @r.xs3.xrstep4d.rbody[i] - @r.xs3.xrbot1.rbody[i]
let leak_shift_200_uv = 1e6 * rt / 4 * (abs(leak_1) + abs(leak_2) + abs(leak_3) + abs(leak_4))
print leak_shift_50_uv leak_shift_200_uv

* ----------------------------------------------------------------------------
* Resistor noise at VG1
* ----------------------------------------------------------------------------
* res_high_po must show the thermal noise of its Thevenin resistance at VG1,
* so the ratio below reads near 1. The expected density is kept in a
* variable because the noise run changes the current plot. Under KLU this
* noise run writes no spectrum, so Sparse is set before it.
let r_vg1    = vg1_fraction * (1 - vg1_fraction) * rt
let expected = sqrt(4 * 1.380649e-23 * v(kelvin) * r_vg1)
set expected = "$&expected"
option sparse
noise v(g1_0) vref0 dec 1 100 1k
setplot noise1
let noise_ratio = onoise_spectrum[0] / $expected
print noise_ratio
.endc

.end
