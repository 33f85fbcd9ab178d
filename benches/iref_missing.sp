* iref_missing: window ring with and without I_REF, whole analog circuit
* ============================================================================
* iref_missing.sp  window ring and supply current with I_REF open
* ============================================================================

.include $ROOT/ip/tally_analog.spice

.param iref = 500n

* Tolerances and bypass as in the power bench
.option trtol=1 abstol=1e-14 chgtol=1e-16 xmu=0 bypass=1

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
* An open I_REF pin keeps only the source's 10 Gohm
VDD   vdd    0      PWL(0 0 100u {vdd})
VREFS vref_s 0      0.9
RREFS vref_s vref   1k
IREF  vdd    iref   {iref}
RIREF vdd    iref   10G
IWIN  iwin   0      5n
RIWIN iwin   0      10G
VSEL0 sel0   0      0
VSEL1 sel1   0      0

* Trim code 16, the untrimmed string
RTRIML 0      trim_lo 1k
RTRIM4 vdd    trim4   1k

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
XANA  vref sel0 sel1 trim_lo trim_lo trim_lo trim_lo trim4 iref iwin fsig fwin vdd 0 tally_analog
* Next stage: one flip-flop clock pin and its wire on each output (estimate)
CFS   fsig   0      5f
CFW   fwin   0      5f

* ----------------------------------------------------------------------------
* FWIN and supply current over three window-ring periods after start-up
* ----------------------------------------------------------------------------
.control
let half = @vdd[pwl]
let half = half[3] / 2
tran 1u 4.2m 0 2u
meas tran first when v(fwin)=$&half rise=2
meas tran last  when v(fwin)=$&half rise=5
meas tran ivdd  avg i(vdd) from=$&first to=$&last
let fwin_hz_iref = 3 / (last - first)
let supply_ua_iref = -ivdd * 1e6
* reset makes a new plot, so the first run's figures are kept as variables
set fwin_iref = "$&fwin_hz_iref"
set supply_iref = "$&supply_ua_iref"

alterparam iref = 0
reset
tran 1u 4.2m 0 2u
meas tran first when v(fwin)=$&half rise=2
meas tran last  when v(fwin)=$&half rise=5
meas tran ivdd  avg i(vdd) from=$&first to=$&last
let fwin_hz_iref = $fwin_iref
let supply_ua_iref = $supply_iref
let fwin_hz_open = 3 / (last - first)
let supply_ua_open = -ivdd * 1e6
let fwin_shift_pct = (fwin_hz_open / fwin_hz_iref - 1) * 100
print fwin_hz_iref fwin_hz_open fwin_shift_pct supply_ua_iref supply_ua_open
.endc

.end
