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

* Trim code 16, the untrimmed string
RTRIML   low       trim_lo   1k
RTRIM4   high      trim4     1k

* ----------------------------------------------------------------------------
* One string per setting
* ----------------------------------------------------------------------------
* Each VREF is 0.9 V behind 1 kohm. The ratios below are taken at the pin.
VREF0    source0   0         0.9  ac 1
RREF0    source0   ref0      1k
RS00     low       sel00     1k
RS10     low       sel10     1k
XS0      ref0 sel00 sel10 trim_lo trim_lo trim_lo trim_lo trim4 g1_0 g2_0 vdd 0 dea_string

VREF1    source1   0         0.9
RREF1    source1   ref1      1k
RS01     high      sel01     1k
RS11     low       sel11     1k
XS1      ref1 sel01 sel11 trim_lo trim_lo trim_lo trim_lo trim4 g1_1 g2_1 vdd 0 dea_string

VREF2    source2   0         0.9
RREF2    source2   ref2      1k
RS02     low       sel02     1k
RS12     high      sel12     1k
XS2      ref2 sel02 sel12 trim_lo trim_lo trim_lo trim_lo trim4 g1_2 g2_2 vdd 0 dea_string

VREF3    source3   0         0.9
RREF3    source3   ref3      1k
RS03     high      sel03     1k
RS13     high      sel13     1k
XS3      ref3 sel03 sel13 trim_lo trim_lo trim_lo trim_lo trim4 g1_3 g2_3 vdd 0 dea_string

* ----------------------------------------------------------------------------
* 200 meV at the ends of the trim range, codes 0 and 31
* ----------------------------------------------------------------------------
VREF4    source4   0         0.9
RREF4    source4   ref4      1k
RS04     high      sel04     1k
RS14     high      sel14     1k
RT04     low       trim_lo4  1k
XS4      ref4 sel04 sel14 trim_lo4 trim_lo4 trim_lo4 trim_lo4 trim_lo4 g1_4 g2_4 vdd 0 dea_string

VREF5    source5   0         0.9
RREF5    source5   ref5      1k
RS05     high      sel05     1k
RS15     high      sel15     1k
RT15     high      trim_hi5  1k
XS5      ref5 sel05 sel15 trim_hi5 trim_hi5 trim_hi5 trim_hi5 trim_hi5 g1_5 g2_5 vdd 0 dea_string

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
let iref_code0_ua  = -1e6 * i(vref4)
let iref_code31_ua = -1e6 * i(vref5)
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
if iref_code0_ua > iref_max_ua
  let iref_max_ua = iref_code0_ua
end
if iref_code31_ua > iref_max_ua
  let iref_max_ua = iref_code31_ua
end
print iref_50_ua iref_100_ua iref_150_ua iref_200_ua iref_code0_ua iref_code31_ua iref_max_ua

* ----------------------------------------------------------------------------
* Gate difference per setting
* ----------------------------------------------------------------------------
let dv_50_mv  = 1000 * (v(g1_0) - v(g2_0))
let dv_100_mv = 1000 * (v(g1_1) - v(g2_1))
let dv_150_mv = 1000 * (v(g1_2) - v(g2_2))
let dv_200_mv = 1000 * (v(g1_3) - v(g2_3))
print dv_50_mv dv_100_mv dv_150_mv dv_200_mv

* ----------------------------------------------------------------------------
* Trim range at 200 meV
* ----------------------------------------------------------------------------
* Codes 0 and 31 sit 16 steps below and 15 above code 16
let trim_low_mv  = 1000 * (v(g1_4) - v(g2_4)) - dv_200_mv
let trim_high_mv = 1000 * (v(g1_5) - v(g2_5)) - dv_200_mv
let trim_step_mv = (trim_high_mv - trim_low_mv) / 31
let trim_step_fraction = trim_step_mv / (1000 * v(ref3))
print trim_low_mv trim_high_mv trim_step_mv trim_step_fraction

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
* Thermal noise at VG1
* ----------------------------------------------------------------------------
* VG1 sees the string's Thevenin resistance at FT16 in series with the five
* closed switches of the trim tree, all at zero current, so the resistors and
* the switches must show the thermal noise of the output resistance that tf
* gives, and the ratio below reads near 1. The expected density is kept in a
* variable because the later runs change the current plot. Under KLU this
* noise run writes no spectrum, so Sparse is set before it.
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
tf v(g1_0) vref0
let r_vg1_kohm = 1e-3 * output_impedance_at_v(g1_0)
let expected   = sqrt(4 * 1.380649e-23 * $kelvin * 1e3 * r_vg1_kohm)
print r_vg1_kohm
set expected = "$&expected"
option sparse
noise v(g1_0) vref0 dec 1 100 1k
setplot noise1
let noise_vg1_nv = 1e9 * onoise_spectrum[0]
let noise_ratio  = onoise_spectrum[0] / $expected
print noise_vg1_nv noise_ratio
.endc

.end
