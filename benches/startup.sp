* startup: I_OUT settling from a supply ramp at 200 meV
* ============================================================================
* startup.sp  start-up of the whole analog circuit
* ============================================================================

.include $ROOT/ip/tally_analog.spice

* With the default tolerances the ring stages' fast edges flip for a step
* beside their slow nodes, which adds FSIG and FWIN edges, so tight current
* and charge tolerances and backward Euler (xmu = 0) are used.
* The post script fails on an output pulse far shorter than a window-ring
* period. Device bypass skips the string and core while their voltages hold.
.option trtol=1 abstol=1e-14 chgtol=1e-16 xmu=0 bypass=1

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
* The references come up with the supply, as on the patch's controller.
VDD   vdd    0      PWL(0 0 100u {vdd})
VREFS vref_s 0      PWL(0 0 100u 0.9)
RREFS vref_s vref   1k
BIREF vdd    iref   I = 500n * min(v(vdd) / {vdd}, 1)
RIREF vdd    iref   10G
BIWIN iwin   0      I = 5n * min(v(vdd) / {vdd}, 1)
RIWIN iwin   0      10G
VSEL0 sel0_s 0      PWL(0 0 100u {vdd})
VSEL1 sel1_s 0      PWL(0 0 100u {vdd})
RSEL0 sel0_s sel0   1k
RSEL1 sel1_s sel1   1k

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

* I_OUT is read as the channel current of the signal ring's bias diode, which
* stays on the schematic when the core is extracted.
.save v(vdd) v(fsig) v(fwin) @m.xana.xrsig.xbias.xmpd.msky130_fd_pr__pfet_01v8[id]

* ----------------------------------------------------------------------------
* 2.5 windows from the start of the ramp
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
tran 10u 120m 0 20u
let iout = @m.xana.xrsig.xbias.xmpd.msky130_fd_pr__pfet_01v8[id]
let fsig = v(fsig)
let fwin = v(fwin)
wrdata startup.dat iout fsig fwin
shell rm -f startup.txt
let t_ramp_end = 100u
let vdd = v(vdd)[length(v(vdd)) - 1]
print t_ramp_end >> startup.txt
print vdd >> startup.txt
.endc

.end
