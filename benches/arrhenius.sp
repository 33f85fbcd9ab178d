* arrhenius: I_OUT against temperature at the four dEa settings
* ============================================================================
* arrhenius.sp  string, core and ring bias load at four temperatures
* ============================================================================

.include $ROOT/ip/dea_string.spice
.include $ROOT/ip/tl_core.spice
.include $ROOT/ip/ring.spice

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
VDD   vdd    0      {vdd}
VREFS vref_s 0      0.9
RREFS vref_s vref   1k
IREF  vdd    iref   500n
RIREF vdd    iref   10G
VSEL0 sel0_s 0      {vdd*sel0}
VSEL1 sel1_s 0      {vdd*sel1}
.param sel0 = 0
.param sel1 = 0
RSEL0 sel0_s sel0   1k
RSEL1 sel1_s sel1   1k

* Trim code 16, the untrimmed string
RTRIML 0      trim_lo 1k
RTRIM4 vdd    trim4   1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XSTR  vref sel0 sel1 trim_lo trim_lo trim_lo trim_lo trim4 vg1 vg2 vdd 0 dea_string
XCORE vg1 vg2 iref iout vdd 0 tl_core
* Zero-volt ammeter in the wire from the core to the ring's bias diode
VAM   iout iring 0
* The signal ring's bias network is the core's load. The whole ring is left
* out because its odd loop has only a metastable operating point.
XRING iring nb nc vdd 0 ring_bias

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
.control
set numdgt = 10
shell rm -f arrhenius.txt
foreach sel 0 1 2 3
  if $sel = 0
    alterparam sel0 = 0
    alterparam sel1 = 0
  end
  if $sel = 1
    alterparam sel0 = 1
    alterparam sel1 = 0
  end
  if $sel = 2
    alterparam sel0 = 0
    alterparam sel1 = 1
  end
  if $sel = 3
    alterparam sel0 = 1
    alterparam sel1 = 1
  end
  reset
  foreach t 0 25 50 70
    option temp = $t
    op
    let iout_s{$sel}_t{$t} = -i(vam)
    let vds_mb_s{$sel}_t{$t} = v(xcore.x) - v(xcore.sl)
    print iout_s{$sel}_t{$t} >> arrhenius.txt
    print vds_mb_s{$sel}_t{$t} >> arrhenius.txt
    destroy all
  end
end
.endc

.end
