* step: I_OUT response to a 5% step of I_REF at 50 and 200 meV
* ============================================================================
* step.sp  loop stability from a reference step
* ============================================================================

.include $ROOT/ip/dea_string.spice
.include $ROOT/ip/tl_core.spice
.include $ROOT/ip/ring.spice

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
.param sel0   = 0
.param sel1   = 0
.param t_step = 2m

VDD   vdd    0      {vdd}
VREFS vref_s 0      0.9
RREFS vref_s vref   1k
* 500 nA stepping to 525 nA with a 1 us edge
IREF  vdd    iref   PWL(0 500n {t_step} 500n {t_step+1u} 525n)
RIREF vdd    iref   10G
VSEL0 sel0_s 0      {vdd*sel0}
VSEL1 sel1_s 0      {vdd*sel1}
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
* The signal ring's bias network is the core's load. The whole ring is left
* out because its odd loop has only a metastable operating point.
XRING iout nb nc vdd 0 ring_bias

* I_OUT is read as the channel current of the ring's bias diode, which stays
* on the schematic when the core is extracted. The wire current at the core's
* pin also carries MD's gate-drain feedthrough of the 1 us edge, a charge of a
* few fC that the diode's gate node filters and no ring can see.
.save @m.xring.xmpd.msky130_fd_pr__pfet_01v8[id]

* ----------------------------------------------------------------------------
* Transients at 50 and 200 meV
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
set numdgt = 10
shell rm -f step.txt

alterparam sel0 = 0
alterparam sel1 = 0
reset
tran 2u 6m 0 5u
let iout = @m.xring.xmpd.msky130_fd_pr__pfet_01v8[id]
wrdata step_s0.dat iout
destroy all

alterparam sel0 = 1
alterparam sel1 = 1
reset
tran 10u 14m 0 20u
let iout = @m.xring.xmpd.msky130_fd_pr__pfet_01v8[id]
wrdata step_s3.dat iout
destroy all

let t_step = 2m
print t_step >> step.txt
.endc

.end
