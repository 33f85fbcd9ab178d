* power: supply and reference power at 50 meV, whole analog circuit
* ============================================================================
* power.sp  average power of the running IP
* ============================================================================

.include $ROOT/ip/tally_analog.spice

* With the default tolerances the ring stages' fast edges flip for a step
* beside their slow nodes, so tight current and charge tolerances and backward
* Euler (xmu = 0) are used. Device bypass skips the string and core while
* their voltages hold.
.option trtol=1 abstol=1e-14 chgtol=1e-16 xmu=0 bypass=1

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
* IREF and IWIN are drawn from VDD so that their power is counted.
VDD   vdd    0      PWL(0 0 100u {vdd})
VREFS vref_s 0      0.9
RREFS vref_s vref   1k
IREF  vdd    iref   500n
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
* Average power after start-up
* ----------------------------------------------------------------------------
.control
tran 1u 5m 0 2u
meas tran ivdd  avg i(vdd)   from=2m to=5m
meas tran ivref avg i(vrefs) from=2m to=5m
meas tran vsup  avg v(vdd)   from=2m to=5m
let power_uw = (-ivdd * vsup - ivref * 0.9) * 1e6
print power_uw
.endc

.end
